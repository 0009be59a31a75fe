# Guard rings and tap strips

# diffusion and contact of a tap of each type
proc trevet::tap_layers {type} {
    switch $type {
        psub    {return {psubdiff psc}}
        nwell   {return {nsubdiff nsc}}
        default {error "trevet: unknown tap type '$type' (known: psub, nwell)"}
    }
}

# Offset of a tap's contact row from its edge, on the grid and rounded down,
# so an odd tap width keeps whole cuts. The latch-up reach reads it too.
proc trevet::tap_inset {width} {
    variable cut
    variable grid
    return [expr {[steps [expr {($width - $cut) / 2.0 - $grid / 2.0}]] * $grid}]
}

proc trevet::guard_ring_check {type x1 y1 x2 y2 width} {
    variable tap
    variable tap_max
    choice "guard ring type" $type {psub nwell double}
    foreach name {x1 y1 x2 y2} {
        set $name [number "guard ring $name" [set $name]]
        if {![on_grid [set $name]]} {
            error "trevet: guard ring $name [set $name] is off the [fmt $::trevet::grid] um grid"
        }
    }
    set width [length "guard ring width" $width $tap $tap_max]
    if {$x2 - $x1 < 0.84 || $y2 - $y1 < 0.84} {
        error "trevet: guard ring box [fmt [expr {$x2 - $x1}]] x [fmt [expr {$y2 - $y1}]] is under 0.84 um"
    }
    return [list $type $x1 $y1 $x2 $y2 $width]
}

# four sides of tap diffusion with li and metal1 over them, and a row of
# contacts along each side; (x1, y1, x2, y2) is the inner edge
proc trevet::ring_band {type x1 y1 x2 y2 width} {
    variable cut
    lassign [tap_layers $type] diffusion contact
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach {ax ay bx by} [list \
            $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2 \
            $ox1 $y1 $x1 $y2    $x2 $y1 $ox2 $y2] {
        rect $diffusion $ax $ay $bx $by
        rect li $ax $ay $bx $by
        rect m1 $ax $ay $bx $by
    }
    set inset [tap_inset $width]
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
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Gap from the p+ ring of a double ring to its n+ ring, and the n-well's
# overlap inside the n+ ring, which widens so the well ring keeps nwell.1's
# 0.84 um at the narrowest tap
proc trevet::double_ring_gap {width} {
    variable well_over
    variable psd_well
    set inner [expr {max($well_over, 0.84 - $width - $well_over)}]
    return [list [expr {$psd_well + $inner}] $inner]
}

# Draws a closed ring whose inner edge is the box (x1, y1, x2, y2), with its
# contacts, li and metal1:
#   psub    p+ substrate ring, for nfets
#   nwell   n+ ring in an n-well that also covers the box, for pfets
#   double  p+ ring inside an n-well ring of the same width, for the most
#           sensitive nfets
# Returns the outer edge of the drawing.
proc trevet::guard_ring_draw {type x1 y1 x2 y2 {width ""}} {
    variable tap
    variable well_over
    if {$width eq ""} {set width $tap}
    lassign [guard_ring_check $type $x1 $y1 $x2 $y2 $width] type x1 y1 x2 y2 width

    switch $type {
        psub {
            return [ring_band psub $x1 $y1 $x2 $y2 $width]
        }
        nwell {
            lassign [ring_band nwell $x1 $y1 $x2 $y2 $width] ox1 oy1 ox2 oy2
            set outer [list [expr {$ox1 - $well_over}] [expr {$oy1 - $well_over}] \
                [expr {$ox2 + $well_over}] [expr {$oy2 + $well_over}]]
            rect nwell {*}$outer
            return $outer
        }
        double {
            lassign [ring_band psub $x1 $y1 $x2 $y2 $width] px1 py1 px2 py2
            lassign [double_ring_gap $width] gap inner
            lassign [ring_band nwell [expr {$px1 - $gap}] [expr {$py1 - $gap}] \
                [expr {$px2 + $gap}] [expr {$py2 + $gap}] $width] ox1 oy1 ox2 oy2
            set wx1 [expr {$ox1 - $well_over}]
            set wy1 [expr {$oy1 - $well_over}]
            set wx2 [expr {$ox2 + $well_over}]
            set wy2 [expr {$oy2 + $well_over}]
            set ix1 [expr {$px1 - $gap + $inner}]
            set iy1 [expr {$py1 - $gap + $inner}]
            set ix2 [expr {$px2 + $gap - $inner}]
            set iy2 [expr {$py2 + $gap - $inner}]
            foreach {ax ay bx by} [list \
                    $wx1 $wy1 $wx2 $iy1  $wx1 $iy2 $wx2 $wy2 \
                    $wx1 $iy1 $ix1 $iy2  $ix2 $iy1 $wx2 $iy2] {
                rect nwell $ax $ay $bx $by
            }
            return [list $wx1 $wy1 $wx2 $wy2]
        }
    }
}

# Port labels on the metal1 of the bottom side of a ring whose inner bottom
# edge is y1, from x1 to x2: VSS on a p+ ring, VDD on an n+ ring, both on a
# double ring. Numbered on from index; returns the last number used.
proc trevet::guard_ring_labels {type x1 y1 x2 width index} {
    set bottom [expr {$y1 - $width}]
    if {$type eq "nwell"} {
        port_label VDD m1 $x1 $bottom $x2 $y1 [incr index]
        return $index
    }
    port_label VSS m1 $x1 $bottom $x2 $y1 [incr index]
    if {$type eq "double"} {
        set bottom [expr {$bottom - [lindex [double_ring_gap $width] 0] - $width}]
        port_label VDD m1 $x1 $bottom $x2 [expr {$bottom + $width}] [incr index]
    }
    return $index
}

# Width of the drawing that a ring adds outside its inner edge on each side
proc trevet::guard_ring_outside {type width} {
    variable well_over
    switch $type {
        psub   {return $width}
        nwell  {return [expr {$width + $well_over}]}
        double {
            lassign [double_ring_gap $width] gap inner
            return [expr {2 * $width + $gap + $well_over}]
        }
    }
}

# A tap strip across a row, joined at both ends to the ring's sides, so that
# the diffusion of a tall row stays within reach of a tap contact. Contacted
# and covered with li along its whole length; it carries no metal1.
proc trevet::tap_strip {type x1 y1 x2} {
    variable tap
    variable cut
    lassign [tap_layers $type] diffusion contact
    set y2 [expr {$y1 + $tap}]
    set inset [tap_inset $tap]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y1 + $inset + $cut}]
}

