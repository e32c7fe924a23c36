# Typical-corner SDF of a routed block

foreach name {FLOW_HOME BLOCK_RESULTS BLOCK_SDF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "sdf: $name is not set"
    exit 1
  }
}
set results $::env(BLOCK_RESULTS)
set project [file normalize [file join [file dirname [info script]] .. ..]]

# Time the flops' clear and set arcs too, which the analyser leaves out by default and would write as 0
set sta_preset_clear_arcs_enabled 1

# Read the kit's and the udal cells' typical Liberty
set libraries [list $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set udal_libraries [lsort [glob -nocomplain $project/lib/typ_1p20V_25C/*.lib]]
if { [llength $udal_libraries] == 0 } {
  puts "sdf: no udal Liberty in $project/lib/typ_1p20V_25C"
  exit 1
}
foreach library [concat $libraries $udal_libraries] {
  read_liberty $library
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
read_spef $results/6_final.spef

write_sdf -divider / -digits 4 -no_timestamp $::env(BLOCK_SDF)
puts "sdf: wrote $::env(BLOCK_SDF)"
