# symbols of the primitives, written by make into build/xschem, then
# xschem's own devices for the pins and labels
set XSCHEM_LIBRARY_PATH [file normalize [file join [file dirname [info script]] .. build xschem]]:$XSCHEM_SHAREDIR/xschem_library/devices

# a block schematic is netlisted as a subcircuit with its pins as ports
set top_is_subckt 1
