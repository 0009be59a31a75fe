# Cascode current mirror
#
# A unit is two fingers of w/2 sharing one drain, so a unit of the main row is
# exactly a device of width w. The main row holds nin input units (A) and
# nin*ratio output units (B) with dummies at both ends; every main gate is G.
# Above each main unit sits its own cascode unit on a diffusion island, all
# cascode gates are CG, and the cascode drains go to IN (A) and OUT (B). A tap
# strip runs between the two rows.

proc trevet::cascode_mirror_defaults {} {
    return {device nfet_01v8 w 5 l 10 nin 2 ratio 1 wc 5 lc 1 pattern cc dummies 1 ring 0.41}
}

proc trevet::cascode_mirror_check {parameters} {
    variable tap
    variable tap_max
    variable length_max
    set p [parameters "cascode mirror" [cascode_mirror_defaults] $parameters]
    set device [dict get $p device]
    set info [device $device]

    foreach {wkey lkey} {w l wc lc} {
        dict set p $wkey [unit_width "cascode mirror $wkey" [dict get $p $wkey] $device]
        dict set p $lkey [length "cascode mirror $lkey" [dict get $p $lkey] \
            [dict get $info lmin] $length_max $device]
    }
    dict set p nin [count "cascode mirror nin" [dict get $p nin] 1 1000]
    dict set p ratio [count "cascode mirror ratio" [dict get $p ratio] 1 1000]
    dict set p dummies [count "cascode mirror dummies" [dict get $p dummies] 1 8]
    dict set p ring [length "cascode mirror ring" [dict get $p ring] $tap $tap_max]
    choice "cascode mirror pattern" [dict get $p pattern] {cc id}

    set nin [dict get $p nin]
    set nout [expr {$nin * [dict get $p ratio]}]
    if {[dict get $p pattern] eq "cc" && $nin % 2 && $nout % 2} {
        error "trevet: cascode mirror ratio does not fit a common-centroid row: $nin input and $nout output units are both odd"
    }

    # the whole drawing, dummies and ring included
    drawing_limits "cascode mirror" [cascode_mirror_plan $p]
    return $p
}

# Farthest point of the span y1 to y2 from the nearer of two tap contact
# edges, a below it and b above it
proc trevet::farthest {y1 y2 a b} {
    set y [expr {min(max(($a + $b) / 2.0, $y1), $y2)}]
    return [expr {min($y - $a, $b - $y)}]
}

# Geometry of a checked parameter set, shared by the check and the draw.
# x runs along the rows from the first main region, y up from the ring's
# inner bottom edge.
proc trevet::cascode_mirror_plan {p} {
    variable grid
    variable sd
    variable cut
    variable bar
    variable bar_gap
    variable tap
    variable tap_gap
    variable island_gap
    variable bus
    variable bus_gap
    variable clear
    variable well_over

    set info [device [dict get $p device]]
    set l [dict get $p l]
    set lc [dict get $p lc]
    set ring [dict get $p ring]
    set dummies [dict get $p dummies]
    set units [expr {[dict get $p nin] * (1 + [dict get $p ratio])}]

    # The main regions widen when a cascode island is wider than its unit;
    # a whole number of 0.01 um keeps the region centres on the grid.
    set island [expr {3 * $sd + 2 * $lc}]
    set dummy_island [expr {2 * $sd + $lc}]
    set sd_main $sd
    set need [expr {($island + $island_gap) / 2.0 - $l}]
    if {$need > $sd + 1e-9} {
        set sd_main [expr {ceil($need / (2 * $grid) - 1e-6) * 2 * $grid}]
    }
    set pitch [expr {$sd_main + $l}]
    set fingers [expr {2 * $units + 2 * $dummies}]
    set row_end [expr {$fingers * $pitch + $sd_main}]
    set first [expr {($dummies + 1) * $pitch + $sd_main / 2.0}]
    set last [expr {($dummies + 2 * $units - 1) * $pitch + $sd_main / 2.0}]
    set left_island [expr {$first - $island / 2.0 - $island_gap - $dummy_island}]
    set right_island [expr {$last + $island / 2.0 + $island_gap}]
    set xb1 [expr {min(0.0, $left_island)}]
    set xb2 [expr {max($row_end, $right_island + $dummy_island)}]

    set wf [expr {[dict get $p w] / 2.0}]
    set wcf [expr {[dict get $p wc] / 2.0}]
    set y_pad   $clear
    set y_bar   [expr {$y_pad + $bar + 0.25}]
    set y_main  [expr {$y_bar + $bar + $bar_gap}]
    set y_main2 [expr {$y_main + $wf}]
    set y_tap   [expr {$y_main2 + $tap_gap}]
    set y_casc  [expr {$y_tap + $tap + $tap_gap}]
    set y_casc2 [expr {$y_casc + $wcf}]
    set y_cbar  [expr {$y_casc2 + $bar_gap}]
    set y_cpad  [expr {$y_cbar + $bar + 0.25}]
    set y_in    [expr {$y_cbar + $bar + $bus_gap + 0.06}]
    set y_out   [expr {$y_in + $bus + $bus_gap}]
    set y_top   [expr {max($y_out + $bus, $y_cpad + $bar) + $clear}]

    set outside [expr {$ring + ([dict get $info polarity] eq "p" ? $well_over : 0.0)}]
    set width [expr {$xb2 - $xb1 + 2 * $clear + 2 * $outside}]
    set height [expr {$y_top + 2 * $outside}]

    # latch-up reach from the ring's contact rows and the strip's
    set ring_edge [expr {$ring - [tap_inset $ring] - $cut}]
    set strip_inset [tap_inset $tap]
    set reach [expr {max([farthest $y_main $y_main2 -$ring_edge [expr {$y_tap + $strip_inset}]], \
        [farthest $y_casc $y_casc2 [expr {$y_tap + $strip_inset + $cut}] [expr {$y_top + $ring_edge}]])}]

    return [dict create sd_main $sd_main pitch $pitch fingers $fingers row_end $row_end \
        island $island dummy_island $dummy_island left_island $left_island \
        right_island $right_island xb1 $xb1 xb2 $xb2 wf $wf wcf $wcf \
        y_pad $y_pad y_bar $y_bar y_main $y_main y_main2 $y_main2 y_tap $y_tap \
        y_casc $y_casc y_casc2 $y_casc2 y_cbar $y_cbar y_cpad $y_cpad \
        y_in $y_in y_out $y_out y_top $y_top width $width height $height reach $reach]
}

