source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc dropColumn {path name} {
    set data [wave::load $path]
    set names [lsearch -all -inline -not -exact [dict get $data names] $name]
    set rows {}
    for {set i 0} {$i < [dict get $data rows]} {incr i} {
        lappend rows [lmap column $names {lindex [wave::column $data $column] $i}]
    }
    signals::write $path $names $rows
}

proc garble {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 5 [regsub {\s(\S+)\s} [lindex $lines 5] { 1.2.3e-4 }]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# GOOD RECORDS

# func: two warm-up holds far off the line, then 11 steps of 0.14 V.
# Mean x^2 is 0.196 and the ends sit at 0.49, so a bow c x^2 lifts the
# offset by 0.196 c and leaves 0.294 c at the ends. The common mode is 50 mV
# off in the warm-up and at most 6 mV off after it, below vcm.
set commonMode {0.001 -0.006 0.002 0.004 0 0.0005 0 -0.001 0 0 0.001}

proc funcRecord {folder {errors {}}} {
    if {$errors eq ""} {
        set errors $::commonMode
    }
    set bow [expr {1.5 / 1024 / 0.294}]
    set inputs {0.0 0.0}
    set values {0.9 -0.9}
    for {set i -5} {$i <= 5} {incr i} {
        set x [expr {0.14 * $i}]
        lappend inputs $x
        lappend values [expr {0.714 * $x + 0.002 + $bow * $x * $x}]
    }
    signals::staircase [file join $folder func.dat] $values $inputs [list 0.05 0.05 {*}$errors]
    return [expr {1000 * (0.002 + 0.196 * $bow)}]
}

# Made once and copied: the 67-hold record takes about a second to build
proc sfdrRecord {folder} {
    variable sfdrTemplate
    if {![info exists sfdrTemplate]} {
        set sfdrTemplate [signals::staircase [file join [signals::folder] sfdr.dat] \
            [list 0.9 0.9 0.9 {*}[signals::tone -70.0]]]
    }
    file copy $sfdrTemplate [file join $folder sfdr.dat]
}

proc settleRecord {folder} {
    signals::settle [file join $folder settle.dat] 6e-9 -0.497 1.0 800e-9
}

# Settles at hold 14 and ready marks hold 15 on. The common mode is 7.2 mV low at
# hold 14 and 2 mV high at hold 15; the marked holds are at most 0.3 mV off.
set wakeMarks [list {*}[lrepeat 15 0] 1 1 1 1 1]

proc wakeRecord {folder {marks {}}} {
    if {$marks eq ""} {
        set marks $::wakeMarks
    }
    set values [lrepeat 10 0.0123]
    foreach deviation {50e-3 20e-3 5e-3 1e-3 0.4e-3 -0.3e-3 0.1e-3 0 0 0} {
        lappend values [expr {0.2 + $deviation}]
    }
    set errors [list {*}[lrepeat 10 0.03] 0.05 0.03 0.02 0.01 -0.0072 0.002 0.001 0 0 0]
    signals::staircase [file join $folder wake.dat] $values {} $errors $marks
}

# hold.dat crosses once at 10 MHz with the given margin; dm.dat crosses three
# times, the worst at 23.077 deg
proc pmRecord {folder {holdMargin 60}} {
    signals::writeLoop [file join $folder hold.dat] \
        [signals::loop {0 3 7 0 10 -3} [list 0 -90 7 [expr {$holdMargin - 180}] 10 -200]]
    set dips {0 3 7 0.5 7.5 -0.2 8 -0.2 8.3 0.3 9 -1 10 -2}
    signals::writeLoop [file join $folder dm.dat] \
        [signals::loop $dips {0 0 7 -90 7.5 -100 8 -120 8.5 -160 9 -200 10 -260}]
    signals::writeLoop [file join $folder cm.dat] \
        [signals::loop $dips {0 0 7 -150 7.5 -160 8 -120 8.5 -100 9 -110 10 -200}]
    set channel [open [file join $folder stability.dat] w]
    puts $channel "dm_stable = 1\ncm_stable = 0"
    close $channel
}

# KNOWN ANSWERS

test func-1 {gain, offset, INL and common mode of the staircase after warm-up} -body {
    set folder [signals::folder]
    set offset [funcRecord $folder]
    lassign [signals::run $folder func 2] code out err
    set figures [signals::figures $out]
    list $code [dict keys $figures] \
        [within [dict get $figures gain] 0.714 1e-5] \
        [within [dict get $figures offset_mv] $offset 1e-3] \
        [within [dict get $figures inl_lsb] 1.5 1e-3] \
        [within [dict get $figures cm_error_mv] 6.0 1e-3] [dict get $figures holds]
} -result {0 {gain offset_mv inl_lsb cm_error_mv holds} 1 1 1 1 11}

test func-2 {warm-up holds left in change the line and the common mode} -body {
    set folder [signals::folder]
    funcRecord $folder
    set figures [signals::figures [lindex [signals::run $folder func 0] 1]]
    list [dict get $figures holds] [within [dict get $figures inl_lsb] 1.5 1.0] \
        [within [dict get $figures cm_error_mv] 50.0 1e-3]
} -result {13 0 1}

test func-cm-order {worst common mode below and above vcm, in both orders} -body {
    set results {}
    foreach errors [list $commonMode [lreverse $commonMode] \
            [lmap error $commonMode {expr {-$error}}]] {
        set folder [signals::folder]
        funcRecord $folder $errors
        set figures [signals::figures [lindex [signals::run $folder func 2] 1]]
        lappend results [format %.3f [dict get $figures cm_error_mv]]
    }
    set results
} -result {6.000 6.000 6.000}

test func-cm-column {func with cmerror missing from func.dat} -body {
    set folder [signals::folder]
    funcRecord $folder
    dropColumn [file join $folder func.dat] cmerror
    signals::run $folder func 2
} -match glob -result {1 {} {func: func.dat has no column 'cmerror'*}}

test func-3 {fewer than 5 holds after skipping} -body {
    set folder [signals::folder]
    funcRecord $folder
    signals::run $folder func 9
} -result {1 {} {func: 4 holds after skipping 9, need 5}}

test sfdr-1 {tone with a -70 dBc spur after 3 warm-up holds} -body {
    set folder [signals::folder]
    sfdrRecord $folder
    lassign [signals::run $folder sfdr 3 64] code out err
    set figures [signals::figures $out]
    list $code [dict keys $figures] [within [dict get $figures sfdr_db] 70.0 0.1] \
        [within [dict get $figures sndr_db] [signals::sndr -70.0 -62.0] 0.1]
} -result {0 {sfdr_db sndr_db} 1 1}

test sfdr-2 {record shorter than asked} -body {
    set folder [signals::folder]
    sfdrRecord $folder
    signals::run $folder sfdr 3 128
} -result {1 {} {sfdr: 67 holds, need 3 to skip and 128 to analyse}}

test settle-1 {error at 40 ns, offset and step} -body {
    set folder [signals::folder]
    settleRecord $folder
    lassign [signals::run $folder settle] code out err
    set figures [signals::figures $out]
    set expected [expr {1000 * exp(-40 / 6.0)}]
    list $code [dict keys $figures] [within [dict get $figures error_mv] $expected [expr {0.01 * $expected}]] \
        [within [dict get $figures offset_mv] 3.0 1e-3] [within [dict get $figures step_v] 1.0 1e-5]
} -result {0 {error_mv offset_mv step_v} 1 1 1}

test wake-1 {first hold marked by ready, the settled one, and the common mode} -body {
    set folder [signals::folder]
    wakeRecord $folder
    lassign [signals::run $folder wake 1e-6] code out err
    set figures [signals::figures $out]
    list $code [dict keys $figures] [within [dict get $figures wake_ns] 590.1 1e-3] \
        [within [dict get $figures settled_ns] 490.1 1e-3] \
        [within [dict get $figures cm_first_mv] 2.0 1e-3] \
        [within [dict get $figures marked_error_mv] 0.3 1e-3]
} -result {0 {wake_ns settled_ns cm_first_mv marked_error_mv} 1 1 1 1}

test wake-early-mark {ready marks a hold 1 mV off} -body {
    set folder [signals::folder]
    wakeRecord $folder [list {*}[lrepeat 13 0] 1 1 1 1 1 1 1]
    signals::run $folder wake 1e-6
} -result {1 {} {wake: ready marks the hold at 1350 ns, 1 mV from the settled value}}

test wake-no-mark {ready stays low} -body {
    set folder [signals::folder]
    wakeRecord $folder [lrepeat 20 0]
    signals::run $folder wake 1e-6
} -result {1 {} {wake: ready marks no hold after release at 1000 ns}}

test wake-mark-drops {ready falls with pd low} -body {
    set folder [signals::folder]
    wakeRecord $folder [list {*}[lrepeat 15 0] 1 1 0 1 1]
    signals::run $folder wake 1e-6
} -result {1 {} {wake: ready falls again at the hold at 1750 ns}}

test wake-ready-column {wake with ready missing from wake.dat} -body {
    set folder [signals::folder]
    wakeRecord $folder
    dropColumn [file join $folder wake.dat] ready
    signals::run $folder wake 1e-6
} -match glob -result {1 {} {wake: wake.dat has no column 'ready'*}}

# Two releases marked two holds apart, in both orders: the later one sets the
# wake-up time, and the early one the larger common-mode error. The late one is
# marked from hold 17, 1 mV high; it settles at hold 16.
proc lateWakeRecord {path} {
    set values [lrepeat 10 0.0123]
    foreach deviation {50e-3 20e-3 5e-3 1e-3 0.7e-3 0.6e-3 0.4e-3 0.1e-3 0 0} {
        lappend values [expr {0.2 + $deviation}]
    }
    set errors [list {*}[lrepeat 10 0.03] 0.05 0.03 0.02 0.01 0.003 0.009 0.0065 0.001 0 0]
    signals::staircase $path $values {} $errors [list {*}[lrepeat 17 0] 1 1 1]
}

test wake-2 {latest of several release phases, in both orders} -body {
    set results {}
    foreach order {{early late} {late early}} {
        set folder [signals::folder]
        set index 0
        foreach kind $order {
            set path [file join $folder wake$index.dat]
            if {$kind eq "early"} {
                wakeRecord $folder
                file rename [file join $folder wake.dat] $path
            } else {
                lateWakeRecord $path
            }
            incr index
        }
        lassign [signals::run $folder wake 1e-6 1e-6] code out err
        set figures [signals::figures $out]
        lappend results $code [format %.1f [dict get $figures wake_ns]] \
            [format %.1f [dict get $figures wake0_ns]] [format %.1f [dict get $figures wake1_ns]] \
            [format %.1f [dict get $figures settled_ns]] \
            [format %.1f [dict get $figures cm_first_mv]] \
            [format %.1f [dict get $figures cm_first0_mv]] [format %.1f [dict get $figures cm_first1_mv]]
    }
    set results
} -result {0 790.1 590.1 790.1 690.1 2.0 2.0 1.0 0 790.1 790.1 590.1 690.1 2.0 1.0 2.0}

test wake-cm-column {wake with cmerror missing from wake.dat} -body {
    set folder [signals::folder]
    wakeRecord $folder
    dropColumn [file join $folder wake.dat] cmerror
    signals::run $folder wake 1e-6
} -match glob -result {1 {} {wake: wake.dat has no column 'cmerror'*}}

test pm-1 {worse break, margins, crossing counts and first crossing} -body {
    set folder [signals::folder]
    pmRecord $folder
    lassign [signals::run $folder pm] code out err
    set figures [signals::figures $out]
    list $code [dict keys $figures] \
        [format %.3f [dict get $figures dm_pm_deg]] [format %.3f [dict get $figures hold_pm_deg]] \
        [format %.3f [dict get $figures output_pm_deg]] [format %.3f [dict get $figures cm_pm_deg]] \
        [dict get $figures hold_crossings] [dict get $figures output_crossings] \
        [dict get $figures cm_crossings] [within [dict get $figures hold_ugf_mhz] 10.0 1e-6]
} -result {0 {dm_pm_deg hold_pm_deg output_pm_deg cm_pm_deg hold_crossings output_crossings cm_crossings hold_ugf_mhz} 23.077 60.000 23.077 -22.857 1 3 3 1}

test pm-2 {the input break is the worse} -body {
    set folder [signals::folder]
    pmRecord $folder 10
    set figures [signals::figures [lindex [signals::run $folder pm] 1]]
    list [format %.3f [dict get $figures dm_pm_deg]] [format %.3f [dict get $figures hold_pm_deg]] \
        [format %.3f [dict get $figures output_pm_deg]]
} -result {10.000 10.000 23.077}

# BAD INPUT

# script, arguments, record maker, its data file and a column to remove
set entries {
    func {2} funcRecord func.dat ind
    sfdr {3 64} sfdrRecord sfdr.dat outd
    settle {} settleRecord settle.dat clk
    wake {1e-6} wakeRecord wake.dat outd
    pm {} pmRecord dm.dat im
}

foreach {script arguments maker file column} $entries {
    test $script-unset "$script without SIGNOFF_DIR" -body {
        signals::run {} $script {*}$arguments
    } -result [list 1 {} "$script: SIGNOFF_DIR is not set"]

    test $script-missing "$script with $file missing" -body {
        signals::run [signals::folder] $script {*}$arguments
    } -match glob -result [list 1 {} "$script: * not found in *"]

    test $script-column "$script with $column missing from $file" -body {
        set folder [signals::folder]
        $maker $folder
        dropColumn [file join $folder $file] $column
        signals::run $folder $script {*}$arguments
    } -match glob -result [list 1 {} "$script: $file has no column '$column'*"]

    test $script-garbled "$script with a garbled line in $file" -body {
        set folder [signals::folder]
        $maker $folder
        garble [file join $folder $file]
        signals::run $folder $script {*}$arguments
    } -match glob -result [list 1 {} "$script: $file line 6 is garbled: *1.2.3e-4*"]
}

test func-usage {SKIP must be a count} -body {
    signals::run [signals::folder] func -1
} -result {1 {} {func: SKIP must be a whole number, got '-1'}}

test wake-usage {RELEASE_S must be a number} -body {
    signals::run [signals::folder] wake 1us
} -result {1 {} {wake: usage: tclsh meas/wake.tcl RELEASE_S [RELEASE_S ...]}}

test pm-stability-missing {pm without stability.dat} -body {
    set folder [signals::folder]
    pmRecord $folder
    file delete [file join $folder stability.dat]
    signals::run $folder pm
} -match glob -result {1 {} {pm: stability.dat not found in *}}

test pm-stability-line {pm with cm_stable absent} -body {
    set folder [signals::folder]
    pmRecord $folder
    set channel [open [file join $folder stability.dat] w]
    puts $channel "dm_stable = 1"
    close $channel
    signals::run $folder pm
} -result {1 {} {pm: stability.dat has no cm_stable line}}

test pm-stability-garbled {pm with a flag that is not 0 or 1} -body {
    set folder [signals::folder]
    pmRecord $folder
    set channel [open [file join $folder stability.dat] w]
    puts $channel "dm_stable = 1\ncm_stable = yes"
    close $channel
    signals::run $folder pm
} -result {1 {} {pm: stability.dat line 2 is garbled: 'cm_stable = yes'}}

test pm-hold-missing {pm with hold.dat missing} -body {
    set folder [signals::folder]
    pmRecord $folder
    file delete [file join $folder hold.dat]
    signals::run $folder pm
} -match glob -result {1 {} {pm: hold.dat not found in *}}

test pm-cm-missing {pm with cm.dat missing} -body {
    set folder [signals::folder]
    pmRecord $folder
    file delete [file join $folder cm.dat]
    signals::run $folder pm
} -match glob -result {1 {} {pm: cm.dat not found in *}}

signals::cleanup
cleanupTests
