source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RECORDS

# Decision k is taken at the rise of eval at (k + 1) x 100 ns (half level, 0.2 ns
# edges, 50 ns high), and its input steps in 30 ns before. One more rise follows the
# last decision so that it is read. A flip moves q at its delay less 0.05 ns and qb
# at its delay, both with 0.2 ns edges, and the delay falls with the overdrive.
proc compRecord {path inputs hi lo hiThreshold loThreshold {vref 0.5}} {
    set count [llength $inputs]
    set flips {}
    set times {0.0}
    for {set k 0} {$k <= $count} {incr k} {
        set rise [expr {($k + 1) * 100e-9}]
        lappend times [expr {$rise - 30.5e-9}] [expr {$rise - 29.5e-9}] \
            [expr {$rise - 0.1e-9}] [expr {$rise + 0.1e-9}] \
            [expr {$rise + 49.9e-9}] [expr {$rise + 50.1e-9}]
        foreach name {hi lo} decisions [list $hi $lo] threshold [list $hiThreshold $loThreshold] {
            if {$k == 0 || $k == $count || [lindex $decisions $k] == [lindex $decisions $k-1]} {
                continue
            }
            set overdrive [expr {abs([lindex $inputs $k] - $threshold)}]
            set delay [expr {0.3e-9 + 3.9e-12 / $overdrive}]
            dict set flips $name,$k [expr {$rise + $delay}]
            foreach t [list [expr {$rise + $delay - 0.05e-9}] [expr {$rise + $delay}]] {
                lappend times [expr {$t - 0.1e-9}] [expr {$t + 0.1e-9}]
            }
        }
    }
    lappend times [expr {($count + 1) * 100e-9 + 20e-9}]

    set rows {}
    foreach t [lsort -real -unique $times] {
        set k [expr {min($count, max(-1, int(floor(($t - 50e-9) / 100e-9))))}]
        set rise [expr {($k + 1) * 100e-9}]
        set eval [expr {$k < 0 ? 0.0 : [edge $t $rise] - [edge $t [expr {$rise + 50e-9}]]}]
        set now [lindex $inputs [expr {min($count - 1, max(0, $k))}]]
        set before [lindex $inputs [expr {min($count - 1, max(0, $k - 1))}]]
        set ind [expr {$before + ($now - $before) * [edge $t [expr {$rise - 30e-9}]] / 1.8}]
        set row [list $t $eval $ind $vref]
        foreach name {hi lo} decisions [list $hi $lo] {
            set old [lindex $decisions [expr {min($count - 1, max(0, $k - 1))}]]
            set new [lindex $decisions [expr {min($count - 1, max(0, $k))}]]
            set q [expr {1.8 * $old}]
            set qb [expr {1.8 * (1 - $old)}]
            if {[dict exists $flips $name,$k]} {
                set at [dict get $flips $name,$k]
                set sign [expr {$new - $old}]
                set q [expr {$q + $sign * [edge $t [expr {$at - ($sign > 0 ? 0.05e-9 : 0.0)}]]}]
                set qb [expr {$qb - $sign * [edge $t [expr {$at - ($sign > 0 ? 0.0 : 0.05e-9)}]]}]
            }
            lappend row $q $qb
        }
        lappend rows $row
    }
    signals::write $path {time eval ind vref hi hib lo lob} $rows
}

# 0 to 1.8 V over 0.2 ns, half level at t0
proc edge {t t0} {
    set x [expr {($t - $t0 + 0.1e-9) / 0.2e-9}]
    return [expr {1.8 * min(1.0, max(0.0, $x))}]
}

# Eight decisions 13 mV past each threshold from both sides, then a ramp in 2 mV
# steps on odd millivolts from -161 to +161 mV and back, so that every threshold on
# an even millivolt is read exactly
proc inputs {hiThreshold loThreshold} {
    set inputs [list -0.201 [expr {$hiThreshold + 0.013}] 0.201 [expr {$loThreshold - 0.013}] \
        0.201 [expr {$hiThreshold - 0.013}] -0.201 [expr {$loThreshold + 0.013}]]
    for {set mv -161} {$mv <= 161} {incr mv 2} {
        lappend inputs [expr {$mv / 1000.0}]
    }
    for {set mv 159} {$mv >= -161} {incr mv -2} {
        lappend inputs [expr {$mv / 1000.0}]
    }
    return $inputs
}

