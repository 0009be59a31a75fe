# Common-centroid nfet pair
#
# A unit is two fingers of w/2 sharing one drain, as in the mirror, and each
# side of the pair has `units` units. Pattern abba puts them in one row as
# ABBA repeated; pattern cross puts them in two rows, the second the first
# with A and B swapped, so a pair of two units a side is the cross-coupled
# quad. Every source region is the common source S, dummy fingers at the row
# ends have their gates on VSS and their sources and drains on S. A gates run
# down to the GA bar, B gates up to the GB bar; DA and S buses lie between the
# row and the GA bar, S and DB buses between the row and the GB bar, so each
# gate crosses its own drain bus and the source bus only.

proc trevet::pair_defaults {} {
    return {device nfet_01v8_lvt w 4 l 2 units 2 pattern abba dummies 1 guard psub ring 0.41}
}

proc trevet::pair_check {parameters} {
    variable tap
    variable tap_max
    variable length_max
    set p [parameters "pair" [pair_defaults] $parameters]
    set device [choice "pair device" [dict get $p device] {nfet_01v8 nfet_01v8_lvt}]
    set info [device $device]

    dict set p w [unit_width "pair w" [dict get $p w] $device]
    dict set p l [length "pair l" [dict get $p l] [dict get $info lmin] $length_max $device]
    dict set p units [count "pair units" [dict get $p units] 2 1000]
    if {[dict get $p units] % 2} {
        error "trevet: pair units [dict get $p units] is odd; both patterns need an even number a side"
    }
    dict set p dummies [count "pair dummies" [dict get $p dummies] 1 8]
    dict set p ring [length "pair ring" [dict get $p ring] $tap $tap_max]
    choice "pair pattern" [dict get $p pattern] {abba cross}
    choice "pair guard" [dict get $p guard] {psub double}

    drawing_limits "pair" [pair_plan $p]
    return $p
}

# the rows of units, each a list of A and B
proc trevet::pair_pattern {parameters} {
    set p [pair_check $parameters]
    set units [dict get $p units]
    set quad {A B B A}
    if {[dict get $p pattern] eq "abba"} {
        set row {}
        for {set i 0} {$i < 2 * $units} {incr i} {lappend row [lindex $quad [expr {$i % 4}]]}
        return [list $row]
    }
    set first {}
    set second {}
    for {set i 0} {$i < $units} {incr i} {
        set unit [lindex $quad [expr {$i % 4}]]
        lappend first $unit
        lappend second [expr {$unit eq "A" ? "B" : "A"}]
    }
    return [list $first $second]
}

# Geometry shared by the check and the draw. x runs along a row from the
# left edge of its diffusion, y up from the ring's inner bottom edge; every
# row has the same stack, and the rows of a cross stand on a tap strip.
proc trevet::pair_plan {p} {
    variable sd
    variable cut
    variable bar
    variable tap
    variable bus
    variable bus_gap
    variable via_pad
    variable clear

    set l [dict get $p l]
    set wf [expr {[dict get $p w] / 2.0}]
    set rows [expr {[dict get $p pattern] eq "abba" ? 1 : 2}]
    set row_units [expr {2 * [dict get $p units] / $rows}]
    set dummies [dict get $p dummies]

    set pitch [expr {$sd + $l}]
    set fingers [expr {2 * $row_units + 2 * $dummies}]
    set row_end [expr {$fingers * $pitch + $sd}]

    # joins between the rows' buses, right of the row, one metal1 line a net
    set joins {}
    if {$rows == 2} {
        foreach k {0 1 2 3 4} {
            lappend joins [expr {$row_end + 0.30 + $k * ($via_pad + 0.14)}]
        }
        set xb2 [expr {[lindex $joins end] + $via_pad / 2.0}]
    } else {
        set xb2 $row_end
    }

    # one row's stack from its base
    set y_pad   $clear
    set y_ga    [expr {$y_pad + $bar + 0.25}]
    set y_da    [expr {$y_ga + $bar + 0.20}]
    set y_sl    [expr {$y_da + $bus + $bus_gap}]
    set y_main  [expr {$y_sl + $bus + 0.20}]
    set y_main2 [expr {$y_main + $wf}]
    set y_su    [expr {$y_main2 + 0.20}]
    set y_db    [expr {$y_su + $bus + $bus_gap}]
    set y_gb    [expr {$y_db + $bus + 0.20}]
    set height  [expr {$y_gb + $bar + $clear}]
    set step    [expr {$height + $tap}]
    set y_top   [expr {$rows * $height + ($rows - 1) * $tap}]

    set ring [dict get $p ring]
    set outside [guard_ring_outside [dict get $p guard] $ring]
    set width [expr {$xb2 + 2 * $clear + 2 * $outside}]

    # latch-up reach from the ring's contact rows and the strip's
    set ring_edge [expr {$ring - [tap_inset $ring] - $cut}]
    set strip_inset [tap_inset $tap]
    if {$rows == 1} {
        set reach [farthest $y_main $y_main2 -$ring_edge [expr {$y_top + $ring_edge}]]
    } else {
        set reach [expr {max([farthest $y_main $y_main2 -$ring_edge [expr {$height + $strip_inset}]], \
            [farthest [expr {$step + $y_main}] [expr {$step + $y_main2}] \
                [expr {$height + $strip_inset + $cut}] [expr {$y_top + $ring_edge}]])}]
    }

    return [dict create rows $rows row_units $row_units pitch $pitch fingers $fingers row_end $row_end \
        joins $joins xb2 $xb2 wf $wf y_pad $y_pad y_ga $y_ga y_da $y_da y_sl $y_sl \
        y_main $y_main y_main2 $y_main2 y_su $y_su y_db $y_db y_gb $y_gb height $height \
        step $step y_top $y_top width $width reach $reach]
}

