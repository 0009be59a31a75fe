# Unit MiM capacitor array
#
# Units of cap_mim_m3_1 stand in rows and columns, inside a ring of dummy
# units, on one metal3 bottom plate per group of rows. Over each row runs one
# metal4 track per group present in that row, and a unit has its mimcc under
# its own group's track only. The tracks go out to the right, where a metal3
# bus per group joins them. Every dummy has its top plate tied down to its
# row's bottom plate through a mimcc strip in a slot of its own, below the
# tracks, and a via3 in the gap next to it.

namespace eval trevet {
    variable mim_size_max  30.0
    variable mim_gap       0.84  ;# capm to capm (capm.2a)
    variable mim_apart     1.34  ;# capm to unrelated metal3 (capm.11)
    variable mim_m3        0.14  ;# metal3 around capm (capm.3)
    variable mim_cc_in     0.08  ;# capm around mimcc (capm.4)
    variable mim_cut       0.32  ;# mimcc and via3
    variable mim_track     0.40
    variable mim_track_gap 0.30
    variable mim_bus       0.50
    variable mim_bus_gap   0.30
}

proc trevet::mim_array_defaults {} {
    return {w 10 l 10 pattern ab groups {a P b N} plates {} dummies 1}
}

# a port name that SPICE, Magic and netgen all take whole
proc trevet::mim_port {what name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,31}$} $name]} {
        error "trevet: mim array $what '$name' must be a letter and then up to 31 letters, digits or underscores"
    }
    return $name
}

# key and name pairs of the groups or plates argument, as a dict
proc trevet::mim_pairs {what value} {
    if {[catch {llength $value} count]} {
        error "trevet: mim array $what are not a Tcl list"
    }
    if {$count % 2} {
        error "trevet: mim array $what must be key and port name pairs"
    }
    set result [dict create]
    foreach {key name} $value {
        if {![regexp {^[A-Za-z0-9]$} $key]} {
            error "trevet: mim array $what key '$key' must be one letter or digit"
        }
        if {[dict exists $result $key]} {
            error "trevet: mim array $what key '$key' is given twice"
        }
        dict set result $key [mim_port "$what name" $name]
    }
    return $result
}

