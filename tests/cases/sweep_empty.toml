# Sweep case: empty cells array
[library]
cells = []
