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
    choice "guard ring type" $type {psub nwell}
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

# Draws a closed ring whose inner edge is the box (x1, y1, x2, y2): a p+
# substrate ring (type psub) or an n+ ring in n-well (type nwell), each with
# its contacts, li and metal1. Returns the outer edge of the drawing.
proc trevet::guard_ring_draw {type x1 y1 x2 y2 {width ""}} {
    variable tap
    variable cut
    variable well_over
    if {$width eq ""} {set width $tap}
    lassign [guard_ring_check $type $x1 $y1 $x2 $y2 $width] type x1 y1 x2 y2 width
    lassign [tap_layers $type] diffusion contact

    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set inset [tap_inset $width]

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
