# writes each cell's SPICE subcircuit from its generator arguments
# usage: tclsh netlist.tcl OUTDIR [CELL ...]
set here [file dirname [file normalize [info script]]]
source [file join $here trevet.tcl]
source [file join $here cells.tcl]

lassign $argv out
set only [lrange $argv 1 end]
file mkdir $out
foreach {name generator parameters} $trevet_cells {
    if {$only ne {} && $name ni $only} continue
    set text [trevet::${generator}_netlist $name $parameters]
    set file [open [file join $out $name.spice] w]
    puts -nonewline $file $text
    close $file
}