proc trevet::mim_array_check {parameters} {
    variable mim_size_max
    variable mim_track
    variable mim_track_gap
    variable row_max
    set p [parameters "mim array" [mim_array_defaults] $parameters]
    foreach key {w l} {
        dict set p $key [length "mim array $key" [dict get $p $key] 1.0 $mim_size_max]
    }
    dict set p dummies [count "mim array dummies" [dict get $p dummies] 1 2]

    # pattern rows
    set rows [dict get $p pattern]
    if {[catch {llength $rows} count]} {
        error "trevet: mim array pattern is not a Tcl list"
    }
    if {$count == 0} {
        error "trevet: mim array pattern has no row"
    }
    set number 0
    foreach row $rows {
        incr number
        if {![regexp {^[A-Za-z0-9-]+$} $row]} {
            error "trevet: mim array pattern row $number '$row' holds a character that is neither a group key nor -"
        }
        if {[string length $row] != [string length [lindex $rows 0]]} {
            error "trevet: mim array pattern row $number '$row' is [string length $row] units long where row 1 is [string length [lindex $rows 0]]"
        }
        if {![regexp {[^-]} $row]} {
            error "trevet: mim array pattern row $number '$row' has no live unit"
        }
    }

    # groups, plates and their names
    set groups [mim_pairs groups [dict get $p groups]]
    if {[dict get $p plates] eq ""} {
        set plates [dict create]
        foreach key [dict keys $groups] {dict set plates $key B}
    } else {
        set plates [mim_pairs plates [dict get $p plates]]
    }
    set used [join $rows ""]
    set number 0
    foreach row $rows {
        incr number
        foreach key [split $row ""] {
            if {$key ne "-" && ![dict exists $groups $key]} {
                error "trevet: mim array pattern row $number '$row' uses key '$key', which no group names"
            }
        }
    }
    dict for {key name} $groups {
        if {[string first $key $used] < 0} {
            error "trevet: mim array group '$key' ($name) is not used in the pattern"
        }
        if {![dict exists $plates $key]} {
            error "trevet: mim array group '$key' ($name) has no plate"
        }
    }
    dict for {key name} $plates {
        if {![dict exists $groups $key]} {
            error "trevet: mim array plate key '$key' ($name) is no group key"
        }
    }
    set names [dict create]
    dict for {key name} $groups {
        if {[dict exists $names [string tolower $name]]} {
            error "trevet: mim array group port '$name' names two groups, or two that SPICE reads as one"
        }
        dict set names [string tolower $name] group
    }
    foreach name [lsort -unique [dict values $plates]] {
        if {[dict exists $names [string tolower $name]]} {
            error "trevet: mim array plate '$name' is also the name of a group port"
        }
    }
    set plate_names [dict create]
    foreach name [dict values $plates] {
        set lower [string tolower $name]
        if {[dict exists $plate_names $lower] && [dict get $plate_names $lower] ne $name} {
            error "trevet: mim array plate '$name' and '[dict get $plate_names $lower]' are one name in SPICE"
        }
        dict set plate_names $lower $name
    }

    # one plate a row, and the rows of a plate together
    set row_plates {}
    set number 0
    foreach row $rows {
        incr number
        set here {}
        foreach key [split $row ""] {
            if {$key eq "-"} continue
            set plate [dict get $plates $key]
            if {$plate ni $here} {lappend here $plate}
        }
        if {[llength $here] > 1} {
            error "trevet: mim array pattern row $number '$row' has units on plates [join $here { and }]; a row sits on one plate"
        }
        lappend row_plates [lindex $here 0]
    }
    set seen {}
    foreach plate $row_plates {
        if {$plate in $seen} continue
        lappend seen $plate
        set taken [lsearch -exact -all $row_plates $plate]
        for {set r [lindex $taken 0]} {$r < [lindex $taken end]} {incr r} {
            if {[lindex $row_plates $r] ne $plate} {
                error "trevet: mim array plate $plate takes rows [expr {[lindex $taken 0] + 1}] and [expr {[lindex $taken end] + 1}] but not row [expr {$r + 1}] between them"
            }
        }
    }

    # tracks across l
    set pitch [expr {$mim_track + $mim_track_gap}]
    set number 0
    foreach row $rows {
        incr number
        set present [llength [mim_row_groups $groups $row]]
        set need [expr {($present + 1) * $pitch}]
        if {[dict get $p l] < $need - 1e-9} {
            error "trevet: mim array l [fmt [dict get $p l]] is under the [fmt $need] um that row $number needs for [expr {$present + 1}] metal4 tracks ($present for groups and one for the dummy tie)"
        }
    }

    dict set p pattern $rows
    dict set p groups $groups
    dict set p plates $plates
    set plan [mim_array_plan $p]
    foreach {size word} {width wide height tall} {
        if {[dict get $plan $size] > $row_max + 1e-9} {
            error "trevet: mim array is [fmt [dict get $plan $size]] um $word with its dummies and buses, over the [fmt $row_max] um limit"
        }
    }
    return $p
}

# the group keys present in a row, in the order of the groups
proc trevet::mim_row_groups {groups row} {
    set present {}
    foreach key [dict keys $groups] {
        if {[string first $key $row] >= 0} {lappend present $key}
    }
    return $present
}

