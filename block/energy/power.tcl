# Power of one pixel counter behind its input buffers

foreach name {ENERGY_LIBERTY ENERGY_NETLISTS ENERGY_TOP ENERGY_BLOCK ENERGY_VCD ENERGY_LEAKAGE_VCD ENERGY_SCOPE \
              ENERGY_PERIOD_NS ENERGY_SLEW_NS ENERGY_LOAD_FF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "power error: $name is not set"
    exit 1
  }
}

# Read the Liberty files named, and nothing else
foreach library $::env(ENERGY_LIBERTY) {
  if { ![file readable $library] } {
    puts "power error: Liberty $library is missing"
    exit 1
  }
  read_liberty $library
}
puts "power liberty: [llength $::env(ENERGY_LIBERTY)] files"

# Read and link the wrapper and the routed netlist
foreach netlist $::env(ENERGY_NETLISTS) {
  read_verilog $netlist
}
if { ![link_design $::env(ENERGY_TOP)] } {
  puts "power error: $::env(ENERGY_TOP) does not link"
  exit 1
}

# Refuse every leaf cell that no Liberty file describes, which the linker keeps as an empty black box
set missing {}
set leaves 0
foreach instance [get_cells -hierarchical *] {
  if { [get_property $instance is_hierarchical] } {
    continue
  }
  incr leaves
  set cell [get_property $instance liberty_cell]
  if { $cell == "" || $cell == "NULL" } {
    lappend missing "[get_full_name $instance] ([get_property $instance ref_name])"
  }
}
if { [llength $missing] > 0 } {
  puts "power error: no Liberty for [llength $missing] instances: [join $missing {, }]"
  exit 1
}
puts "power cells: $leaves leaf instances, each with Liberty"

# Set the input ramps and the output loads of the transistor-level bench
set_cmd_units -time ns -capacitance fF
set_input_transition $::env(ENERGY_SLEW_NS) [all_inputs]
set_load $::env(ENERGY_LOAD_FF) [get_ports {HIT COL[*] CSIZE[*]}]

# Read the block's routed parasitics where they exist. OpenSTA leaves the parasitics of the block's port nets
# unused below the top, so the wire capacitance of each is set as a load on the wrapper's net at that port.
if { [info exists ::env(ENERGY_SPEF)] && $::env(ENERGY_SPEF) != "" } {
  read_spef -path $::env(ENERGY_BLOCK) $::env(ENERGY_SPEF)
  puts "power parasitics: $::env(ENERGY_SPEF)"
  foreach {net capacitance} $::env(ENERGY_NET_LOADS) {
    set_load $capacitance [get_nets $net]
    puts "power port wire: $net $capacitance fF"
  }
} else {
  puts "power parasitics: none, pin capacitance only"
}

# Give read_vcd the clock it requires, on no pin. A clock on CLK would give its pins the clock's own activity
# and an ideal slew of zero instead of the gate-level run's activity and the computed slew.
create_clock -name activity -period $::env(ENERGY_PERIOD_NS)

# List every hierarchical instance, and every leaf instance with the instances its outputs drive
set leaf_cells {}
foreach instance [get_cells -hierarchical *] {
  if { [get_property $instance is_hierarchical] } {
    puts "power hierarchical: [get_full_name $instance]"
    continue
  }
  lappend leaf_cells $instance
  set loads {}
  foreach pin [get_pins -of_objects $instance -filter "direction == output"] {
    # Skip an output left open, whose net reads NULL
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" && $net != "NULL" } {
      foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
        lappend loads [get_full_name [get_cells -of_objects $load]]
      }
      foreach port [get_ports -quiet -of_objects $net] {
        lappend loads "port:[get_full_name $port]"
      }
    }
  }
  set name [get_full_name $instance]
  puts "power instance: $name [get_property $instance ref_name] drives [join [lsort -unique $loads] { }]"
}

# Report the power over each window, the design and every leaf instance
foreach {window vcd} [list window $::env(ENERGY_VCD) leakage $::env(ENERGY_LEAKAGE_VCD)] {
  puts "power window: $window from $vcd"
  read_vcd -scope $::env(ENERGY_SCOPE) $vcd
  report_activity_annotation
  puts "power design begin: $window"
  report_power -digits 6 -format json
  puts "power design end: $window"
  puts "power instances begin: $window"
  report_power -digits 6 -format json -instances $leaf_cells
  puts "power instances end: $window"
}
puts "power finished"
