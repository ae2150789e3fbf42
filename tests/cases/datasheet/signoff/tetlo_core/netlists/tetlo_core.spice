* tetlo_core, extracted