# Ring cells: a guard ring around a box of w x h that holds nothing but one
# minimum probe device in its lower left corner, whose body the ring ties. The
# probe gives LVS a device through which to see that the ring reaches the body
# and its port.

proc trevet::ring_defaults {} {
    return {type psub w 5 h 5 ring 0.41}
}

proc trevet::ring_check {parameters} {
    set p [parameters "ring" [ring_defaults] $parameters]
    foreach key {w h} {
        dict set p $key [length "ring $key" [dict get $p $key] 2.0 $::trevet::row_max]
    }
    lassign [guard_ring_check [dict get $p type] 0 0 [dict get $p w] [dict get $p h] \
        [dict get $p ring]] type x1 y1 x2 y2 width
    dict set p ring $width
    return $p
}

# the probe's device and the rail on its body
proc trevet::ring_probe {type} {
    if {$type eq "nwell"} {return {pfet_01v8 VDD}}
    return {nfet_01v8 VSS}
}

proc trevet::ring_ports {type} {
    return [dict get {psub {D G S VSS} nwell {D G S VDD} double {D G S VSS VDD}} $type]
}

proc trevet::ring_netlist {name parameters} {
    cell_name $name
    set p [ring_check $parameters]
    set type [dict get $p type]
    lassign [ring_probe $type] device body
    return [join [list "* trevet $type guard ring with its probe device, written by trevet::ring_netlist" \
        ".subckt $name [ring_ports $type]" \
        "XP D G S $body sky130_fd_pr__$device L=0.15 W=0.42" \
        ".ends $name" ""] \n]
}

proc trevet::ring_draw {parameters} {
    variable sd
    variable cut
    variable cut_end
    variable endcap
    variable bar
    variable bar_gap
    variable clear
    set p [ring_check $parameters]
    set type [dict get $p type]
    set width [dict get $p ring]
    set outer [guard_ring_draw $type 0 0 [dict get $p w] [dict get $p h] $width]

    # probe device: source, gate, drain along x, its gate contact above
    lassign [ring_probe $type] device body
    set info [device $device]
    set diffusion [expr {[dict get $info polarity] eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {[dict get $info polarity] eq "n" ? "ndc" : "pdc"}]
    set x0 $clear
    set y0 $clear
    set y1 [expr {$y0 + 0.42}]
    rect $diffusion $x0 $y0 [expr {$x0 + 2 * $sd + 0.15}] $y1
    set gx1 [expr {$x0 + $sd}]
    set gx2 [expr {$gx1 + 0.15}]
    set gcx [expr {($gx1 + $gx2) / 2.0}]
    set pad_y [expr {$y1 + $bar_gap + $bar / 2.0}]
    rect poly $gx1 [expr {$y0 - $endcap}] $gx2 $pad_y
    crect poly $gcx $pad_y $bar $bar
    rect [dict get $info gate] $gx1 $y0 $gx2 $y1
    poly_contact $gcx $pad_y
    port_label G li [expr {$gcx - $cut / 2.0}] [expr {$pad_y - $cut / 2.0}] \
        [expr {$gcx + $cut / 2.0}] [expr {$pad_y + $cut / 2.0}] 1
    set index 1
    foreach {port cx} [list S [expr {$x0 + $sd / 2.0}] D [expr {$gx2 + $sd / 2.0}]] {
        diff_contact $contact $cx [expr {$y0 + $cut_end}] [expr {$y1 - $cut_end}]
        port_label $port li [expr {$cx - $cut / 2.0}] [expr {$y0 + $cut_end}] \
            [expr {$cx + $cut / 2.0}] [expr {$y1 - $cut_end}] [incr index]
    }

    guard_ring_labels $type 0 0 [dict get $p w] $width $index
    return $outer
}
