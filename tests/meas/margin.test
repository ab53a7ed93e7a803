source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc analyse {loop stable} {
    margin::analyse {*}$loop $stable
}

# Dips below 0 dB at log f 7.357 (phase -97.14), rises through it at 8.12
# (-129.6) and falls again at 8.4615 (-156.92)
set dips {0 3 7 0.5 7.5 -0.2 8 -0.2 8.3 0.3 9 -1 10 -2}
set lateWorst [signals::loop $dips {0 0 7 -90 7.5 -100 8 -120 8.5 -160 9 -200 10 -260}]
set earlyWorst [signals::loop $dips {0 0 7 -150 7.5 -160 8 -120 8.5 -100 9 -110 10 -200}]

# TWO-POLE LOOP

# Poles at 10 Hz and 100 MHz, gain set for |T| = 1 at 100 MHz: 45 deg
test margin-1 {two-pole loop} -body {
    set pi [expr {acos(-1)}]
    set gain [expr {sqrt(2) * sqrt(1 + 1e14)}]
    set loop {{} {} {}}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {1.3 * 10 ** ($i / 20.0)}]
        set a [expr {$f / 10.0}]
        set b [expr {$f / 1e8}]
        # gain / ((1 + ja)(1 + jb))
        set re [expr {1 - $a * $b}]
        set im [expr {$a + $b}]
        set scale [expr {$gain / ($re * $re + $im * $im)}]
        lset loop 0 end+1 $f
        lset loop 1 end+1 [expr {$scale * $re}]
        lset loop 2 end+1 [expr {-$scale * $im}]
    }
    set result [analyse $loop 1]
    set crossings [dict get $result crossings]
    list [llength $crossings] [within [dict get $result figure] 45.0 0.1] \
        [within [lindex $crossings 0 0] 1e8 1e5]
} -result {1 1 1}

# SEVERAL CROSSINGS

test margin-2 {every crossing found, in both directions} -body {
    set crossings [dict get [analyse $lateWorst 1] crossings]
    lmap crossing $crossings {
        lassign $crossing f pm
        format "%.4f %.3f" [expr {log10($f)}] $pm
    }
} -result {{7.3571 82.857} {8.1200 50.400} {8.4615 23.077}}

test margin-3 {worst margin at a later crossing} -body {
    set result [analyse $lateWorst 1]
    format "%.3f %.3f" [dict get $result figure] [dict get $result worst]
} -result {23.077 23.077}

test margin-4 {worst margin at the first crossing} -body {
    set result [analyse $earlyWorst 1]
    set margins [lmap crossing [dict get $result crossings] {format %.3f [lindex $crossing 1]}]
    list [format %.3f [dict get $result figure]] $margins
} -result {22.857 {22.857 64.800 78.462}}

# Phase runs past -180 (atan2 gives +160 there): the margin is -20, not 340
test margin-5 {phase unwrapped from the lowest frequency} -body {
    set loop [signals::loop {0 2 8 0.5 9 -0.5 10 -1.5} {0 0 7 -90 8 -170 9 -230 10 -280}]
    format %.3f [dict get [analyse $loop 1] figure]
} -result -20.000

# The phase first rises through +180, as right-half-plane poles turn it, and reads
# 160 at the crossing: 340 unwrapped, -20 from -1
test margin-5b {whole turns of phase dropped from the margin} -body {
    set loop [signals::loop {0 2 8 0.5 9 -0.5 10 -1.5} {0 0 6 90 7 200 8 190 9 130 10 80}]
    format %.3f [dict get [analyse $loop 1] figure]
} -result -20.000

# UNSTABLE OPEN LOOP

test margin-6 {unstable open loop turns the margin negative} -body {
    format %.3f [dict get [analyse $lateWorst 0] figure]
} -result -23.077

test margin-7 {unstable open loop with a tiny margin reports -1} -body {
    set loop [signals::loop {0 2 8 0.5 9 -0.5 10 -1.5} {0 0 7 -90 8 -170 9 -189.6 10 -200}]
    list [format %.3f [dict get [analyse $loop 0] worst]] [dict get [analyse $loop 0] figure]
} -result {0.200 -1.0}

test margin-8 {unstable open loop with a negative margin keeps its size} -body {
    set loop [signals::loop {0 2 8 0.5 9 -0.5 10 -1.5} {0 0 7 -90 8 -170 9 -230 10 -280}]
    format %.3f [dict get [analyse $loop 0] figure]
} -result -20.000

# BAD INPUT

test margin-9 {no crossing fails} -body {
    analyse [signals::loop {0 3 10 1} {0 0 10 -90}] 1
} -returnCodes error -match glob -result {|T| never crosses 1*}

test margin-10 {frequency not rising fails} -body {
    margin::analyse {1 10 10} {2 1 0.5} {0 0 0} 1
} -returnCodes error -result {frequency must rise from above 0; got 10 after 10}

test margin-11 {stability flag must be 0 or 1} -body {
    analyse $lateWorst 2
} -returnCodes error -result {open-loop stability must be 0 or 1, got '2'}

cleanupTests
