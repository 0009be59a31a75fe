# Drawing helpers shared by every generator (Magic only)

# Each edge is snapped half up with trevet::steps, so two edges that lie half
# a grid step off move together and a centred cut keeps its size. Rounding
# them apart would turn a 0.17 um cut into 0.165 um, for which Magic writes no
# contact and reports nothing.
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

# a column of mcon over a diffusion contact, with its metal1 strap
proc trevet::strap {cx y1 y2 {m1_y1 ""} {m1_y2 ""}} {
    variable cut
    variable strap
    if {$m1_y1 eq ""} {set m1_y1 [expr {$y1 - 0.06}]}
    if {$m1_y2 eq ""} {set m1_y2 [expr {$y2 + 0.06}]}
    rect mcon [expr {$cx - $cut / 2.0}] $y1 [expr {$cx + $cut / 2.0}] $y2
    rect m1 [expr {$cx - $strap / 2.0}] $m1_y1 [expr {$cx + $strap / 2.0}] $m1_y2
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

# metal1 pad and via1 onto a metal2 bus centred at (cx, cy)
proc trevet::bus_via {cx cy} {
    variable via_pad
    crect m1 $cx $cy $via_pad [expr {$via_pad + 0.06}]
    crect via1 $cx $cy $via_pad $via_pad
}
