package require Tcl 8.6

namespace eval linearity {
    variable lsb [expr {1.0 / 1024}] ;# volts at the output
}

proc linearity::fit {inputs outputs} {
    variable lsb
    set count [llength $inputs]
    if {$count != [llength $outputs]} {
        error "$count inputs against [llength $outputs] outputs"
    }
    if {$count < 2} {
        error "need at least 2 points for a line, got $count"
    }

    set sumX 0.0
    set sumY 0.0
    foreach x $inputs y $outputs {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach x $inputs y $outputs {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {[tcl::mathfunc::max {*}$inputs] == [tcl::mathfunc::min {*}$inputs]} {
        error "all $count inputs are equal; no line through them"
    }
    set gain [expr {$sxy / $sxx}]
    set offset [expr {$meanY - $gain * $meanX}]

    set worst 0.0
    foreach x $inputs y $outputs {
        set worst [expr {max($worst, abs($y - $gain * $x - $offset))}]
    }
    return [dict create gain $gain offset $offset inl [expr {$worst / $lsb}]]
}
