# ----------------------------------------------------------------------------
# limits_nokit.toml : limits naming the made-up kit nokit
# ----------------------------------------------------------------------------
# Sign-off values of R with only the kit changed.

kind = "models"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.7
temp    = 25

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.77
temp    = 0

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
