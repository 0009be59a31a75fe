# trevet matched primitives for SKY130 in Magic
#
# Each primitive is a family of procedures in the style of the PDK's device
# generators: NAME_defaults, NAME_check, NAME_draw and NAME_netlist. The check
# and netlist procedures run in plain tclsh; only the draw procedures need Magic.
# Lengths are in microns.

namespace eval trevet {
    variable grid 0.005

    # device table: polarity, Magic gate type, minimum finger width and length
    variable devices {
        nfet_01v8     {polarity n gate nfet    wmin 0.42 lmin 0.15}
        nfet_01v8_lvt {polarity n gate nfetlvt wmin 0.42 lmin 0.15}
        pfet_01v8     {polarity p gate pfet    wmin 0.42 lmin 0.15}
        pfet_01v8_lvt {polarity p gate pfetlvt wmin 0.42 lmin 0.35}
    }

    # drawing rules used by the generators
    variable sd        0.29   ;# contacted source or drain between two gates
    variable endcap    0.13   ;# poly past diffusion
    variable cut       0.17   ;# licon and mcon
    variable cut_end   0.06   ;# diffusion past a licon along the finger
    variable bar       0.33   ;# poly bar with a row of poly contacts
    variable bar_gap   0.30   ;# diffusion to poly bar
    variable row_gap   0.60   ;# main row to cascode row
    variable island_gap 0.30  ;# between cascode islands
    variable bus       0.32   ;# metal2 bus, encloses via1 by 0.085
    variable bus_gap   0.20
    variable via_pad   0.26   ;# metal1 pad across a via1
    variable strap     0.23   ;# metal1 strap over an mcon
    variable tap       0.41   ;# ring diffusion width
    variable clear     0.45   ;# ring inner edge to the drawing
    variable well_over 0.18   ;# n-well past n+ tap
}

proc trevet::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc trevet::on_grid {value} {
    variable grid
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc trevet::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "trevet: unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

proc trevet::fmt {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# ---------------------------------------------------------------------------
# Drawing helpers (Magic)

proc trevet::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# a centred rectangle
proc trevet::crect {layer cx cy width height} {
    rect $layer [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}] \
        [expr {$cx + $width / 2.0}] [expr {$cy + $height / 2.0}]
}

proc trevet::port_label {name layer x1 y1 x2 y2 index} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name center $layer
    port make $index
}

# poly contact on a horizontal poly bar, up to a metal1 pad
proc trevet::poly_contact {cx cy} {
    variable cut
    crect pc $cx $cy $cut $cut
    crect li $cx $cy $cut [expr {$cut + 0.16}]
}

# diffusion contact along a finger, with li past both ends
proc trevet::diff_contact {type cx y1 y2} {
    variable cut
    rect $type [expr {$cx - $cut / 2.0}] $y1 [expr {$cx + $cut / 2.0}] $y2
    rect li [expr {$cx - $cut / 2.0}] [expr {$y1 - 0.08}] [expr {$cx + $cut / 2.0}] [expr {$y2 + 0.08}]
}

# li to metal1 to metal2 stack centred at (cx, cy)
proc trevet::via_stack {cx cy} {
    variable cut
    variable via_pad
    crect mcon $cx $cy $cut $cut
    crect m1 $cx $cy $via_pad [expr {$via_pad + 0.06}]
    crect via1 $cx $cy $via_pad $via_pad
    crect m2 $cx $cy $via_pad [expr {$via_pad + 0.06}]
}

# ---------------------------------------------------------------------------
# Guard rings

