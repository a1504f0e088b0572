unit = "mA"

[corner.tt]
mcml_bias = 6.248
mcml_buf_x1 = 0.01