# 1 above up, 0 below down, kept in between
proc decide {inputs up down} {
    set state [expr {[lindex $inputs 0] > ($up + $down) / 2.0}]
    set decisions {}
    foreach input $inputs {
        if {$input > $up} {
            set state 1
        } elseif {$input < $down} {
            set state 0
        }
        lappend decisions $state
    }
    return $decisions
}

proc record {folder hiUp hiDown loUp loDown {vref 0.5}} {
    set hiThreshold [expr {($hiUp + $hiDown) / 2.0}]
    set loThreshold [expr {($loUp + $loDown) / 2.0}]
    set inputs [inputs $hiThreshold $loThreshold]
    compRecord [file join $folder comp.dat] $inputs [decide $inputs $hiUp $hiDown] \
        [decide $inputs $loUp $loDown] $hiThreshold $loThreshold $vref
}

proc figures {folder} {
    lassign [signals::run $folder comp] code out err
    if {$code != 0} {
        error "comp exited with $code: $err"
    }
    return [signals::figures $out]
}

proc rounded {figures} {
    set result {}
    foreach {name value} $figures {
        lappend result $name [format %.3f $value]
    }
    return $result
}

# KNOWN ANSWERS

test comp-1 {thresholds at +130 and -118 mV} -body {
    set folder [signals::folder]
    record $folder 0.130 0.130 -0.118 -0.118
    rounded [figures $folder]
} -result {offset_mv 7.000 offset_hi_mv 5.000 offset_lo_mv 7.000 hysteresis_mv 0.000 delay_ns 0.600 delay_overdrive_mv 13.000}

test comp-2 {thresholds inside the ideal ones give negative offsets} -body {
    set folder [signals::folder]
    record $folder 0.120 0.120 -0.132 -0.132
    set figures [figures $folder]
    list [within [dict get $figures offset_mv] 7 1e-6] [within [dict get $figures offset_hi_mv] -5 1e-6] \
        [within [dict get $figures offset_lo_mv] -7 1e-6]
} -result {1 1 1}

test comp-3 {hysteresis splits the crossings and leaves the threshold between them} -body {
    set folder [signals::folder]
    record $folder 0.134 0.126 -0.122 -0.126
    set figures [figures $folder]
    list [within [dict get $figures hysteresis_mv] 8 1e-6] [within [dict get $figures offset_hi_mv] 5 1e-6] \
        [within [dict get $figures offset_lo_mv] 1 1e-6]
} -result {1 1 1}

test comp-4 {the larger hysteresis of the two} -body {
    set folder [signals::folder]
    record $folder 0.128 0.124 -0.120 -0.126
    set figures [figures $folder]
    list [within [dict get $figures hysteresis_mv] 6 1e-6] [within [dict get $figures offset_lo_mv] 2 1e-6]
} -result {1 1}

test comp-5 {the ideal thresholds follow vref} -body {
    set folder [signals::folder]
    record $folder 0.104 0.104 -0.098 -0.098 0.4
    set figures [figures $folder]
    list [within [dict get $figures offset_hi_mv] 4 1e-6] [within [dict get $figures offset_lo_mv] 2 1e-6]
} -result {1 1}

# BAD INPUT

test comp-unset {comp without SIGNOFF_DIR} -body {
    signals::run {} comp
} -result {1 {} {comp: SIGNOFF_DIR is not set}}

test comp-missing {comp with comp.dat missing} -body {
    signals::run [signals::folder] comp
} -match glob -result {1 {} {comp: comp.dat not found in *}}

test comp-usage {comp takes no arguments} -body {
    signals::run [signals::folder] comp 4
} -result {1 {} {comp: usage: tclsh meas/comp.tcl}}

