source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test spectrum-1 {known spur and noise give SFDR and SNDR within 0.1 dB} -body {
    set result [spectrum::analyse [signals::tone -70.0]]
    list [dict get $result bin] \
        [within [dict get $result sfdr] 70.0 0.1] \
        [within [dict get $result sndr] [signals::sndr -70.0 -62.0] 0.1]
} -result {5 1 1}

test spectrum-2 {spur twice as large moves SFDR by 6 dB} -body {
    set spur [expr {-70.0 + 20 * log10(2)}]
    set result [spectrum::analyse [signals::tone $spur]]
    list [within [dict get $result sfdr] 63.98 0.1] \
        [within [dict get $result sndr] [signals::sndr $spur -62.0] 0.1] \
        [within [dict get $result sfdr] 70.0 3.0]
} -result {1 1 0}

# Each of the 29 noise tones sits at -50 - 10 log10(29) dBc, above the spur
test spectrum-3 {noise tones above the spur set both figures} -body {
    set result [spectrum::analyse [signals::tone -70.0 -50.0]]
    set tone [expr {50.0 + 10 * log10(29)}]
    list [within [dict get $result sfdr] $tone 0.1] \
        [within [dict get $result sndr] [signals::sndr -70.0 -50.0] 0.1]
} -result {1 1}

test spectrum-4 {large DC is not the fundamental} -body {
    dict get [spectrum::analyse [signals::tone -70.0 -62.0 3.0]] bin
} -result 5

test spectrum-5 {Nyquist bin counts once, not twice} -body {
    set pi [expr {acos(-1)}]
    set spur [expr {0.5 * 10 ** (-60 / 20.0) / sqrt(2)}]
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        lappend samples [expr {0.5 * sin(2 * $pi * 7 * $n / 64) + $spur * cos($pi * $n)
            + 1e-9 * sin(2 * $pi * 3 * $n / 64)}]
    }
    within [dict get [spectrum::analyse $samples] sfdr] 60.0 0.1
} -result 1

test spectrum-6 {record length not a power of 2} -body {
    spectrum::analyse [lrange [signals::tone -70.0] 0 59]
} -returnCodes error -result {record has 60 samples, need a power of 2 of at least 8}

cleanupTests
