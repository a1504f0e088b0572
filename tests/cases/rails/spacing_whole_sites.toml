unit = "mA"

[corner.tt]
mcml_bias = 6.570666666667
mcml_buf_x1 = 0.01
