source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

set folder [signals::folder]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# LONG HOLD

# From -0.5 + 3 mV up a 1 V step with tau 6 ns: 1 V * exp(-40/6) left at 40 ns
test settling-1 {exponential ending at the end of data} -body {
    set path [signals::settle [file join $folder open.dat] 6e-9 -0.497 1.0 750e-9]
    set result [settling::longHold [wave::load $path]]
    list [within [dict get $result error] [expr {exp(-40 / 6.0)}] [expr {0.01 * exp(-40 / 6.0)}]] \
        [within [dict get $result offset] 0.003 1e-6] [within [dict get $result step] 1.0 1e-6]
} -result {1 1 1}

test settling-2 {exponential ending at the next rising edge} -body {
    set path [signals::settle [file join $folder closed.dat] 8e-9 -0.501 1.0 800e-9]
    set result [settling::longHold [wave::load $path]]
    list [within [dict get $result error] [expr {exp(-5.0)}] [expr {0.01 * exp(-5.0)}]] \
        [within [dict get $result offset] -0.001 1e-6] [within [dict get $result step] 1.0 1e-6]
} -result {1 1 1}

test settling-3 {falling step gives a negative step and the same error} -body {
    set path [signals::settle [file join $folder falling.dat] 6e-9 0.503 -1.0 750e-9]
    set result [settling::longHold [wave::load $path]]
    list [within [dict get $result error] [expr {exp(-40 / 6.0)}] [expr {0.01 * exp(-40 / 6.0)}]] \
        [within [dict get $result offset] 0.003 1e-6] [within [dict get $result step] -1.0 1e-6]
} -result {1 1 1}

# 10 uV/ns of droop adds its 359 ns from the sample point to 1 ns before the end
test settling-drift {drift counts up to 1 ns before the end of the hold} -body {
    set path [signals::settle [file join $folder drift.dat] 6e-9 -0.497 1.0 800e-9 1e4]
    set result [settling::longHold [wave::load $path]]
    set expected [expr {exp(-40 / 6.0) + 1e4 * 358.9e-9}]
    within [dict get $result error] $expected [expr {0.001 * $expected}]
} -result 1

test settling-4 {last hold too short to settle against} -body {
    set path [signals::settle [file join $folder short.dat] 6e-9 -0.5 1.0 390.8e-9]
    settling::longHold [wave::load $path]
} -returnCodes error -result {short.dat: last hold lasts 40.7 ns, too short to settle against}

test settling-5 {data ends before the last sample point} -body {
    set path [signals::settle [file join $folder cut.dat] 6e-9 -0.5 1.0 390e-9]
    settling::longHold [wave::load $path]
} -returnCodes error -result {cut.dat: the last hold ends before its sample point}

# WAKE-UP

# Edges every 100 ns from 50 ns; release at 1 us, so holds 10 to 19 count
proc wakeHolds {deviations} {
    set holds {}
    for {set k 0} {$k < 10} {incr k} {
        lappend holds [list [expr {50e-9 + $k * 100e-9}] 0.0123 0]
    }
    foreach deviation $deviations {
        lappend holds [list [expr {50e-9 + $k * 100e-9}] [expr {0.2 + $deviation}] 0]
        incr k
    }
    return $holds
}

set settled {50e-3 20e-3 5e-3 1e-3 0.4e-3 -0.3e-3 0.1e-3 0 0 0}

test settling-wake-1 {first hold after which all are within 0.5 mV} -body {
    set result [settling::wake [wakeHolds $settled] 1e-6]
    list [format %.3f [expr {1e9 * [dict get $result time]}]] [dict get $result holds] \
        [format %.3f [expr {1e9 * [dict get $result edge]}]]
} -result {490.000 10 1450.000}

test settling-wake-2 {late outlier moves the answer} -body {
    set late [lreplace $settled 7 7 -0.8e-3]
    format %.3f [expr {1e9 * [dict get [settling::wake [wakeHolds $late] 1e-6] time]}]
} -result 890.000

test settling-wake-3 {holds before release are not counted} -body {
    dict get [settling::wake [wakeHolds $settled] 1.2e-6] holds
} -result 8

test settling-wake-4 {fewer than 3 holds after release} -body {
    settling::wake [wakeHolds {0 0}] 1e-6
} -returnCodes error -result {2 holds after release at 1000 ns, need 3}

test settling-wake-5 {record ends before the output settles} -body {
    settling::wake [wakeHolds {5e-3 2e-3 1e-3}] 1e-6
} -returnCodes error -match glob -result {last two holds differ*}

# WAKE-UP MARKED BY READY

proc marks {first count} {
    list {*}[lrepeat $first 0] {*}[lrepeat [expr {$count - $first}] 1]
}

test settling-marked-1 {first marked hold, worst marked deviation} -body {
    set result [settling::marked [wakeHolds $settled] [marks 15 20] 1e-6]
    list [format %.3f [expr {1e9 * [dict get $result time]}]] [dict get $result first] \
        [format %.3f [expr {1e3 * [dict get $result error]}]]
} -result {590.000 5 0.300}

test settling-marked-2 {marks before release don't count} -body {
    set marked [lreplace [marks 15 20] 3 3 1]
    dict get [settling::marked [wakeHolds $settled] $marked 1e-6] first
} -result 5

test settling-marked-3 {too few marked holds to judge} -body {
    settling::marked [wakeHolds $settled] [marks 18 20] 1e-6
} -returnCodes error -result {2 marked holds, need 3 to judge them against the last}

test settling-marked-4 {one ready level short} -body {
    settling::marked [wakeHolds $settled] [marks 15 19] 1e-6
} -returnCodes error -result {19 ready levels for 20 holds}

signals::cleanup
cleanupTests
