# writes each cell's SPICE subcircuit from its generator arguments
# usage: tclsh netlist.tcl OUTDIR [CELL ...], with TREVET_CELLS_FILE naming
# another cell list, as for the build
set here [file dirname [file normalize [info script]]]
source [file join $here trevet.tcl]
source [trevet::cell_list_file]

lassign $argv out
set only [lrange $argv 1 end]

# whole list first, so that a bad cell stops the run before any file is written
set names {}
foreach {name generator parameters} $trevet_cells {
    if {[catch {trevet::generator $name $generator} message]} {
        puts stderr $message
        exit 1
    }
    lappend names $name
}
foreach name $only {
    if {$name ni $names} {
        puts stderr "trevet: no cell '$name' in the cell list"
        exit 1
    }
}

file mkdir $out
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
