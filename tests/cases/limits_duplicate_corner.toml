# ----------------------------------------------------------------------------
# limits_duplicate_corner.toml : limits with corner ff given twice
# ----------------------------------------------------------------------------
# Sign-off values of R with a second corner ff in place of ss.

kind = "models"
kit  = "asap7"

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
name    = "ff"
process = "ff"
vdd     = 0.77
temp    = 0

[library]
cells = [
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx2_ASAP7_75t_R",
    "DHLx1_ASAP7_75t_R",
    "DLLx1_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R",
    "SDFHx1_ASAP7_75t_R",
]