# Draws a closed ring whose inner edge is the box (x1, y1, x2, y2): a p+
# substrate ring (type psub) or an n+ ring in n-well (type nwell), each with
# its contacts, li and metal1. Returns the outer edge of the drawing.
proc trevet::guard_ring_draw {type x1 y1 x2 y2 {width ""}} {
    variable tap
    variable cut
    variable well_over
    if {$width eq ""} {set width $tap}
    guard_ring_check $type $x1 $y1 $x2 $y2 $width
    switch $type {
        psub  {set diffusion psubdiff; set contact psc}
        nwell {set diffusion nsubdiff; set contact nsc}
    }

    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set inset [expr {($width - $cut) / 2.0}]

    # four sides of diffusion, li and metal1, then a contact row on each
    foreach {ax ay bx by} [list \
            $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2 \
            $ox1 $y1 $x1 $y2    $x2 $y1 $ox2 $y2] {
        rect $diffusion $ax $ay $bx $by
        rect li $ax $ay $bx $by
        rect m1 $ax $ay $bx $by
    }
    set cx1 [expr {$ox1 + $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy2 [expr {$oy2 - $inset}]
    foreach {ax ay bx by} [list \
            $cx1 $cy1 $cx2 [expr {$cy1 + $cut}] \
            $cx1 [expr {$cy2 - $cut}] $cx2 $cy2 \
            $cx1 $cy1 [expr {$cx1 + $cut}] $cy2 \
            [expr {$cx2 - $cut}] $cy1 $cx2 $cy2] {
        rect $contact $ax $ay $bx $by
        rect mcon $ax $ay $bx $by
    }

    if {$type eq "nwell"} {
        rect nwell [expr {$ox1 - $well_over}] [expr {$oy1 - $well_over}] \
            [expr {$ox2 + $well_over}] [expr {$oy2 + $well_over}]
        return [list [expr {$ox1 - $well_over}] [expr {$oy1 - $well_over}] \
            [expr {$ox2 + $well_over}] [expr {$oy2 + $well_over}]]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

proc trevet::guard_ring_check {type x1 y1 x2 y2 width} {
    variable tap
    if {$type ni {psub nwell}} {
        error "trevet: unknown guard ring type '$type' (known: psub, nwell)"
    }
    foreach value [list $x1 $y1 $x2 $y2 $width] {
        if {![string is double -strict $value]} {
            error "trevet: guard ring coordinate '$value' is not a number"
        }
    }
    if {$width < $tap} {
        error "trevet: guard ring width $width is under the minimum $tap"
    }
    if {$x2 - $x1 < 0.84 || $y2 - $y1 < 0.84} {
        error "trevet: guard ring box [fmt [expr {$x2 - $x1}]] x [fmt [expr {$y2 - $y1}]] is under 0.84 um"
    }
}

# ---------------------------------------------------------------------------
# Cascode current mirror
#
# A unit is two fingers of w/2 sharing one drain, so a unit of the main row is
# exactly a device of width w. The main row holds nin input units (A) and
# nin*ratio output units (B) with dummies at both ends; every main gate is G.
# Above each main unit sits its own cascode unit on a diffusion island, all
# cascode gates are CG, and the cascode drains go to IN (A) and OUT (B).

proc trevet::cascode_mirror_defaults {} {
    return {device nfet_01v8 w 5 l 10 nin 2 ratio 1 wc 5 lc 1 pattern cc dummies 1}
}

proc trevet::cascode_mirror_check {parameters} {
    variable sd
    variable island_gap
    set p [cascode_mirror_defaults]
    if {[llength $parameters] % 2} {
        error "trevet: cascode mirror parameters must be name and value pairs"
    }
    dict for {key value} $parameters {
        if {![dict exists $p $key]} {
            error "trevet: unknown cascode mirror parameter '$key'"
        }
        dict set p $key $value
    }

    set info [device [dict get $p device]]
    foreach key {w l wc lc} {
        set value [dict get $p $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "trevet: cascode mirror $key '$value' is not a positive number"
        }
    }
    foreach key {nin ratio dummies} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "trevet: cascode mirror $key '$value' is not a positive integer"
        }
    }

    # finger sizes against the device's minimum and the grid
    foreach {wkey lkey} {w l wc lc} {
        set finger [expr {[dict get $p $wkey] / 2.0}]
        set length [dict get $p $lkey]
        if {$finger < [dict get $info wmin] - 1e-9} {
            error "trevet: cascode mirror $wkey [dict get $p $wkey] gives fingers of [fmt $finger] um, under the [dict get $p device] minimum of [dict get $info wmin] um"
        }
        if {$length < [dict get $info lmin] - 1e-9} {
            error "trevet: cascode mirror $lkey $length is under the [dict get $p device] minimum of [dict get $info lmin] um"
        }
        if {![on_grid $finger] || ![on_grid $length]} {
            error "trevet: cascode mirror $wkey/2 and $lkey must lie on the 0.005 um grid"
        }
    }

    # each cascode island must fit over its main unit
    set l [dict get $p l]
    set lc [dict get $p lc]
    set island [expr {3 * $sd + 2 * $lc + $island_gap}]
    set pitch [expr {2 * ($sd + $l)}]
    if {$island > $pitch + 1e-9} {
        error "trevet: cascode mirror lc $lc does not fit over a main unit of l $l (lc at most [fmt [expr {$l - ($sd + $island_gap) / 2.0}]])"
    }

    set pattern [dict get $p pattern]
    set nin [dict get $p nin]
    set nout [expr {$nin * [dict get $p ratio]}]
    if {$pattern ni {cc id}} {
        error "trevet: cascode mirror pattern '$pattern' is neither cc (common centroid) nor id (interdigitated)"
    }
    if {$pattern eq "cc" && $nin % 2 && $nout % 2} {
        error "trevet: cascode mirror ratio does not fit a common-centroid row: $nin input and $nout output units are both odd"
    }
    set length [expr {($nin + $nout) * $pitch}]
    if {$length > 400} {
        error "trevet: cascode mirror row of [fmt $length] um does not fit the 400 um limit of a row"
    }
    return $p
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
    variable sd
    variable endcap
    variable cut
    variable cut_end
    variable bar
    variable bar_gap
    variable row_gap
    variable island_gap
    variable bus
    variable bus_gap
    variable strap
    variable via_pad
    variable clear
    variable tap

    set p [cascode_mirror_check $parameters]
    set info [device [dict get $p device]]
    set pattern [cascode_mirror_pattern $p]
    set gate [dict get $info gate]
    if {[dict get $info polarity] eq "n"} {
        set diffusion ndiff; set contact ndc; set ring psub; set rail VSS
    } else {
        set diffusion pdiff; set contact pdc; set ring nwell; set rail VDD
    }
    set wf [expr {[dict get $p w] / 2.0}]
    set wcf [expr {[dict get $p wc] / 2.0}]
    set l [dict get $p l]
    set lc [dict get $p lc]
    set dummies [dict get $p dummies]
    set units [llength $pattern]
    set pitch [expr {$sd + $l}]
    set fingers [expr {2 * $units + 2 * $dummies}]

    # vertical plan, from the bottom inner edge of the ring
    set y_pad   $clear
    set y_bar   [expr {$y_pad + $bar + 0.25}]
    set y_main  [expr {$y_bar + $bar + $bar_gap}]
    set y_main2 [expr {$y_main + $wf}]
    set y_casc  [expr {$y_main2 + $row_gap}]
    set y_casc2 [expr {$y_casc + $wcf}]
    set y_cbar  [expr {$y_casc2 + $bar_gap}]
    set y_cpad  [expr {$y_cbar + $bar + 0.25}]
    set y_in    [expr {$y_cbar + $bar + $bus_gap + 0.06}]
    set y_out   [expr {$y_in + $bus + $bus_gap}]
    set y_top   [expr {max($y_out + $bus, $y_cpad + $bar) + $clear}]

    # horizontal plan; the cascode dummy islands may reach past the main row
    set island [expr {3 * $sd + 2 * $lc}]
    set dummy_island [expr {2 * $sd + $lc}]
    set x0 0.0
    set row_end [expr {$x0 + $fingers * $pitch + $sd}]

    # main row diffusion and contacts in every region
    rect $diffusion $x0 $y_main $row_end $y_main2
    set centres {}
    for {set region 0} {$region <= $fingers} {incr region} {
        set cx [expr {$x0 + $region * $pitch + $sd / 2.0}]
        lappend centres $cx
        diff_contact $contact $cx [expr {$y_main + $cut_end}] [expr {$y_main2 - $cut_end}]
    }

    # main gates, the G bar and the dummy gates to the rail
    set first_active [expr {$dummies}]
    set last_active [expr {$dummies + 2 * $units - 1}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx1 [expr {$x0 + $finger * $pitch + $sd}]
        set gx2 [expr {$gx1 + $l}]
        if {$finger >= $first_active && $finger <= $last_active} {
            rect poly $gx1 $y_bar $gx2 [expr {$y_main2 + $endcap}]
        } else {
            set gcx [expr {($gx1 + $gx2) / 2.0}]
            rect poly $gx1 $y_pad $gx2 [expr {$y_main2 + $endcap}]
            crect poly $gcx [expr {$y_pad + $bar / 2.0}] [expr {max($l, $bar)}] $bar
            crect pc $gcx [expr {$y_pad + $bar / 2.0}] $cut $cut
            rect li [expr {$gcx - $cut / 2.0}] -0.2 [expr {$gcx + $cut / 2.0}] [expr {$y_pad + $bar / 2.0 + $cut / 2.0 + 0.08}]
        }
        rect $gate $gx1 $y_main $gx2 $y_main2
    }
    set bx1 [expr {$x0 + $first_active * $pitch + $sd}]
    set bx2 [expr {$x0 + $last_active * $pitch + $sd + $l}]
    rect poly $bx1 $y_bar $bx2 [expr {$y_bar + $bar}]

    # sources down to the ring on metal1, drains up to the cascodes on li
    set g_bus_y [expr {$y_bar + $bar / 2.0}]
    for {set region 0} {$region <= $fingers} {incr region} {
        set cx [lindex $centres $region]
        set inside [expr {$region > $dummies && $region < $fingers - $dummies}]
        set drain [expr {$inside && ($region - $dummies) % 2 == 1}]
        if {$drain} {
            rect li [expr {$cx - $cut / 2.0}] $y_main [expr {$cx + $cut / 2.0}] [expr {$y_main2 + 0.40}]
            poly_contact $cx $g_bus_y
            via_stack $cx $g_bus_y
        } else {
            rect mcon [expr {$cx - $cut / 2.0}] [expr {$y_main + $cut_end}] \
                [expr {$cx + $cut / 2.0}] [expr {$y_main2 - $cut_end}]
            rect m1 [expr {$cx - $strap / 2.0}] -0.2 \
                [expr {$cx + $strap / 2.0}] [expr {$y_main2 - $cut_end + 0.06}]
        }
    }

    # cascode islands over the drains, one per unit
    set strip_y1 [expr {$y_main2 + 0.20}]
    set strip_y2 [expr {$y_main2 + 0.40}]
    set cbar_x1 ""
    set index 0
    foreach unit $pattern {
        set cx [lindex $centres [expr {$dummies + 1 + 2 * $index}]]
        incr index
        set ix1 [expr {$cx - $island / 2.0}]
        rect $diffusion $ix1 $y_casc [expr {$ix1 + $island}] $y_casc2
        foreach k {0 1 2} {
            set rx [expr {$ix1 + $k * ($sd + $lc) + $sd / 2.0}]
            diff_contact $contact $rx [expr {$y_casc + $cut_end}] [expr {$y_casc2 - $cut_end}]
            if {$k == 1} {
                # cascode drain up to IN or OUT
                set bus_y [expr {$unit eq "A" ? $y_in + $bus / 2.0 : $y_out + $bus / 2.0}]
                rect mcon [expr {$rx - $cut / 2.0}] [expr {$y_casc + $cut_end}] \
                    [expr {$rx + $cut / 2.0}] [expr {$y_casc2 - $cut_end}]
                rect m1 [expr {$rx - $strap / 2.0}] [expr {$y_casc + $cut_end - 0.06}] \
                    [expr {$rx + $strap / 2.0}] [expr {$bus_y + 0.16}]
                crect m1 $rx $bus_y $via_pad [expr {$via_pad + 0.06}]
                crect via1 $rx $bus_y $via_pad $via_pad
            } else {
                rect li [expr {$rx - $cut / 2.0}] $strip_y1 [expr {$rx + $cut / 2.0}] $y_casc2
            }
        }
        rect li $ix1 $strip_y1 [expr {$ix1 + $island}] $strip_y2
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
    set left_island [expr {[lindex $centres [expr {$dummies + 1}]] - $island / 2.0 - $island_gap - $dummy_island}]
    set right_island [expr {[lindex $centres [expr {$dummies + 2 * $units - 1}]] + $island / 2.0 + $island_gap}]
    foreach ix1 [list $left_island $right_island] {
        rect $diffusion $ix1 $y_casc [expr {$ix1 + $dummy_island}] $y_casc2
        foreach k {0 1} {
            set rx [expr {$ix1 + $k * ($sd + $lc) + $sd / 2.0}]
            diff_contact $contact $rx [expr {$y_casc + $cut_end}] [expr {$y_casc2 - $cut_end}]
            rect mcon [expr {$rx - $cut / 2.0}] [expr {$y_casc + $cut_end}] \
                [expr {$rx + $cut / 2.0}] [expr {$y_casc2 - $cut_end}]
            rect m1 [expr {$rx - $strap / 2.0}] [expr {$y_casc + $cut_end - 0.06}] \
                [expr {$rx + $strap / 2.0}] [expr {$y_top + 0.2}]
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
    set xb1 [expr {min($x0, $left_island)}]
    set xb2 [expr {max($row_end, $right_island + $dummy_island)}]
    rect m2 $xb1 [expr {$g_bus_y - $bus / 2.0}] $xb2 [expr {$g_bus_y + $bus / 2.0}]
    set cg_bus_y [expr {$y_cbar + $bar / 2.0}]
    rect m2 $xb1 [expr {$cg_bus_y - $bus / 2.0}] $xb2 [expr {$cg_bus_y + $bus / 2.0}]
    rect m2 $xb1 $y_in $xb2 [expr {$y_in + $bus}]
    rect m2 $xb1 $y_out $xb2 [expr {$y_out + $bus}]

    # ring around everything
    set rx1 [expr {$xb1 - $clear}]
    set rx2 [expr {$xb2 + $clear}]
    set outer [guard_ring_draw $ring $rx1 0 $rx2 $y_top]

    # ports, labelled on metal
    port_label IN m2 $xb1 $y_in $xb2 [expr {$y_in + $bus}] 1
    port_label OUT m2 $xb1 $y_out $xb2 [expr {$y_out + $bus}] 2
    port_label G m2 $xb1 [expr {$g_bus_y - $bus / 2.0}] $xb2 [expr {$g_bus_y + $bus / 2.0}] 3
    port_label CG m2 $xb1 [expr {$cg_bus_y - $bus / 2.0}] $xb2 [expr {$cg_bus_y + $bus / 2.0}] 4
    port_label $rail m1 $rx1 -$tap $rx2 0 5
    return $outer
}
