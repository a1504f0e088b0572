unit = "mA"

[corner.tt]
mcml_bias = 2.1504
mcml_buf_x1 = 0.01
