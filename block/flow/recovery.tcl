# Request flag recovery at a DISC rise after the count edge

foreach name {FLOW_HOME BLOCK_RESULTS RECOVERY_CORNER DISC_NS FLAG FROM} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "recovery: $name is not set"
    exit 1
  }
}
set results $::env(BLOCK_RESULTS)
set project [file normalize [file join [file dirname [info script]] .. ..]]
set corner $::env(RECOVERY_CORNER)
if { $corner ni {typ_1p20V_25C slow_1p08V_125C} } {
  puts "recovery: no corner $corner"
  exit 1
}

# Time the flops' clear arcs too
set sta_preset_clear_arcs_enabled 1

# Read the kit's and the udal cells' Liberty of the corner
source [file join [file dirname [info script]] liberty.tcl]
read_block_liberty $project $corner
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Put the DISC rise DISC_NS after the CLK rise, both through their built trees.
# The block's own constraints keep the two clocks apart, so they are not read here.
create_clock -name CLK -period 10 [get_ports CLK]
create_clock -name DISC -period 10 -waveform [list $::env(DISC_NS) [expr {$::env(DISC_NS) + 5}]] [get_ports DISC]
set_input_transition 0.1 [all_inputs]
set_propagated_clock [all_clocks]

# Report the flag's recovery from the flop that releases its clear at the count edge
set flag [get_cells $::env(FLAG)]
set from [get_cells $::env(FROM)]
if { [llength $flag] != 1 || [llength $from] != 1 } {
  puts "recovery: $::env(FLAG) or $::env(FROM) is not one instance"
  exit 1
}
report_checks -from $from -to [get_pins -of_objects $flag -filter "name == RESET_B"] -format full_clock_expanded -digits 3