test comp-column {comp with lob missing} -body {
    set folder [signals::folder]
    set path [file join $folder comp.dat]
    record $folder 0.130 0.130 -0.118 -0.118
    set data [wave::load $path]
    set rows {}
    foreach t [wave::scale $data] e [wave::column $data eval] i [wave::column $data ind] \
            v [wave::column $data vref] h [wave::column $data hi] hb [wave::column $data hib] \
            l [wave::column $data lo] {
        lappend rows [list $t $e $i $v $h $hb $l]
    }
    signals::write $path {time eval ind vref hi hib lo} $rows
    signals::run $folder comp
} -match glob -result {1 {} {comp: comp.dat has no column 'lob'*}}

test comp-garbled {comp with a garbled line} -body {
    set folder [signals::folder]
    set path [file join $folder comp.dat]
    record $folder 0.130 0.130 -0.118 -0.118
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40 [regsub {\s(\S+)\s} [lindex $lines 40] { 1.2.3e-4 }]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    signals::run $folder comp
} -match glob -result {1 {} {comp: comp.dat line 41 is garbled: *1.2.3e-4*}}

test comp-never {a threshold beyond the ramp} -body {
    set folder [signals::folder]
    record $folder 0.250 0.250 -0.118 -0.118
    signals::run $folder comp
} -result {1 {} {comp: comp.dat: hi never switches in the rising ramp from -161 to 161 mV}}

test comp-toggle {a second flip in a ramp} -body {
    set folder [signals::folder]
    set inputs [inputs 0.130 -0.118]
    set hi [decide $inputs 0.130 0.130]
    set lo [decide $inputs -0.118 -0.118]
    # ramp input +135 mV reads 0 after +131 and +133 read 1
    set index [lsearch -real $inputs 0.135]
    lset hi $index 0
    compRecord [file join $folder comp.dat] $inputs $hi $lo 0.130 -0.118
    signals::run $folder comp
} -result {1 {} {comp: comp.dat: hi flips 3 times in the rising ramp from -161 to 161 mV}}

test comp-polarity {q and qb swapped} -body {
    set folder [signals::folder]
    set inputs [inputs 0.130 -0.118]
    set lo [lmap decision [decide $inputs -0.118 -0.118] {expr {1 - $decision}}]
    compRecord [file join $folder comp.dat] $inputs [decide $inputs 0.130 0.130] $lo 0.130 -0.118
    signals::run $folder comp
} -result {1 {} {comp: comp.dat: lo goes to 0 as the input rises in the rising ramp from -161 to 161 mV}}

test comp-undecided {q and qb both high at a read} -body {
    set folder [signals::folder]
    set path [file join $folder comp.dat]
    record $folder 0.130 0.130 -0.118 -0.118
    set data [wave::load $path]
    set rows {}
    foreach t [wave::scale $data] e [wave::column $data eval] i [wave::column $data ind] \
            v [wave::column $data vref] h [wave::column $data hi] hb [wave::column $data hib] \
            l [wave::column $data lo] lb [wave::column $data lob] {
        if {$t > 1.3e-6 && $t < 1.5e-6} {
            set h 1.8
        }
        lappend rows [list $t $e $i $v $h $hb $l $lb]
    }
    signals::write $path {time eval ind vref hi hib lo lob} $rows
    signals::run $folder comp
} -match glob -result {1 {} {comp: comp.dat: hi and hib are not complementary at 1399 ns*}}

test comp-no-ramp {decisions without a ramp} -body {
    set folder [signals::folder]
    set inputs [lrange [inputs 0.130 -0.118] 0 7]
    compRecord [file join $folder comp.dat] $inputs [decide $inputs 0.130 0.130] \
        [decide $inputs -0.118 -0.118] 0.130 -0.118
    signals::run $folder comp
} -result {1 {} {comp: comp.dat has no rising ramp of 8 or more decisions}}

signals::cleanup
cleanupTests
