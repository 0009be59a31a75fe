# prints the names of the cells that the build makes, from the same list as
# build.tcl and netlist.tcl (TREVET_CELLS_FILE or cells.tcl)
set here [file dirname [file normalize [info script]]]
source [file join $here trevet.tcl]
if {[info exists env(TREVET_CELLS_FILE)]} {
    source $env(TREVET_CELLS_FILE)
} else {
    source [file join $here cells.tcl]
}
set names {}
foreach {name generator parameters} $trevet_cells {lappend names $name}
puts [join $names " "]
