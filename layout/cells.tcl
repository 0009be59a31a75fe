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
# The switches keep the sizes of the switch study; the ramp sizing runs the
# precharge switch's schematic at those sizes. The C0 precharge switch is a
# pfet, because it pulls X to VDD and a pfet there has all of VDD as gate
# drive; the integrator's reset switch sits near VCM, where an nfet has the
# drive. The reference cell without dummies shares every other argument with
# the column's switch, for the pedestal bench.
lappend trevet_cells {*}{
    trevet_switch_p_col   switch {device pfet_01v8 w 2 l 0.15 fingers 2 dummy hold ratio 0.425}
    trevet_switch_p_bare  switch {device pfet_01v8 w 2 l 0.15 fingers 2 dummy none ratio 0.425}
    trevet_switch_n_col   switch {device nfet_01v8 w 2 l 0.15 fingers 2 dummy hold ratio 0.5}
    trevet_switch_p_small switch {device pfet_01v8 w 0.84 l 0.15 fingers 2 dummy hold ratio 0.5}
    trevet_switch_n_small switch {device nfet_01v8_lvt w 0.84 l 0.15 fingers 1 dummy both ratio 0.5}
    trevet_switch_n_large switch {device nfet_01v8_lvt w 40 l 0.5 fingers 8 dummy both ratio 0.5 ring 1}
    trevet_switch_p_large switch {device pfet_01v8_lvt w 24 l 0.35 fingers 6 dummy hold ratio 0.25}
}
# The column's array holds C0 on its own plate and the four C_int segments that
# BAND adds in turn on a common plate. Each segment's tracks run the full
# length of every row it occupies, so S1's three units share one row, which
# keeps every segment near the same wiring a unit. The unit size comes from
# the sizing, and the segments and C0 must add up to its band table.
proc trevet_mim_column {pattern groups plates} {
    set keys [dict create]
    dict for {key name} $groups {dict set keys $name $key}
    set total 0
    foreach {band units} [trevet_sizing {cold band_cold_cint_units cool band_cool_cint_units \
            room band_room_cint_units hot band_hot_cint_units}] segment {S0 S1 S2 S3} {
        set key [dict get $keys $segment]
        incr total [regexp -all $key [join $pattern ""]]
        if {$total != $units} {
            error "trevet: trevet_mim_col gives the $band band $total units of C_int, where the sizing has $units"
        }
    }
    set c0 [regexp -all [dict get $keys C0] [join $pattern ""]]
    set sized [lindex [trevet_sizing {c0 c0_units}] 1]
    if {$c0 != $sized} {
        error "trevet: trevet_mim_col holds $c0 units of C0, where the sizing has $sized"
    }
    return [list {*}[trevet_sizing {w mim_unit_w l mim_unit_l}] pattern $pattern groups $groups plates $plates]
}

lappend trevet_cells trevet_mim_col mim_array [trevet_mim_column \
    {zzzzzzzzzz cadcdcadad aba-cbdabc dcdadacdca} \
    {z C0 a S0 b S1 c S2 d S3} {z P0 a PI b PI c PI d PI}]
lappend trevet_cells {*}{
    trevet_mim_small mim_array {w 5 l 5 pattern {ab} groups {a P b N}}
    trevet_mim_large mim_array {w 20 l 20 pattern {abba baab abba baab} groups {a A b B} plates {a BOT b BOT} dummies 2}
}
source [file join [file dirname [file normalize [info script]]] sweep.tcl]