# spread count items of one kind over slots; returns a list of 0 and 1
proc trevet::spread {slots count} {
    set result [lrepeat $slots 0]
    for {set i 0} {$i < $count} {incr i} {
        lset result [expr {int(($i + 0.5) * $slots / double($count))}] 1
    }
    return $result
}

proc trevet::cascode_mirror_pattern {parameters} {
    set p [cascode_mirror_check $parameters]
    set a [dict get $p nin]
    set b [expr {$a * [dict get $p ratio]}]
    set n [expr {$a + $b}]

    if {[dict get $p pattern] eq "id"} {
        set minor [expr {$a <= $b ? "A" : "B"}]
        set major [expr {$a <= $b ? "B" : "A"}]
        set count [expr {min($a, $b)}]
        set result {}
        foreach bit [spread $n $count] {
            lappend result [expr {$bit ? $minor : $major}]
        }
        return $result
    }

    # common centroid: a half, an optional centre unit, the half mirrored
    set half [expr {$n / 2}]
    set ha [expr {$a / 2}]
    set hb [expr {$b / 2}]
    set minor [expr {$ha <= $hb ? "A" : "B"}]
    set major [expr {$ha <= $hb ? "B" : "A"}]
    set left {}
    foreach bit [spread $half [expr {min($ha, $hb)}]] {
        lappend left [expr {$bit ? $minor : $major}]
    }
    set centre {}
    if {$n % 2} {
        set centre [expr {$a % 2 ? "A" : "B"}]
    }
    return [concat $left $centre [lreverse $left]]
}

