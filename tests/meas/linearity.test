source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Inputs -1..1 V in 0.2 V steps: mean x^2 is 0.4, so a bow c x^2 lifts the
# fitted offset by 0.4 c and leaves residuals of 0.6 c at the ends.
proc bowed {gain offset bowLsb} {
    set c [expr {$bowLsb / 1024.0 / 0.6}]
    set inputs {}
    set outputs {}
    for {set i -5} {$i <= 5} {incr i} {
        set x [expr {0.2 * $i}]
        lappend inputs $x
        lappend outputs [expr {$gain * $x + $offset + $c * $x * $x}]
    }
    return [list $inputs $outputs $c]
}

test linearity-1 {line plus bow gives gain, offset and INL} -body {
    lassign [bowed 0.714 0.002 1.5] inputs outputs c
    set fit [linearity::fit $inputs $outputs]
    list [within [dict get $fit gain] 0.714 1e-9] \
        [within [dict get $fit offset] [expr {0.002 + 0.4 * $c}] 1e-9] \
        [within [dict get $fit inl] 1.5 1e-6]
} -result {1 1 1}

test linearity-2 {falling line keeps its signs} -body {
    lassign [bowed -0.714 -0.003 0.0] inputs outputs
    set fit [linearity::fit $inputs $outputs]
    list [within [dict get $fit gain] -0.714 1e-9] [within [dict get $fit offset] -0.003 1e-9] \
        [within [dict get $fit inl] 0.0 1e-6]
} -result {1 1 1}

test linearity-3 {one point off the line by 3 LSB} -body {
    set inputs {-0.4 -0.2 0.0 0.2 0.4}
    set outputs [lmap x $inputs {expr {0.5 * $x}}]
    lset outputs 4 [expr {[lindex $outputs 4] + 3.0 / 1024}]
    # residual of the lifted point after the fit: 3 LSB times (1 - 1/5 - 0.4^2/0.4)
    within [dict get [linearity::fit $inputs $outputs] inl] [expr {3.0 * 0.4}] 1e-6
} -result 1

test linearity-4 {all inputs equal} -body {
    linearity::fit {0.1 0.1 0.1} {0.2 0.3 0.4}
} -returnCodes error -result {all 3 inputs are equal; no line through them}

test linearity-5 {lengths differ} -body {
    linearity::fit {0.1 0.2 0.3} {0.2 0.3}
} -returnCodes error -result {3 inputs against 2 outputs}

cleanupTests
