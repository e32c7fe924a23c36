# The half adder with its two complex stages at half width

[drive.1]
n_width_um = 0.74
p_width_um = 1.12

[[cell]]
name = "ud_ha_narrow_1"
drive = 1
height = "single"
inputs = ["A", "B"]
outputs = ["CO", "S"]
function = { CO = "A&B", S = "A&!B | !A&B" }

[[cell.stage]]
output = "CO_N"
kind = "static"
pull_down = "A&B"
n_factor = 0.5
p_factor = 0.5

[[cell.stage]]
output = "S_N"
kind = "static"
pull_down = "(A|B)&CO_N"
n_factor = 0.5
p_factor = 0.5

[[cell.stage]]
output = "CO"
kind = "static"
pull_down = "CO_N"

[[cell.stage]]
output = "S"
kind = "static"
pull_down = "S_N"
