# ud_tffr_1 as planned for the cell table, until its layout can be drawn
# The T latch is written while CLK is low and held while it is high, and the latched T gates the internal clock

[drive.1]
n_width_um = 0.74
p_width_um = 1.12

# Toggle flop with active-low reset: T is latched while CLK is low and gates the internal clock
[[cell]]
name = "ud_tffr_1"
drive = 1
height = "single"
inputs = ["CLK", "T", "RESET_B"]
outputs = ["Q"]
state = { name = "IQ", clocked_on = "CLK", next_state = "T&!IQ | !T&IQ", clear = "!RESET_B" }
function = { Q = "IQ" }

# T latch, written while CLK is low and held while it is high
[[cell.stage]]
output = "TB"
kind = "static"
n_factor = 0.676
p_factor = 0.661
pull_down = "T"

[[cell.stage]]
output = "EN"
kind = "clocked"
n_factor = 0.676
p_factor = 0.661
pull_down = "TB"
enable = "GCLKB"
enable_b = "CLK"

[[cell.stage]]
output = "ENB"
kind = "static"
n_factor = 0.676
p_factor = 0.661
pull_down = "EN"

[[cell.stage]]
output = "EN"
kind = "clocked"
n_factor = 0.676
p_factor = 0.661
pull_down = "ENB"
enable = "CLK"
enable_b = "GCLKB"

# Internal clock, gated by the latched T
[[cell.stage]]
output = "GCLKB"
kind = "static"
n_factor = 0.676
p_factor = 0.661
pull_down = "CLK&EN"

[[cell.stage]]
output = "GCLK"
kind = "static"
n_factor = 0.676
p_factor = 0.661
pull_down = "GCLKB"

# Master, loaded from Q itself so that each internal clock edge toggles
[[cell.stage]]
output = "M"
kind = "clocked"
n_factor = 0.676
p_factor = 0.661
pull_down = "Q"
enable = "GCLKB"
enable_b = "GCLK"

[[cell.stage]]
output = "MB"
kind = "static"
n_factor = 0.676
p_factor = 0.661
pull_down = "M&RESET_B"

[[cell.stage]]
output = "M"
kind = "clocked"
n_factor = 0.676
p_factor = 0.661
pull_down = "MB"
enable = "GCLK"
enable_b = "GCLKB"

# Slave and output
[[cell.stage]]
output = "SB"
kind = "transmission"
n_factor = 0.676
p_factor = 0.661
input = "MB"
enable = "GCLK"
enable_b = "GCLKB"

[[cell.stage]]
output = "SB"
kind = "clocked"
n_factor = 0.676
p_factor = 0.661
pull_down = "Q&RESET_B"
enable = "GCLKB"
enable_b = "GCLK"

[[cell.stage]]
output = "Q"
kind = "static"
n_factor = 0.676
p_factor = 0.661
pull_down = "SB"
