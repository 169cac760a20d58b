# Sweep case: two cells
include = "signoff/betra.limits.toml"

[library]
cells = [
    "inv_n0p15_p0p3_l0p13_nf1",
    "tgate_w2_l0p5_nf4",
]