proc trevet::cascode_mirror_netlist {name parameters} {
    cell_name $name
    set p [cascode_mirror_check $parameters]
    set info [device [dict get $p device]]
    set model sky130_fd_pr__[dict get $p device]
    set rail [expr {[dict get $info polarity] eq "n" ? "VSS" : "VDD"}]
    set wf [fmt [expr {[dict get $p w] / 2.0}]]
    set wcf [fmt [expr {[dict get $p wc] / 2.0}]]
    set l [fmt [dict get $p l]]
    set lc [fmt [dict get $p lc]]

    set lines [list "* trevet cascode mirror [dict get $p device], written by trevet::cascode_mirror_netlist" \
        "* pattern [join [cascode_mirror_pattern $p] {}]" \
        ".subckt $name IN OUT G CG $rail"]
    # one device per finger, as drawn, so that each draws its own mismatch
    set index 0
    foreach unit [cascode_mirror_pattern $p] {
        incr index
        set drain [expr {$unit eq "A" ? "IN" : "OUT"}]
        foreach finger {a b} {
            lappend lines "XM$index$finger n$index G $rail $rail $model L=$l W=$wf"
        }
        foreach finger {a b} {
            lappend lines "XC$index$finger $drain CG n$index $rail $model L=$lc W=$wcf"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc trevet::cascode_mirror_draw {parameters} {
    variable endcap
    variable cut
    variable cut_end
    variable bar
    variable bus
    variable clear
    variable sd

    set p [cascode_mirror_check $parameters]
    set plan [cascode_mirror_plan $p]
    dict with plan {}
    set info [device [dict get $p device]]
    set pattern [cascode_mirror_pattern $p]
    set gate [dict get $info gate]
    if {[dict get $info polarity] eq "n"} {
        set diffusion ndiff; set contact ndc; set ring psub; set rail VSS
    } else {
        set diffusion pdiff; set contact pdc; set ring nwell; set rail VDD
    }
    set l [dict get $p l]
    set lc [dict get $p lc]
    set ring_width [dict get $p ring]
    set dummies [dict get $p dummies]
    set units [llength $pattern]

    # main row diffusion and contacts in every region
    rect $diffusion 0 $y_main $row_end $y_main2
    set centres {}
    for {set region 0} {$region <= $fingers} {incr region} {
        set cx [expr {$region * $pitch + $sd_main / 2.0}]
        lappend centres $cx
        diff_contact $contact $cx [expr {$y_main + $cut_end}] [expr {$y_main2 - $cut_end}]
    }

    # main gates, the G bar and the dummy gates to the rail
    set first_active $dummies
    set last_active [expr {$dummies + 2 * $units - 1}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx1 [expr {$finger * $pitch + $sd_main}]
        set gx2 [expr {$gx1 + $l}]
        if {$finger >= $first_active && $finger <= $last_active} {
            rect poly $gx1 $y_bar $gx2 [expr {$y_main2 + $endcap}]
        } else {
            set gcx [expr {($gx1 + $gx2) / 2.0}]
            rect poly $gx1 $y_pad $gx2 [expr {$y_main2 + $endcap}]
            crect poly $gcx [expr {$y_pad + $bar / 2.0}] [expr {max($l, $bar)}] $bar
            crect pc $gcx [expr {$y_pad + $bar / 2.0}] $cut $cut
            rect li [expr {$gcx - $cut / 2.0}] -0.2 [expr {$gcx + $cut / 2.0}] \
                [expr {$y_pad + $bar / 2.0 + $cut / 2.0 + 0.08}]
        }
        rect $gate $gx1 $y_main $gx2 $y_main2
    }
    set bx1 [expr {$first_active * $pitch + $sd_main}]
    set bx2 [expr {$last_active * $pitch + $sd_main + $l}]
    rect poly $bx1 $y_bar $bx2 [expr {$y_bar + $bar}]

    # sources down to the ring on metal1, drains up to their island on metal1
    set g_bus_y [expr {$y_bar + $bar / 2.0}]
    set link_y1 [expr {$y_main2 + 0.30}]
    set link_y2 [expr {$y_casc - 0.30}]
    for {set region 0} {$region <= $fingers} {incr region} {
        set cx [lindex $centres $region]
        set inside [expr {$region > $dummies && $region < $fingers - $dummies}]
        set y1 [expr {$y_main + $cut_end}]
        set y2 [expr {$y_main2 - $cut_end}]
        if {$inside && ($region - $dummies) % 2 == 1} {
            strap $cx $y1 $y2 [expr {$y1 - 0.06}] $link_y2
            poly_contact $cx $g_bus_y
            via_stack $cx $g_bus_y
        } else {
            strap $cx $y1 $y2 -0.2 [expr {$y2 + 0.06}]
        }
    }

    # tap strip between the rows, joined to the ring's sides
    tap_strip $ring [expr {$xb1 - $clear}] $y_tap [expr {$xb2 + $clear}]

    # cascode islands over the drains, one per unit; the two sources of an
    # island meet its main drain on a metal1 link below the island
    set cbar_x1 ""
    set index 0
    foreach unit $pattern {
        set cx [lindex $centres [expr {$dummies + 1 + 2 * $index}]]
        incr index
        set ix1 [expr {$cx - $island / 2.0}]
        rect $diffusion $ix1 $y_casc [expr {$ix1 + $island}] $y_casc2
        rect m1 $ix1 $link_y1 [expr {$ix1 + $island}] $link_y2
        set y1 [expr {$y_casc + $cut_end}]
        set y2 [expr {$y_casc2 - $cut_end}]
        foreach k {0 1 2} {
            set rx [expr {$ix1 + $k * ($sd + $lc) + $sd / 2.0}]
            diff_contact $contact $rx $y1 $y2
            if {$k == 1} {
                # cascode drain up to IN or OUT
                set bus_y [expr {$unit eq "A" ? $y_in + $bus / 2.0 : $y_out + $bus / 2.0}]
                strap $rx $y1 $y2 [expr {$y1 - 0.06}] [expr {$bus_y + 0.16}]
                bus_via $rx $bus_y
            } else {
                strap $rx $y1 $y2 $link_y1 [expr {$y2 + 0.06}]
            }
        }
        foreach k {0 1} {
            set gx1 [expr {$ix1 + $sd + $k * ($sd + $lc)}]
            rect poly $gx1 [expr {$y_casc - $endcap}] [expr {$gx1 + $lc}] [expr {$y_cbar + $bar}]
            rect $gate $gx1 $y_casc [expr {$gx1 + $lc}] $y_casc2
        }
        if {$cbar_x1 eq ""} {set cbar_x1 $ix1}
        set cbar_x2 [expr {$ix1 + $island}]

        # CG contact over the left source region
        set rx [expr {$ix1 + $sd / 2.0}]
        poly_contact $rx [expr {$y_cbar + $bar / 2.0}]
        via_stack $rx [expr {$y_cbar + $bar / 2.0}]
    }
    rect poly $cbar_x1 $y_cbar $cbar_x2 [expr {$y_cbar + $bar}]

    # cascode dummy islands at both ends, every terminal on the rail
    foreach ix1 [list $left_island $right_island] {
        rect $diffusion $ix1 $y_casc [expr {$ix1 + $dummy_island}] $y_casc2
        foreach k {0 1} {
            set rx [expr {$ix1 + $k * ($sd + $lc) + $sd / 2.0}]
            set y1 [expr {$y_casc + $cut_end}]
            set y2 [expr {$y_casc2 - $cut_end}]
            diff_contact $contact $rx $y1 $y2
            strap $rx $y1 $y2 [expr {$y1 - 0.06}] [expr {$y_top + 0.2}]
        }
        set gx1 [expr {$ix1 + $sd}]
        set gcx [expr {$gx1 + $lc / 2.0}]
        rect poly $gx1 [expr {$y_casc - $endcap}] [expr {$gx1 + $lc}] [expr {$y_cpad + $bar}]
        rect $gate $gx1 $y_casc [expr {$gx1 + $lc}] $y_casc2
        crect poly $gcx [expr {$y_cpad + $bar / 2.0}] [expr {max($lc, $bar)}] $bar
        crect pc $gcx [expr {$y_cpad + $bar / 2.0}] $cut $cut
        rect li [expr {$gcx - $cut / 2.0}] [expr {$y_cpad + $bar / 2.0 - $cut / 2.0 - 0.08}] \
            [expr {$gcx + $cut / 2.0}] [expr {$y_top + 0.2}]
    }

    # metal2 buses across the row
    rect m2 $xb1 [expr {$g_bus_y - $bus / 2.0}] $xb2 [expr {$g_bus_y + $bus / 2.0}]
    set cg_bus_y [expr {$y_cbar + $bar / 2.0}]
    rect m2 $xb1 [expr {$cg_bus_y - $bus / 2.0}] $xb2 [expr {$cg_bus_y + $bus / 2.0}]
    rect m2 $xb1 $y_in $xb2 [expr {$y_in + $bus}]
    rect m2 $xb1 $y_out $xb2 [expr {$y_out + $bus}]

    # ring around everything
    set rx1 [expr {$xb1 - $clear}]
    set rx2 [expr {$xb2 + $clear}]
    set outer [guard_ring_draw $ring $rx1 0 $rx2 $y_top $ring_width]

    # ports, labelled on metal
    port_label IN m2 $xb1 $y_in $xb2 [expr {$y_in + $bus}] 1
    port_label OUT m2 $xb1 $y_out $xb2 [expr {$y_out + $bus}] 2
    port_label G m2 $xb1 [expr {$g_bus_y - $bus / 2.0}] $xb2 [expr {$g_bus_y + $bus / 2.0}] 3
    port_label CG m2 $xb1 [expr {$cg_bus_y - $bus / 2.0}] $xb2 [expr {$cg_bus_y + $bus / 2.0}] 4
    guard_ring_labels $ring $rx1 0 $rx2 $ring_width 4
    return $outer
}
