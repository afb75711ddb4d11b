# ----------------------------------------------------------------------------
# limits_corner_lib.toml : limits with the libraries of two corners
# ----------------------------------------------------------------------------
# Sign-off values of R with lib lists as the configuration writes them,
# on one line and over several.

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.7
temp    = 25
lib     = ["build/liberty/tt/*.lib"]

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.77
temp    = 0
lib     = [
    "build/liberty/ff/charge_ledger_R_ff.lib",
    "build/liberty/ff/charge_ledger_R_ff_dffhqnx1.lib",
]

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.63
temp    = 100

[library]
cells = [
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx2_ASAP7_75t_R",
    "DHLx1_ASAP7_75t_R",
    "DLLx1_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R",
    "SDFHx1_ASAP7_75t_R",
]
