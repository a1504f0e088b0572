unit = "mA"

[corner.tt]
mcml_bias = 9.0053
mcml_buf_x1 = 0.01
