# A [spice] table with a key besides options
[spice]
options = "gmin=1e-15"
include = ["models/extra.lib"]
