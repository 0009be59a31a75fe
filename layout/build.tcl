# Magic batch build: draws every cell of cells.tcl and writes its GDS and .mag
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> build.tcl, with
# TREVET_OUT set to the build folder, optionally TREVET_CELLS to a subset and
# TREVET_CELLS_FILE to another cell list

# Magic prints a Tcl error in a script and still exits 0, so every error is
# caught here and turned into exit 1.
set written {}

proc build {} {
    global env written
    set here [file dirname [file normalize [info script]]]
    if {[tech name] ne "sky130A"} {
        error "trevet: Magic runs technology '[tech name]', not sky130A"
    }
    source [file join $here trevet.tcl]
    source [trevet::cell_list_file]
    set cells $trevet_cells

    set out [file normalize $env(TREVET_OUT)]
    set only {}
    if {[info exists env(TREVET_CELLS)]} {set only $env(TREVET_CELLS)}
    file mkdir [file join $out gds] [file join $out mag]

    set names {}
    foreach {name generator parameters} $cells {
        trevet::cell_name $name
        if {$name in $names} {error "trevet: cell $name is listed twice"}
        trevet::generator $name $generator
        lappend names $name
    }
    foreach name $only {
        if {$name ni $names} {error "trevet: no cell '$name' in the cell list"}
    }

    # old outputs go first, so that a failed build leaves none behind
    set chosen {}
    foreach {name generator parameters} $cells {
        if {$only ne {} && $name ni $only} continue
        file delete [file join $out gds $name.gds] [file join $out mag $name.mag]
        lappend chosen $name $generator $parameters
    }

    foreach {name generator parameters} $chosen {
        if {[catch {trevet::${generator}_check $parameters} message]} {
            error "$name: $message"
        }
    }

    foreach {name generator parameters} $chosen {
        lappend written [file join $out mag $name.mag] [file join $out gds $name.gds]
        load $name -silent
        select top cell
        erase *
        if {[catch {trevet::${generator}_draw $parameters} message]} {
            error "$name: draw failed: $message"
        }
        select top cell
        set back [pwd]
        cd [file join $out mag]
        save $name
        gds write [file join .. gds $name.gds]
        cd $back
        foreach file [list [file join $out mag $name.mag] [file join $out gds $name.gds]] {
            if {![file exists $file] || [file size $file] == 0} {
                error "$name: Magic wrote no [file tail $file]"
            }
        }
        puts "trevet build: $name written"
    }
    puts "trevet build: [expr {[llength $chosen] / 3}] cells done"
}

# Old outputs were deleted before the first draw, so every file on the
# written list is from this run, and a failed run keeps none of them.
if {[catch build message]} {
    puts stderr "trevet build: $message"
    if {[catch {file delete -- {*}$written} problem]} {
        puts stderr "trevet build: $problem"
    }
    puts stderr "layout build failed"
    exit 1
}
quit -noprompt
