* tetlo_buffer
