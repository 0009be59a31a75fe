# cells that the build makes: name, generator and its parameters

# The column-size mirrors take their sizes from the sizing's output. TREVET_SIZING
# names another file, for the tests.
proc trevet_sizing {keys} {
    global env
    set path [file join [file dirname [file normalize [info script]]] .. sizing column.params]
    if {[info exists env(TREVET_SIZING)]} {set path $env(TREVET_SIZING)}
    if {[catch {open $path} file]} {
        error "trevet: cannot read the sizing file $path"
    }
    set values [dict create]
    set number 0
    foreach line [split [read $file] "\n"] {
        incr number
        set body [string trim [lindex [split $line "#"] 0]]
        if {$body eq ""} continue
        if {[catch {llength $body} count] || $count != 2} {
            close $file
            error "trevet: [file tail $path]:$number: expected 'name value', got '[string trim $line]'"
        }
        lassign $body name value
        if {[dict exists $values $name]} {
            close $file
            error "trevet: [file tail $path]:$number: $name is given twice"
        }
        dict set values $name $value
    }
    close $file
    set result {}
    foreach {key name} $keys {
        if {![dict exists $values $name]} {
            error "trevet: [file tail $path] has no $name"
        }
        lappend result $key [dict get $values $name]
    }
    return $result
}

proc trevet_mirror_sizing {side} {
    set keys {}
    foreach key {device w l nin ratio wc lc pattern} {lappend keys $key mirror_${side}_$key}
    return [trevet_sizing $keys]
}

set trevet_cells [list \
    trevet_mirror_n_col   cascode_mirror [trevet_mirror_sizing n] \
    trevet_mirror_p_col   cascode_mirror [trevet_mirror_sizing p] \
]
lappend trevet_cells {*}{
    trevet_mirror_n_small cascode_mirror {device nfet_01v8 w 1 l 1 nin 1 ratio 2 wc 8 lc 0.5 pattern cc}
    trevet_mirror_n_large cascode_mirror {device nfet_01v8 w 10 l 10 nin 4 ratio 1 wc 20 lc 1 pattern cc}
    trevet_mirror_p_small cascode_mirror {device pfet_01v8 w 2 l 1 nin 1 ratio 2 wc 8 lc 0.3 pattern id}
    trevet_mirror_p_large cascode_mirror {device pfet_01v8_lvt w 25 l 10 nin 4 ratio 1 wc 25 lc 1 pattern cc}
    trevet_pair_col       pair {device nfet_01v8_lvt w 8 l 2 units 4 pattern cross guard double}
    trevet_pair_n         pair {device nfet_01v8 w 4 l 1 units 2 pattern abba}
    trevet_pair_small     pair {device nfet_01v8_lvt w 0.84 l 0.15 units 2 pattern abba}
    trevet_pair_large     pair {device nfet_01v8_lvt w 10 l 4 units 8 pattern cross guard double dummies 2}
    trevet_ring_psub_small   ring {type psub w 2 h 2}
    trevet_ring_psub_large   ring {type psub w 120 h 40 ring 1}
    trevet_ring_nwell_small  ring {type nwell w 2 h 2}
    trevet_ring_nwell_large  ring {type nwell w 120 h 40 ring 1}
    trevet_ring_double_small ring {type double w 2 h 2}
    trevet_ring_double_large ring {type double w 120 h 40 ring 1}
}
source [file join [file dirname [file normalize [info script]]] sweep.tcl]
