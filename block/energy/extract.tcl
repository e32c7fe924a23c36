# Capacitance extraction for the energy bench

crashbackups stop
drc off

# Read the routed layout
if {[catch {
    gds read $::env(ENERGY_GDS)
    if {[cellname list exists $::env(ENERGY_TOP)] eq 0} { error "no cell $::env(ENERGY_TOP) in $::env(ENERGY_GDS)" }
    load $::env(ENERGY_TOP)
    select top cell
    expand

    # Extract devices and capacitance, coupling included, and no resistance
    extract do local
    extract no resistance
    extract do capacitance
    extract do coupling
    extract do aliases
    extract all

    # Write a subcircuit for each cell, so that the bench can take the cells signoff extracted
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice -o $::env(ENERGY_OUT)
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "EXTRACTION FINISHED"
quit -noprompt
