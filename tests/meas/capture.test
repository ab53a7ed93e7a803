source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RECORDS

# Hold k (from 1) has capture high from k x 100 - 48 ns to its fall at k x 100 ns (half
# level, 0.2 ns edges), and the clear high from the fall + delay for 10 ns. outd ramps
# 1 mV/ns through each hold, reads the hold's value exactly 1 ns before the fall and
# drops to zero 2 ns after it. held follows outd until the fall, keeps value + error
# until 0.5 ns after the clear rises and then drops to zero.
proc captureRecord {path values errors {delay 15e-9}} {
    set count [llength $values]
    set breakpoints {}
    for {set k 1} {$k <= $count} {incr k} {
        set fall [expr {$k * 100e-9}]
        foreach t [list [expr {$fall - 48e-9}] $fall [expr {$fall + $delay}] [expr {$fall + $delay + 10e-9}]] {
            lappend breakpoints [expr {$t - 0.1e-9}] [expr {$t + 0.1e-9}]
        }
        lappend breakpoints [expr {$fall + 2e-9}] [expr {$fall + $delay + 0.5e-9}]
    }
    set rows {}
    foreach t [signals::grid [expr {($count + 0.5) * 100e-9}] 0.5e-9 $breakpoints] {
        lappend rows [list $t {*}[captureLevels $values $errors $delay $t]]
    }
    signals::write $path {time capture clear outd held} $rows
}

proc captureLevels {values errors delay t} {
    set capture 0.0
    set clear 0.0
    set outd 0.0
    set held 0.0
    set k 0
    foreach value $values error $errors {
        incr k
        set fall [expr {$k * 100e-9}]
        set rise [expr {$fall - 48e-9}]
        set capture [expr {$capture + [edge $t $rise] - [edge $t $fall]}]
        set clear [expr {$clear + [edge $t [expr {$fall + $delay}]] - [edge $t [expr {$fall + $delay + 10e-9}]]}]
        if {$t >= $rise && $t < $fall + 2e-9} {
            set outd [expr {$value + 1e6 * ($t - $fall + 1e-9)}]
        }
        if {$t >= $rise && $t < $fall} {
            set held $outd
        } elseif {$t >= $fall && $t < $fall + $delay + 0.5e-9} {
            set held [expr {$value + $error}]
        }
    }
    return [list $capture $clear $outd $held]
}

# 0 to 1.8 V over 0.2 ns, half level at t0
proc edge {t t0} {
    set x [expr {($t - $t0 + 0.1e-9) / 0.2e-9}]
    return [expr {1.8 * min(1.0, max(0.0, $x))}]
}

proc goodRecord {folder} {
    captureRecord [file join $folder capture.dat] \
        {0.1 0.4 -0.2 -0.45 0.3 0.05} {5e-3 -4e-3 0.1e-3 -0.3e-3 0.2e-3 0.25e-3}
}

# KNOWN ANSWERS

test capture-1 {worst captured error after two skipped holds} -body {
    set folder [signals::folder]
    goodRecord $folder
    lassign [signals::run $folder capture 2] code out err
    set figures [signals::figures $out]
    list $code [dict keys $figures] [within [dict get $figures error_mv] 0.3 1e-3] \
        [within [dict get $figures signed_mv] -0.3 1e-3] [dict get $figures holds]
} -result {0 {error_mv signed_mv holds} 1 1 4}

test capture-2 {skipped holds count when not skipped} -body {
    set folder [signals::folder]
    goodRecord $folder
    set figures [signals::figures [lindex [signals::run $folder capture 0] 1]]
    list [within [dict get $figures error_mv] 5.0 1e-3] [dict get $figures holds]
} -result {1 6}

test capture-3 {the larger error wins in either order} -body {
    set results {}
    foreach errors {{0.2e-3 -0.45e-3 0.1e-3} {-0.45e-3 0.2e-3 0.1e-3} {0.1e-3 0.2e-3 0.45e-3}} {
        set folder [signals::folder]
        captureRecord [file join $folder capture.dat] {0.3 -0.1 0.2} $errors
        set figures [signals::figures [lindex [signals::run $folder capture 0] 1]]
        lappend results [format %.3f [dict get $figures error_mv]] \
            [format %.3f [dict get $figures signed_mv]]
    }
    set results
} -result {0.450 -0.450 0.450 -0.450 0.450 0.450}

# BAD INPUT

test capture-unset {capture without SIGNOFF_DIR} -body {
    signals::run {} capture 0
} -result {1 {} {capture: SIGNOFF_DIR is not set}}

test capture-missing {capture with capture.dat missing} -body {
    signals::run [signals::folder] capture 0
} -match glob -result {1 {} {capture: * not found in *}}

test capture-column {capture with held missing} -body {
    set folder [signals::folder]
    set path [file join $folder capture.dat]
    goodRecord $folder
    set data [wave::load $path]
    set rows {}
    foreach t [wave::scale $data] c [wave::column $data capture] r [wave::column $data clear] \
            o [wave::column $data outd] {
        lappend rows [list $t $c $r $o]
    }
    signals::write $path {time capture clear outd} $rows
    signals::run $folder capture 0
} -match glob -result {1 {} {capture: capture.dat has no column 'held'*}}

test capture-garbled {capture with a garbled line} -body {
    set folder [signals::folder]
    set path [file join $folder capture.dat]
    goodRecord $folder
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 5 [regsub {\s(\S+)\s} [lindex $lines 5] { 1.2.3e-4 }]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    signals::run $folder capture 0
} -match glob -result {1 {} {capture: capture.dat line 6 is garbled: *1.2.3e-4*}}

test capture-late-clear {a clear after capture has risen again fails} -body {
    set folder [signals::folder]
    captureRecord [file join $folder capture.dat] {0.1 0.2 0.3} {0 0 0} 60e-9
    signals::run $folder capture 0
} -result {1 {} {capture: capture.dat: no clear between the fall of capture at 100 ns and its next rise}}

test capture-short {too few holds after skipping} -body {
    set folder [signals::folder]
    goodRecord $folder
    signals::run $folder capture 6
} -result {1 {} {capture: capture.dat has 6 falling edges of capture, need more than 6}}

test capture-usage {SKIP must be a count} -body {
    signals::run [signals::folder] capture 2.5
} -result {1 {} {capture: SKIP must be a whole number, got '2.5'}}

signals::cleanup
cleanupTests
