# Liberty of the block's cells at one corner

# Read the kit's and the udal cells' Liberty of a corner's conditions, into an analysis corner when named
proc read_block_liberty { project conditions {corner ""} } {
  set libraries [list $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$conditions.lib]
  set udal_libraries [lsort [glob -nocomplain $project/lib/$conditions/*.lib]]
  if { [llength $udal_libraries] == 0 } {
    puts "liberty: no udal Liberty in $project/lib/$conditions"
    exit 1
  }
  foreach library [concat $libraries $udal_libraries] {
    if { ![file readable $library] } {
      puts "liberty: $library is missing"
      exit 1
    }
    if { $corner == "" } {
      read_liberty $library
    } else {
      read_liberty -corner $corner $library
    }
  }
}
