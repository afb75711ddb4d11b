# ----------------------------------------------------------------------------
# limits_tt_holds_ff.toml : limits whose tt corner holds ff's supply
# ----------------------------------------------------------------------------
# Sign-off values of R with corner tt given 0.77 V and 0 C.

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.77
temp    = 0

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
