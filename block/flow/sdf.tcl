# Typical and slow SDF of a routed block

foreach name {FLOW_HOME BLOCK_RESULTS BLOCK_SDF BLOCK_SLOW_SDF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "sdf: $name is not set"
    exit 1
  }
}
set results $::env(BLOCK_RESULTS)
set project [file normalize [file join [file dirname [info script]] .. ..]]

# Corner, Liberty folder name and the SDF it writes
set corners [list \
  [list typ typ_1p20V_25C $::env(BLOCK_SDF)] \
  [list slow slow_1p08V_125C $::env(BLOCK_SLOW_SDF)]]

# Time the flops' clear and set arcs too, which the analyser leaves out by default and would write as 0
set sta_preset_clear_arcs_enabled 1

# Read the kit's and the udal cells' Liberty of each corner
source [file join [file dirname [info script]] liberty.tcl]
define_corners {*}[lmap corner $corners {lindex $corner 0}]
foreach corner $corners {
  lassign $corner name conditions
  read_block_liberty $project $conditions $name
}

# Read the final database with its constraints and parasitics
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
  if { ![file readable $results/$file] } {
    puts "sdf: $results/$file is missing"
    exit 1
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# Annotate both corners with the same routed parasitics
foreach corner $corners {
  read_spef -corner [lindex $corner 0] $results/6_final.spef
}

# Write one SDF per corner
foreach corner $corners {
  lassign $corner name conditions file
  write_sdf -corner $name -divider / -digits 4 -no_timestamp $file
  puts "sdf: wrote $file ($conditions)"
}
