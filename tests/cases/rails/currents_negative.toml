unit = "mA"

[corner.tt]
mcml_bias = 0.05
mcml_buf_x1 = -0.0628