# Geometry shared by the check and the draw. Rows are listed top first with
# the dummy rows; x runs from the left edge of the first column's capm and y
# up from the bottom of the last row's capm. Slot 0 of every row is the dummy
# tie and the slots above it hold the row's group tracks, spread evenly
# across the unit's l.
proc trevet::mim_array_plan {p} {
    variable mim_gap
    variable mim_apart
    variable mim_m3
    variable mim_track
    variable mim_bus
    variable mim_bus_gap

    set w [dict get $p w]
    set l [dict get $p l]
    set dummies [dict get $p dummies]
    set pattern [dict get $p pattern]
    set groups [dict get $p groups]
    set plates [dict get $p plates]
    set columns [expr {[string length [lindex $pattern 0]] + 2 * $dummies}]
    set pitch [expr {$w + $mim_gap}]

    # rows with their dummies, plates and groups
    set edge [lrepeat $dummies -]
    set ring [lrepeat $columns -]
    set units {}
    set row_plates {}
    set row_groups {}
    foreach row $pattern {
        lappend units [list {*}$edge {*}[split $row ""] {*}$edge]
        set key [string index [string map {- ""} $row] 0]
        lappend row_plates [dict get $plates $key]
        lappend row_groups [mim_row_groups $groups $row]
    }
    set top_plate [lindex $row_plates 0]
    set bottom_plate [lindex $row_plates end]
    set top_groups [lindex $row_groups 0]
    set bottom_groups [lindex $row_groups end]
    for {set i 0} {$i < $dummies} {incr i} {
        set units [list $ring {*}$units $ring]
        set row_plates [list $top_plate {*}$row_plates $bottom_plate]
        set row_groups [list {} {*}$row_groups {}]
    }
    set rows [llength $units]

    # slot centres over each unit; a dummy row takes the slots of the
    # pattern row next to it
    set row_slots {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$r < $dummies} {
            set tracks [llength $top_groups]
        } elseif {$r >= $rows - $dummies} {
            set tracks [llength $bottom_groups]
        } else {
            set tracks [llength [lindex $row_groups $r]]
        }
        set slots [expr {$tracks + 1}]
        set centres {}
        for {set i 0} {$i < $slots} {incr i} {
            lappend centres [snap [expr {($i + 0.5) * $l / $slots}]]
        }
        lappend row_slots $centres
    }

    # row bottoms, from the last row up; a plate boundary keeps capm.11
    # between each plate's capm and the other plate's metal3
    set row_y [lrepeat $rows 0.0]
    set y 0.0
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        if {$r < $rows - 1} {
            set gap $mim_gap
            if {[lindex $row_plates $r] ne [lindex $row_plates [expr {$r + 1}]]} {
                set gap [expr {$mim_apart + $mim_m3}]
            }
            set y [snap [expr {$y + $l + $gap}]]
        }
        lset row_y $r $y
    }
    set y_top [expr {[lindex $row_y 0] + $l}]
    set x_right [expr {($columns - 1) * $pitch + $w}]

    # plates in the order of the ports, each under its rows
    set plate_list {}
    foreach name [lrange [mim_array_ports $p] [dict size $groups] end] {
        set first [lsearch -exact $row_plates $name]
        set last [lindex [lsearch -exact -all $row_plates $name] end]
        lappend plate_list $name [expr {[lindex $row_y $last] - $mim_m3}] \
            [expr {[lindex $row_y $first] + $l + $mim_m3}]
    }

    # buses right of the array, in the order of the groups
    set buses {}
    set x [expr {$x_right + $mim_apart + $mim_bus / 2.0}]
    foreach key [dict keys $groups] {
        dict set buses $key [snap $x]
        set x [expr {$x + $mim_bus + $mim_bus_gap}]
    }
    set x_bus [expr {$x - $mim_bus_gap - $mim_bus / 2.0}]

    # the dummies' metal4 reaches half a gap and a half track past the capm
    set x_left [expr {-$mim_gap / 2.0 - $mim_track / 2.0}]
    set width [expr {$x_bus - $x_left}]
    set height [expr {$y_top + 2 * $mim_m3}]

    return [dict create columns $columns rows $rows pitch $pitch units $units \
        row_plates $row_plates row_groups $row_groups row_slots $row_slots row_y $row_y \
        plates $plate_list buses $buses x_left $x_left x_right $x_right x_bus $x_bus \
        y_top $y_top width $width height $height]
}

proc trevet::mim_array_ports {p} {
    set ports [dict values [dict get $p groups]]
    foreach name [dict values [dict get $p plates]] {
        if {$name ni $ports} {lappend ports $name}
    }
    return $ports
}

