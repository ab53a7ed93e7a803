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

proc fit::derivative {coefficients x} {
    set value 0.0
    set power [expr {[llength $coefficients] - 1}]
    foreach c [lreverse [lrange $coefficients 1 end]] {
        set value [expr {$value * $x + $power * $c}]
        incr power -1
    }
    return $value
}

# TRACKING LAG

# Holds {level slope held} of a ramp deck, differential, two at each level with slopes of
# opposite sign. The mean of a pair gives the static transfer and its gain g; the held
# value of a ramp is g (level - tau slope), so tau = -(held+ - held-) / (g (slope+ - slope-)).
# A differential level x pairs the pad voltages common + x/2 and common - x/2, so only the
# sum of their lags is measured, and each side is given the mean of x and -x.
# Returns {millivolts picoseconds} by pad voltage, ascending.
proc fit::lagTable {holds common} {
    set pairs [dict create]
    foreach hold $holds {
        if {[llength $hold] != 3} {
            error "ramp hold '$hold' is not a level, a slope and a held value"
        }
        lassign $hold level slope held
        set key [expr {int(round(1000 * $level))}]
        if {$slope > 0} {
            set side rising
        } elseif {$slope < 0} {
            set side falling
        } else {
            error [format "ramp hold at %.3f V has no slope" $level]
        }
        if {[dict exists $pairs $key $side]} {
            error [format "two %s ramps at %.3f V" $side $level]
        }
        dict set pairs $key $side [list $level $slope $held]
    }

    set levels {}
    set means {}
    foreach key [lsort -integer [dict keys $pairs]] {
        foreach side {rising falling} {
            if {![dict exists $pairs $key $side]} {
                error [format "no %s ramp at %.3f V" $side [expr {$key / 1000.0}]]
            }
        }
        set up [dict get $pairs $key rising]
        set down [dict get $pairs $key falling]
        lappend levels [expr {([lindex $up 0] + [lindex $down 0]) / 2}]
        lappend means [expr {([lindex $up 2] + [lindex $down 2]) / 2}]
    }
    if {[llength $levels] < 6} {
        error "ramps at [llength $levels] levels, need 6 or more"
    }
    set transfer [polynomial $levels $means 5]

    set lags [dict create]
    foreach key [lsort -integer [dict keys $pairs]] level $levels {
        lassign [dict get $pairs $key rising] -> slopeUp heldUp
        lassign [dict get $pairs $key falling] -> slopeDown heldDown
        set gain [derivative $transfer $level]
        if {abs($gain) < 1e-3} {
            error [format "static gain %.3g at %.3f V is too small to read a lag" $gain $level]
        }
        set lag [expr {-($heldUp - $heldDown) / ($gain * ($slopeUp - $slopeDown))}]
        if {abs($lag) > 10e-9} {
            error [format "lag %.4g ns at %.3f V is no tracking lag" [expr {$lag * 1e9}] $level]
        }
        dict set lags $key $lag
    }

    set table {}
    foreach key [lsort -integer [dict keys $lags]] {
        if {![dict exists $lags [expr {-$key}]]} {
            error [format "no ramps at %.3f V to mirror %.3f V" [expr {-$key / 1000.0}] [expr {$key / 1000.0}]]
        }
        set lag [expr {([dict get $lags $key] + [dict get $lags [expr {-$key}]]) / 2}]
        set millivolts [expr {int(round(1000 * $common + $key / 2.0))}]
        lappend table [list $millivolts [expr {1e12 * $lag}]]
    }
    return $table
}

# Least-squares k in y = k x, through the origin
proc fit::proportion {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissas against [llength $ys] values"
    }
    set xy 0.0
    set xx 0.0
    foreach x $xs y $ys {
        set xy [expr {$xy + $x * $y}]
        set xx [expr {$xx + $x * $x}]
    }
    if {$xx == 0} {
        error "all abscissas are zero"
    }
    return [expr {$xy / $xx}]
}

# Lag tables {millivolts picoseconds} read at two slopes of a side, in V/ns, taken as
# tau(v) + k s^2. Returns the table at zero slope, from the mean of the two, and k in
# ps ns^2/V^2, the mean over the levels.
proc fit::zeroSlope {steep steepSlope gentle gentleSlope} {
    if {[llength $steep] != [llength $gentle] || [llength $steep] == 0} {
        error "lag tables of [llength $steep] and [llength $gentle] levels"
    }
    set span [expr {$steepSlope ** 2 - $gentleSlope ** 2}]
    if {abs($span) < 0.1 * $steepSlope ** 2} {
        error [format "slopes of %.4g and %.4g V/ns are too alike to part" $steepSlope $gentleSlope]
    }
    set growth 0.0
    foreach a $steep b $gentle {
        if {[lindex $a 0] != [lindex $b 0]} {
            error "lag tables differ in their levels at [lindex $a 0] and [lindex $b 0] mV"
        }
        set growth [expr {$growth + ([lindex $a 1] - [lindex $b 1]) / $span}]
    }
    set growth [expr {$growth / [llength $steep]}]
    set square [expr {($steepSlope ** 2 + $gentleSlope ** 2) / 2}]
    set table [lmap a $steep b $gentle {
        list [lindex $a 0] [expr {([lindex $a 1] + [lindex $b 1]) / 2 - $growth * $square}]
    }]
    return [dict create table $table growth $growth]
}
