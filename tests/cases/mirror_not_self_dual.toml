# A mirror stage whose function is not self-dual

[drive.1]
n_width_um = 0.74
p_width_um = 1.12

[[cell]]
name = "bad_mirror"
drive = 1
height = "single"
inputs = ["A", "B"]
outputs = ["Y"]
function = { Y = "!(A&B)" }

[[cell.stage]]
output = "Y"
kind = "mirror"
pull_down = "A&B"