proc trevet::pair_ports {guard} {
    return [expr {$guard eq "double" ? {DA DB GA GB S VSS VDD} : {DA DB GA GB S VSS}}]
}

proc trevet::pair_netlist {name parameters} {
    cell_name $name
    set p [pair_check $parameters]
    set model sky130_fd_pr__[dict get $p device]
    set wf [fmt [expr {[dict get $p w] / 2.0}]]
    set l [fmt [dict get $p l]]
    set rows [pair_pattern $p]

    set lines [list "* trevet common-centroid pair [dict get $p device], written by trevet::pair_netlist" \
        "* rows [join [lmap row $rows {join $row {}}] { }]" \
        ".subckt $name [pair_ports [dict get $p guard]]"]
    # one device per finger, as drawn
    set count(A) 0
    set count(B) 0
    set dummy 0
    foreach row $rows {
        foreach unit $row {
            set index [incr count($unit)]
            foreach finger {a b} {
                lappend lines "X$unit$index$finger D$unit G$unit S VSS $model L=$l W=$wf"
            }
        }
        for {set i 0} {$i < 2 * [dict get $p dummies]} {incr i} {
            lappend lines "XD[incr dummy] S VSS S VSS $model L=$l W=$wf"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc trevet::pair_draw {parameters} {
    variable endcap
    variable cut
    variable cut_end
    variable bar
    variable bus
    variable clear
    variable tap
    variable sd

    set p [pair_check $parameters]
    set plan [pair_plan $p]
    dict with plan {}
    set info [device [dict get $p device]]
    set gate [dict get $info gate]
    set l [dict get $p l]
    set dummies [dict get $p dummies]
    set ring_width [dict get $p ring]
    set guard [dict get $p guard]
    set x1 [expr {-$clear}]
    set x2 [expr {$xb2 + $clear}]

    set base 0.0
    set centres {}
    foreach row [pair_pattern $p] {
        set ya [expr {$base + $y_main}]
        set yb [expr {$base + $y_main2}]
        set bus_y [dict create \
            GA [expr {$base + $y_ga + $bar / 2.0}] DA [expr {$base + $y_da + $bus / 2.0}] \
            SL [expr {$base + $y_sl + $bus / 2.0}] SU [expr {$base + $y_su + $bus / 2.0}] \
            DB [expr {$base + $y_db + $bus / 2.0}] GB [expr {$base + $y_gb + $bar / 2.0}]]
        lappend centres $bus_y

        # diffusion and a contact in every region
        rect ndiff 0 $ya $row_end $yb
        set first [expr {$dummies}]
        set last [expr {$dummies + 2 * $row_units}]
        for {set region 0} {$region <= $fingers} {incr region} {
            set cx [expr {$region * $pitch + $sd / 2.0}]
            set y1 [expr {$ya + $cut_end}]
            set y2 [expr {$yb - $cut_end}]
            diff_contact ndc $cx $y1 $y2
            set drain [expr {$region > $first && $region < $last && ($region - $first) % 2}]
            if {!$drain} {
                # common source to both S buses, and the gate contacts
                # under the interior source regions
                strap $cx $y1 $y2 [expr {[dict get $bus_y SL] - $bus / 2.0}] [expr {[dict get $bus_y SU] + $bus / 2.0}]
                bus_via $cx [dict get $bus_y SL]
                bus_via $cx [dict get $bus_y SU]
                if {$region > $first && $region < $last} {
                    foreach name {GA GB} {
                        poly_contact $cx [dict get $bus_y $name]
                        via_stack $cx [dict get $bus_y $name]
                    }
                }
            } else {
                set unit [lindex $row [expr {($region - $first - 1) / 2}]]
                set y [dict get $bus_y D$unit]
                if {$unit eq "A"} {
                    strap $cx $y1 $y2 [expr {$y - 0.16}] [expr {$y2 + 0.06}]
                } else {
                    strap $cx $y1 $y2 [expr {$y1 - 0.06}] [expr {$y + 0.16}]
                }
                bus_via $cx $y
            }
        }

        # gates: A down to the GA bar, B up to the GB bar, dummies down to
        # their own pads and on to the tap below in li
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx1 [expr {$finger * $pitch + $sd}]
            set gx2 [expr {$gx1 + $l}]
            set gcx [expr {($gx1 + $gx2) / 2.0}]
            if {$finger < $first || $finger >= $last} {
                set pad_y [expr {$base + $y_pad + $bar / 2.0}]
                rect poly $gx1 [expr {$base + $y_pad}] $gx2 [expr {$yb + $endcap}]
                crect pc $gcx $pad_y $cut $cut
                rect li [expr {$gcx - $cut / 2.0}] [expr {$base - 0.2}] \
                    [expr {$gcx + $cut / 2.0}] [expr {$pad_y + $cut / 2.0 + 0.08}]
            } elseif {[lindex $row [expr {($finger - $first) / 2}]] eq "A"} {
                rect poly $gx1 [expr {$base + $y_ga}] $gx2 [expr {$yb + $endcap}]
            } else {
                rect poly $gx1 [expr {$ya - $endcap}] $gx2 [expr {$base + $y_gb + $bar}]
            }
            rect $gate $gx1 $ya $gx2 $yb
        }
        set bx1 [expr {$first * $pitch + $sd}]
        set bx2 [expr {($last - 1) * $pitch + $sd + $l}]

        # one pad under the dummies of each end, so that short fingers
        # keep poly spacing between their pads; it reaches past the outer
        # fingers as far as a lone pad would, to enclose their contacts
        set overhang [expr {max(0.0, ($bar - $l) / 2.0)}]
        foreach {from to} [list 0 $first $last $fingers] {
            set px1 [expr {$from * $pitch + $sd - $overhang}]
            set px2 [expr {($to - 1) * $pitch + $sd + $l + $overhang}]
            rect poly $px1 [expr {$base + $y_pad}] $px2 [expr {$base + $y_pad + $bar}]
        }
        rect poly $bx1 [expr {$base + $y_ga}] $bx2 [expr {$base + $y_ga + $bar}]
        rect poly $bx1 [expr {$base + $y_gb}] $bx2 [expr {$base + $y_gb + $bar}]

        # metal2 buses along the row
        dict for {name y} $bus_y {
            rect m2 0 [expr {$y - $bus / 2.0}] $xb2 [expr {$y + $bus / 2.0}]
        }

        set base [expr {$base + $step}]
        if {$base < $y_top} {
            tap_strip psub $x1 [expr {$base - $tap}] $x2
        }
    }

    # joins between the two rows' buses
    if {$rows == 2} {
        lassign $centres lower upper
        foreach name {GA DA SL DB GB} x $joins {
            set y1 [dict get $lower $name]
            set y2 [dict get $upper $name]
            rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
            bus_via $x $y1
            bus_via $x $y2
        }
    }

    set outer [guard_ring_draw $guard $x1 0 $x2 $y_top $ring_width]

    # ports on the first row's buses and the rings
    set index 0
    set lower [lindex $centres 0]
    foreach {port name} {DA DA DB DB GA GA GB GB S SL} {
        set y [dict get $lower $name]
        port_label $port m2 0 [expr {$y - $bus / 2.0}] $xb2 [expr {$y + $bus / 2.0}] [incr index]
    }
    guard_ring_labels $guard $x1 0 $x2 $ring_width $index
    return $outer
}
