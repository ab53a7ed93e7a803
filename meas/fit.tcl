package require Tcl 8.6

namespace eval fit {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# PRINTED FIGURES

# Lines "name = v1 v2 ..." of a simulation log for the names asked for, each name with
# the list of its lines. Such a line that does not hold numbers is garbled, not skipped.
proc fit::figures {text names} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name values]
                || $name ni $names} {
            continue
        }
        set fields [regexp -all -inline {\S+} $values]
        if {[llength $fields] == 0} {
            error "line '$line' has no value"
        }
        foreach field $fields {
            if {![regexp "^${number}\$" $field]} {
                error "line '$line' holds '$field', not a number"
            }
        }
        dict lappend found $name [lmap field $fields {expr {double($field)}}]
    }
    return $found
}

proc fit::one {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set lines [dict get $figures $name]
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 1} {
        error "figure $name is printed [llength $lines] times, or with more than one value"
    }
    return [lindex $lines 0 0]
}

proc fit::all {figures name width} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    foreach line [dict get $figures $name] {
        if {[llength $line] != $width} {
            error "figure $name has a line of [llength $line] values, need $width"
        }
    }
    return [dict get $figures $name]
}

# LEAST SQUARES

# Coefficients c0..cdegree of the polynomial nearest to the points
proc fit::polynomial {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "[llength $xs] abscissas against [llength $ys] values"
    }
    if {$count < $degree + 1} {
        error "$count points cannot fix a polynomial of degree $degree"
    }
    set size [expr {$degree + 1}]

    # Normal equations, columns scaled by the largest |x| to stay well conditioned
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs($x))}]
    }
    if {$scale == 0} {
        error "all abscissas are zero"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j <= $size} {incr j} {
            lappend row 0.0
        }
        lappend matrix $row
    }
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set powers {}
        for {set i 0} {$i < $size} {incr i} {
            lappend powers [expr {$u ** $i}]
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + [lindex $powers $i] * $y}]
        }
    }
    set solution [solve $matrix]
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {[lindex $solution $i] / $scale ** $i}]
    }
    return $coefficients
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc fit::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "points too few or too alike for the fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc fit::evaluate {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

# ON-RESISTANCE TABLE

# Points {level ohm}, both sides mixed, averaged at each level to the millivolt,
# and returned as {millivolts ohm} in ascending order
proc fit::ronTable {points} {
    set sums [dict create]
    foreach point $points {
        if {[llength $point] != 2} {
            error "on-resistance point '$point' is not a level and a resistance"
        }
        lassign $point level ohm
        if {$ohm <= 0 || $ohm > 1e5} {
            error [format "on-resistance %.4g ohm at %.3f V is not a closed switch" $ohm $level]
        }
        set millivolts [expr {int(round(1000 * $level))}]
        dict incr count $millivolts
        if {[dict exists $sums $millivolts]} {
            dict set sums $millivolts [expr {[dict get $sums $millivolts] + $ohm}]
        } else {
            dict set sums $millivolts $ohm
        }
    }
    if {[dict size $sums] < 2} {
        error "on-resistance at [dict size $sums] levels, need 2 or more"
    }
    set table {}
    foreach millivolts [lsort -integer [dict keys $sums]] {
        lappend table [list $millivolts \
            [expr {double([dict get $sums $millivolts]) / [dict get $count $millivolts]}]]
    }
    return $table
}

# STEP RESPONSE OF ONE HOLD

# The hold starts from the shorted output at edge and has settled by edge + span.
# Slew rate: 40% of the final value over the time from its 10% to its 50% crossing,
# which steps over the kick of the flip. Delay: the slewing line taken back to zero.
# Settling time constant: the time from the last 10 mV to the last 0.1 mV of error,
# over ln 100, so that ringing does not count.
proc fit::step {data edge span read} {
    set final [wave::at $data outd [expr {$edge + $span}]]
    set size [expr {abs($final)}]
    if {$size < 0.2} {
        error [format "hold at %.1f ns settles to %.4g V, too small a step to fit" \
            [expr {$edge * 1e9}] $final]
    }

    set grid 0.05e-9
    set ten {}
    set half {}
    set high {}
    set low {}
    set count [expr {int(round($span / $grid))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$edge + $i * $grid}]
        set value [wave::at $data outd $t]
        set moved [expr {$value * $final / $size}]
        if {$ten eq "" && $moved >= 0.1 * $size} {
            set ten $t
        }
        if {$half eq "" && $moved >= 0.5 * $size} {
            set half $t
        }
        set error [expr {abs($value - $final)}]
        if {$error >= 10e-3} {
            set high $t
        }
        if {$error >= 0.1e-3} {
            set low $t
        }
    }
    if {$ten eq "" || $half eq "" || $half <= $ten} {
        error [format "hold at %.1f ns never passes half its final value" [expr {$edge * 1e9}]]
    }
    if {$high eq "" || $low eq "" || $low <= $high} {
        error [format "hold at %.1f ns has no settling tail between 10 mV and 0.1 mV" \
            [expr {$edge * 1e9}]]
    }
    if {$low > $edge + $span - 5e-9} {
        error [format "hold at %.1f ns has not settled within %.0f ns" \
            [expr {$edge * 1e9}] [expr {$span * 1e9}]]
    }
    set slew [expr {0.4 * $size / ($half - $ten)}]
    set delay [expr {$ten - $edge - 0.1 * $size / $slew}]
    set held [wave::at $data outd [expr {$edge + $read}]]
    return [dict create final $final held $held slew $slew delay [expr {max($delay, 0.0)}] \
        tau [expr {($low - $high) / log(100)}]]
}
