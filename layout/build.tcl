# Magic batch build: draws every cell of cells.tcl and writes its GDS and .mag
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> build.tcl, with
# TREVET_OUT set to the build folder and optionally TREVET_CELLS to a subset
set here [file dirname [file normalize [info script]]]
source [file join $here trevet.tcl]
if {[info exists ::env(TREVET_CELLS_FILE)]} {
    source $::env(TREVET_CELLS_FILE)
} else {
    source [file join $here cells.tcl]
}

set out [file normalize $::env(TREVET_OUT)]
set only {}
if {[info exists ::env(TREVET_CELLS)]} {set only $::env(TREVET_CELLS)}
file mkdir [file join $out gds] [file join $out mag]

set failed 0
foreach {name generator parameters} $trevet_cells {
    if {$only ne {} && $name ni $only} continue
    if {[catch {trevet::${generator}_check $parameters} message]} {
        puts stderr "$name: $message"
        set failed 1
        continue
    }
    load $name -silent
    select top cell
    erase *
    trevet::${generator}_draw $parameters
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$name: drc $errors"
    set back [pwd]
    cd [file join $out mag]
    save $name
    gds write [file join .. gds $name.gds]
    cd $back
}
if {$failed} {
    puts stderr "layout build failed"
    exit 1
}
quit -noprompt
