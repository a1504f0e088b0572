unit = "uA"

[corner.tt]
mcml_bias = 50
mcml_buf_x1 = 60
