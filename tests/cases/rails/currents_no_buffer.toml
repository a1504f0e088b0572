unit = "mA"

[corner.tt]
mcml_bias = 0.05
