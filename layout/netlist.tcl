# writes each cell's SPICE subcircuit from its generator arguments
# usage: tclsh netlist.tcl OUTDIR [CELL ...]
set here [file dirname [file normalize [info script]]]
source [file join $here trevet.tcl]
source [file join $here cells.tcl]

lassign $argv out
set only [lrange $argv 1 end]
file mkdir $out
set names {}
foreach {name generator parameters} $trevet_cells {lappend names $name}
foreach name $only {
    if {$name ni $names} {
        puts stderr "trevet: no cell '$name' in the cell list"
        exit 1
    }
}
foreach {name generator parameters} $trevet_cells {
    if {$only ne {} && $name ni $only} continue
    set path [file join $out $name.spice]
    file delete $path
    if {[catch {trevet::${generator}_netlist $name $parameters} text]} {
        puts stderr "$name: $text"
        exit 1
    }
    set file [open $path.part w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.part $path
}
