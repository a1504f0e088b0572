unit = "mA"

[corner.tt]
mcml_bias = 2.9472
mcml_buf_x1 = 0.01
