# Argument checks shared by every generator. Each raises an error that starts
# with "trevet:" and names the value it refuses.

# grid steps of a length, rounded half up; the small offset keeps values that
# lie exactly on half a step from rounding one way here and the other there
proc trevet::steps {value} {
    variable grid
    return [expr {entier(floor($value / $grid + 0.5 + 1e-6))}]
}

proc trevet::snap {value} {
    variable grid
    return [format %.3f [expr {[steps $value] * $grid}]]
}

proc trevet::on_grid {value} {
    variable grid
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc trevet::fmt {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc trevet::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "trevet: unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# a parameter list against a primitive's defaults; returns the merged dict
proc trevet::parameters {primitive defaults parameters} {
    if {[catch {llength $parameters} count]} {
        error "trevet: $primitive parameters are not a Tcl list"
    }
    if {$count % 2} {
        error "trevet: $primitive parameters must be name and value pairs"
    }
    set result $defaults
    set seen {}
    foreach {key value} $parameters {
        if {![dict exists $defaults $key]} {
            error "trevet: unknown $primitive parameter '$key' (known: [join [dict keys $defaults] {, }])"
        }
        if {$key in $seen} {
            error "trevet: $primitive parameter '$key' is given twice"
        }
        lappend seen $key
        dict set result $key $value
    }
    return $result
}

# A plain decimal number. Tcl's own test lets through Inf, NaN, hex and
# octal, and reads 010 as 8 in expr, so the value is matched and rescanned.
proc trevet::number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $value]} {
        error "trevet: $what '$value' is not a number"
    }
    scan $value %f number
    if {abs($number) > 1e6} {
        error "trevet: $what $value is out of range"
    }
    return $number
}

# a length in um, within its bounds and on the grid; owner names whose
# minimum it is, such as a device
proc trevet::length {what value minimum maximum {owner ""}} {
    variable grid
    set number [number $what $value]
    set whose [expr {$owner eq "" ? "" : "$owner "}]
    if {$number < $minimum - 1e-9} {
        error "trevet: $what $value is under the ${whose}minimum of [fmt $minimum] um"
    }
    if {$number > $maximum + 1e-9} {
        error "trevet: $what $value is over the maximum of [fmt $maximum] um"
    }
    if {![on_grid $number]} {
        error "trevet: $what $value is off the [fmt $grid] um grid"
    }
    return [expr {[steps $number] * $grid}]
}

# A unit width made of two fingers of w/2, as every generator draws it: each
# finger at least the device's minimum and on the grid. Returns w on the grid.
proc trevet::unit_width {what value device} {
    variable grid
    set info [device $device]
    set finger [expr {[number $what $value] / 2.0}]
    if {$finger < [dict get $info wmin] - 1e-9} {
        error "trevet: $what $value gives fingers of [fmt $finger] um, under the $device minimum of [dict get $info wmin] um"
    }
    if {![on_grid $finger]} {
        error "trevet: $what $value gives fingers of [fmt $finger] um, off the [fmt $grid] um grid"
    }
    return [expr {2 * [steps $finger] * $grid}]
}

# The limits on a whole drawing, from its plan: the width of the row with
# dummies and ring, and the farthest diffusion from a tap contact
proc trevet::drawing_limits {what plan} {
    variable row_max
    variable tap_reach
    if {[dict get $plan width] > $row_max + 1e-9} {
        error "trevet: $what is [fmt [dict get $plan width]] um wide with its dummies and ring, over the [fmt $row_max] um limit of a row"
    }
    if {[dict get $plan reach] > $tap_reach + 1e-9} {
        error "trevet: $what has diffusion [fmt [dict get $plan reach]] um from the nearest tap contact, over the [fmt $tap_reach] um latch-up limit"
    }
}

# a whole number within its bounds
proc trevet::count {what value minimum maximum} {
    if {![regexp {^\+?[0-9]+$} $value]} {
        error "trevet: $what '$value' is not a whole number"
    }
    scan [string trimleft $value +] %d number
    if {$number < $minimum || $number > $maximum} {
        error "trevet: $what $value is outside $minimum to $maximum"
    }
    return $number
}

# one of a fixed set of words
proc trevet::choice {what value choices} {
    if {$value ni $choices} {
        error "trevet: $what '$value' is not one of [join $choices {, }]"
    }
    return $value
}

# a cell name that Magic, GDS and SPICE all take whole
proc trevet::cell_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,63}$} $name]} {
        error "trevet: cell name '$name' must be a letter and then up to 63 letters, digits or underscores"
    }
    return $name
}

# namespace which takes the name literally, where info commands would read
# "pa*" as a pattern and find the pair
proc trevet::generator {name generator} {
    foreach part {check draw netlist} {
        if {[namespace which -command ::trevet::${generator}_$part] eq ""} {
            error "trevet: cell $name has no generator '$generator'"
        }
    }
    return $generator
}
