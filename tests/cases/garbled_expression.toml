# Cell table whose pull-down expression has two operators in a row
[drive.1]
n_width_um = 0.74
p_width_um = 1.12

[[cell]]
name = "ud_garbled_1"
drive = 1
height = "single"
inputs = ["A1", "A2"]
outputs = ["Y"]
function = { Y = "!(A1&A2)" }

[[cell.stage]]
output = "Y"
pull_down = "A1&&A2"
