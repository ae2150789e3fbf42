* tetlo_bias
