# Analog switch with charge-injection dummies
#
# We place the main fingers A g B g A ..., so every finger has one edge on the
# stiff node A and one on the hold node B. Each dummy group has its gate on GD
# and its source and drain on its own side's net, and sits on its own island
# in the same row: the source dummy left of the main switch, the hold dummy
# right of it.

proc trevet::switch_defaults {} {
    return {device pfet_01v8 w 2 l 0.15 fingers 2 dummy hold ratio 0.5 ring 0.41}
}

# A total width split into count equal fingers, each at least the device's
# minimum and on the grid. Returns the finger width on the grid.
proc trevet::switch_finger {what value total count device {kind fingers}} {
    variable grid
    set info [device $device]
    set finger [expr {$total / double($count)}]
    if {$finger < [dict get $info wmin] - 1e-9} {
        error "trevet: $what $value gives $kind of [fmt $finger] um, under the $device minimum of [dict get $info wmin] um"
    }
    if {![on_grid $finger]} {
        error "trevet: $what $value gives $kind of [fmt $finger] um, off the [fmt $grid] um grid"
    }
    return [expr {[steps $finger] * $grid}]
}

# fingers of one dummy, ratio x fingers rounded half up, at least one
proc trevet::switch_dummy_fingers {ratio fingers} {
    return [expr {max(1, entier(floor($ratio * $fingers + 0.5 + 1e-9)))}]
}

proc trevet::switch_check {parameters} {
    variable devices
    variable tap
    variable tap_max
    variable length_max
    set p [parameters "switch" [switch_defaults] $parameters]
    set device [choice "switch device" [dict get $p device] [dict keys $devices]]
    set info [device $device]

    dict set p fingers [count "switch fingers" [dict get $p fingers] 1 1000]
    set fingers [dict get $p fingers]
    set w [number "switch w" [dict get $p w]]
    dict set p w [expr {$fingers * [switch_finger "switch w" [dict get $p w] $w $fingers $device]}]
    dict set p l [length "switch l" [dict get $p l] [dict get $info lmin] $length_max $device]
    dict set p ring [length "switch ring" [dict get $p ring] $tap $tap_max]
    set dummy [choice "switch dummy" [dict get $p dummy] {hold source both none}]

    # ratio is checked even where no dummy is drawn
    set ratio [number "switch ratio" [dict get $p ratio]]
    if {$ratio <= 0 || $ratio > 1} {
        error "trevet: switch ratio [dict get $p ratio] must be over 0 and at most 1"
    }
    dict set p ratio $ratio
    if {$dummy ne "none"} {
        switch_finger "switch ratio" [dict get $p ratio] [expr {$ratio * [dict get $p w]}] \
            [switch_dummy_fingers $ratio $fingers] $device "dummy fingers"
    }

    drawing_limits "switch" [switch_plan $p]
    return $p
}

# net of a diffusion region of an island, counted from its left end
proc trevet::switch_region_net {role region} {
    switch $role {
        main    {return [expr {$region % 2 ? "B" : "A"}]}
        source  {return A}
        hold    {return B}
    }
}

# Geometry shared by the check and the draw. x runs along the row from the
# left edge of the first island, y up from the ring's inner bottom edge. The
# islands stand on one baseline, so the tallest sets the row's height.
proc trevet::switch_plan {p} {
    variable sd
    variable cut
    variable bar
    variable bus
    variable clear
    variable island_gap

    set l [dict get $p l]
    set w [dict get $p w]
    set fingers [dict get $p fingers]
    set dummy [dict get $p dummy]
    set pitch [expr {$sd + $l}]

    set groups {}
    if {$dummy ne "none"} {
        set count [switch_dummy_fingers [dict get $p ratio] $fingers]
        set width [expr {[dict get $p ratio] * $w / $count}]
        if {$dummy in {source both}} {lappend groups source $count $width}
    }
    lappend groups main $fingers [expr {$w / $fingers}]
    if {$dummy in {hold both}} {lappend groups hold $count $width}

    set islands {}
    set x 0.0
    set height 0.0
    foreach {role count width} $groups {
        lappend islands [dict create role $role x $x fingers $count width $width]
        set x [expr {$x + $count * $pitch + $sd + $island_gap}]
        set height [expr {max($height, $width)}]
    }
    set row_end [expr {$x - $island_gap}]

    set y_g     $clear
    set y_a     [expr {$y_g + $bar + 0.20}]
    set y_main  [expr {$y_a + $bus + 0.20}]
    set y_main2 [expr {$y_main + $height}]
    set y_b     [expr {$y_main2 + 0.20}]
    # The GD bar keeps 1 um from the B bus. At 0.2 um the wiring from GD to B
    # in the column's cell came to 0.33 fF, a third of the dummy's own
    # overlap, and the extracted pedestal lost most of its rejection.
    set y_gd    [expr {$y_b + $bus + 1.00}]
    set y_top   [expr {$y_gd + $bar + $clear}]

    set ring [dict get $p ring]
    set type [expr {[dict get [device [dict get $p device]] polarity] eq "n" ? "psub" : "nwell"}]
    set width [expr {$row_end + 2 * $clear + 2 * [guard_ring_outside $type $ring]}]

    # latch-up reach from the ring's contact rows below and above
    set ring_edge [expr {$ring - [tap_inset $ring] - $cut}]
    set reach [farthest $y_main $y_main2 -$ring_edge [expr {$y_top + $ring_edge}]]

    return [dict create pitch $pitch islands $islands row_end $row_end height $height \
        y_g $y_g y_a $y_a y_main $y_main y_main2 $y_main2 y_b $y_b y_gd $y_gd y_top $y_top \
        type $type width $width reach $reach]
}

