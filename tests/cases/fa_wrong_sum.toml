# The full adder's stages with a stated sum that is the complement of theirs

[drive.1]
n_width_um = 0.74
p_width_um = 1.12

[[cell]]
name = "wrong_sum"
drive = 1
height = "single"
inputs = ["A", "B", "CI"]
outputs = ["CO", "S"]
function = { CO = "A&B | A&CI | B&CI", S = "!(A&!B&!CI | !A&B&!CI | !A&!B&CI | A&B&CI)" }

[[cell.stage]]
output = "CO_N"
kind = "mirror"
pull_down = "A&B | CI&(A|B)"

[[cell.stage]]
output = "S_N"
kind = "mirror"
pull_down = "A&B&CI | CO_N&(A|B|CI)"

[[cell.stage]]
output = "CO"
kind = "static"
pull_down = "CO_N"

[[cell.stage]]
output = "S"
kind = "static"
pull_down = "S_N"
