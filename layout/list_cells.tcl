# prints the names of the cells that the build makes
source [file join [file dirname [file normalize [info script]]] cells.tcl]
set names {}
foreach {name generator parameters} $trevet_cells {lappend names $name}
puts [join $names " "]
