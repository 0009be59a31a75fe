# prints the names of the cells that the build makes, from the same list as
# build.tcl and netlist.tcl (TREVET_CELLS_FILE or cells.tcl)
set here [file dirname [file normalize [info script]]]
source [file join $here trevet.tcl]
source [trevet::cell_list_file]
set names {}
foreach {name generator parameters} $trevet_cells {lappend names $name}
puts [join $names " "]