proc trevet::switch_ports {device} {
    set rail [expr {[dict get [device $device] polarity] eq "n" ? "VSS" : "VDD"}]
    return [list A B G GD $rail]
}

proc trevet::switch_netlist {name parameters} {
    cell_name $name
    set p [switch_check $parameters]
    set device [dict get $p device]
    set model sky130_fd_pr__$device
    set ports [switch_ports $device]
    set rail [lindex $ports end]
    set l [fmt [dict get $p l]]
    set plan [switch_plan $p]

    set lines [list "* trevet switch $device, dummy [dict get $p dummy], written by trevet::switch_netlist" \
        ".subckt $name $ports"]
    # one device per finger, as drawn, terminals in the row's order
    set prefix {main M source S hold H}
    foreach island [dict get $plan islands] {
        set role [dict get $island role]
        set gate [expr {$role eq "main" ? "G" : "GD"}]
        set width [fmt [dict get $island width]]
        for {set finger 0} {$finger < [dict get $island fingers]} {incr finger} {
            set left [switch_region_net $role $finger]
            set right [switch_region_net $role [expr {$finger + 1}]]
            lappend lines "X[dict get $prefix $role][expr {$finger + 1}] $left $gate $right $rail $model L=$l W=$width"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc trevet::switch_draw {parameters} {
    variable endcap
    variable cut_end
    variable bar
    variable bus
    variable clear
    variable sd

    set p [switch_check $parameters]
    set plan [switch_plan $p]
    dict with plan {}
    set info [device [dict get $p device]]
    set gate [dict get $info gate]
    if {[dict get $info polarity] eq "n"} {
        set diffusion ndiff; set contact ndc
    } else {
        set diffusion pdiff; set contact pdc
    }
    set l [dict get $p l]
    set centre [dict create G [expr {$y_g + $bar / 2.0}] A [expr {$y_a + $bus / 2.0}] \
        B [expr {$y_b + $bus / 2.0}] GD [expr {$y_gd + $bar / 2.0}]]

    foreach island $islands {
        set role [dict get $island role]
        set x0 [dict get $island x]
        set count [dict get $island fingers]
        set top [expr {$y_main + [dict get $island width]}]
        set x1 [expr {$x0 + $count * $pitch + $sd}]
        set bar_net [expr {$role eq "main" ? "G" : "GD"}]
        set bar_y [expr {$role eq "main" ? $y_g : $y_gd}]
        rect $diffusion $x0 $y_main $x1 $top

        # contacts: A strapped down to its bus, B up to its bus, and a gate
        # contact on the bar beyond the bus in every region
        for {set region 0} {$region <= $count} {incr region} {
            set cx [expr {$x0 + $region * $pitch + $sd / 2.0}]
            set y1 [expr {$y_main + $cut_end}]
            set y2 [expr {$top - $cut_end}]
            set net [switch_region_net $role $region]
            set y [dict get $centre $net]
            diff_contact $contact $cx $y1 $y2
            if {$net eq "A"} {
                strap $cx $y1 $y2 [expr {$y - 0.16}] [expr {$y2 + 0.06}]
            } else {
                strap $cx $y1 $y2 [expr {$y1 - 0.06}] [expr {$y + 0.16}]
            }
            bus_via $cx $y
            poly_contact $cx [dict get $centre $bar_net]
            via_stack $cx [dict get $centre $bar_net]
        }

        # gates: main ones down to the G bar, dummies up to the GD bar
        for {set finger 0} {$finger < $count} {incr finger} {
            set gx1 [expr {$x0 + $finger * $pitch + $sd}]
            set gx2 [expr {$gx1 + $l}]
            if {$role eq "main"} {
                rect poly $gx1 $y_g $gx2 [expr {$top + $endcap}]
            } else {
                rect poly $gx1 [expr {$y_main - $endcap}] $gx2 [expr {$y_gd + $bar}]
            }
            rect $gate $gx1 $y_main $gx2 $top
        }

        # the bar reaches past the end regions' contacts
        rect poly [expr {$x0 + $sd / 2.0 - $bar / 2.0}] $bar_y \
            [expr {$x1 - $sd / 2.0 + $bar / 2.0}] [expr {$bar_y + $bar}]
    }

    # Metal2 buses along the row. The GD bus is drawn with no dummy too, so
    # that a cell without dummies keeps the port list of one with them.
    dict for {name y} $centre {
        rect m2 0 [expr {$y - $bus / 2.0}] $row_end [expr {$y + $bus / 2.0}]
    }

    set x1 [expr {-$clear}]
    set x2 [expr {$row_end + $clear}]
    set ring_width [dict get $p ring]
    set outer [guard_ring_draw $type $x1 0 $x2 $y_top $ring_width]

    set index 0
    foreach name {A B G GD} {
        set y [dict get $centre $name]
        port_label $name m2 0 [expr {$y - $bus / 2.0}] $row_end [expr {$y + $bus / 2.0}] [incr index]
    }
    guard_ring_labels $type $x1 0 $x2 $ring_width $index
    return $outer
}
