# Sweep case: no cells array
[library]
layout = "x"