proc trevet::mim_array_netlist {name parameters} {
    cell_name $name
    set p [mim_array_check $parameters]
    set plan [mim_array_plan $p]
    set groups [dict get $p groups]
    set size "W=[fmt [dict get $p w]] L=[fmt [dict get $p l]]"
    set model sky130_fd_pr__cap_mim_m3_1

    set lines [list "* trevet unit MiM array, written by trevet::mim_array_netlist" \
        "* rows [join [dict get $p pattern] { }], dummies [dict get $p dummies]" \
        ".subckt $name [mim_array_ports $p]"]
    set live 0
    set dummy 0
    foreach keys [dict get $plan units] plate [dict get $plan row_plates] {
        foreach key $keys {
            if {$key eq "-"} {
                lappend lines "XD[incr dummy] $plate $plate $model $size"
            } else {
                lappend lines "XC[incr live] [dict get $groups $key] $plate $model $size"
            }
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc trevet::mim_array_draw {parameters} {
    variable mim_gap
    variable mim_m3
    variable mim_cc_in
    variable mim_cut
    variable mim_track
    variable mim_bus

    set p [mim_array_check $parameters]
    set plan [mim_array_plan $p]
    dict with plan {}
    set w [dict get $p w]
    set l [dict get $p l]
    set half [expr {$mim_track / 2.0}]

    # bottom plates
    foreach {name y1 y2} $plates {
        rect m3 -$mim_m3 $y1 [expr {$x_right + $mim_m3}] $y2
    }

    foreach keys $units groups $row_groups slots $row_slots y $row_y {
        set tie [expr {$y + [lindex $slots 0]}]

        # units, each with its mimcc strip under its own track or in the tie slot
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $pitch}]
            set key [lindex $keys $c]
            rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            if {$key eq "-"} {
                set cy $tie
            } else {
                set cy [expr {$y + [lindex $slots [expr {[lsearch -exact $groups $key] + 1}]]}]
            }
            rect mimcc [expr {$x + $mim_cc_in}] [expr {$cy - $mim_cut / 2.0}] \
                [expr {$x + $w - $mim_cc_in}] [expr {$cy + $mim_cut / 2.0}]
            if {$key eq "-"} {
                # The tie's metal4 reaches a half track past both gap centres,
                # so it covers the via3 on either side and joins the tie of a
                # neighbouring dummy.
                set vx [expr {$c == $columns - 1 ? $x - $mim_gap / 2.0 : $x + $w + $mim_gap / 2.0}]
                crect via3 $vx $tie $mim_cut $mim_cut
                rect m4 [expr {$x - $mim_gap / 2.0 - $half}] [expr {$tie - $half}] \
                    [expr {$x + $w + $mim_gap / 2.0 + $half}] [expr {$tie + $half}]
            }
        }

        # group tracks out to their buses
        set slot 0
        foreach key $groups {
            set cy [expr {$y + [lindex $slots [incr slot]]}]
            set bx [dict get $buses $key]
            crect via3 $bx $cy $mim_cut $mim_cut
            rect m4 -$mim_m3 [expr {$cy - $half}] [expr {$bx + $half}] [expr {$cy + $half}]
        }
    }

    # buses the height of the array
    dict for {key x} $buses {
        rect m3 [expr {$x - $mim_bus / 2.0}] 0 [expr {$x + $mim_bus / 2.0}] $y_top
    }

    # ports: group buses, then plates at their left edge
    set index 0
    dict for {key name} [dict get $p groups] {
        set x [dict get $buses $key]
        port_label $name m3 [expr {$x - $mim_bus / 2.0}] 0 [expr {$x + $mim_bus / 2.0}] $y_top [incr index]
    }
    foreach {name y1 y2} $plates {
        port_label $name m3 -$mim_m3 $y1 0 $y2 [incr index]
    }
    return [list $x_left -$mim_m3 $x_bus [expr {$y_top + $mim_m3}]]
}
