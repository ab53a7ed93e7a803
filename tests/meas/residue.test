source [file join [file dirname [file normalize [info script]]] signals.tcl]
source [file join $signals::meas residue.tcl]
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RECORDS

# Sample k (from 1) falls on ce at k x 100 ns and its residue is read 0.5 ns before
# rescapture falls at k x 100 + 50 ns (half level, 0.2 ns edges). vin and res ramp
# 1 mV/ns through those instants, so that only the right one reads the value. hi and
# lo take sample k's decision 1 ns after its fall and keep it for a period.
proc residueRecord {path levels decisions residues vref {reads {}}} {
    set count [llength $levels]
    if {$reads eq ""} {
        set reads $count
    }
    set breakpoints {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach t [list [expr {$k * 100e-9 - 48e-9}] [expr {$k * 100e-9}] \
                [expr {$k * 100e-9 + 2e-9}] [expr {$k * 100e-9 + 50e-9}]] {
            lappend breakpoints [expr {$t - 0.1e-9}] [expr {$t + 0.1e-9}]
        }
    }
    set rows {}
    foreach t [signals::grid [expr {($count + 0.6) * 100e-9}] 0.5e-9 $breakpoints] {
        lappend rows [list $t {*}[residueLevels $levels $decisions $residues $vref $reads $t]]
    }
    signals::write $path {time ce rescapture vin res vref hi lo} $rows
}

proc residueLevels {levels decisions residues vref reads t} {
    set ce 0.0
    set rescapture 0.0
    set vin 0.3
    set res 0.0
    set hi 0.0
    set lo 0.0
    set k 0
    foreach level $levels decision $decisions residue $residues {
        incr k
        set fall [expr {$k * 100e-9}]
        set ce [expr {$ce + [edge $t [expr {$fall - 48e-9}]] - [edge $t $fall]}]
        if {$k <= $reads} {
            set rescapture [expr {$rescapture + [edge $t [expr {$fall + 2e-9}]] \
                - [edge $t [expr {$fall + 50e-9}]]}]
        }
        if {$t >= $fall - 10e-9 && $t < $fall + 2e-9} {
            set vin [expr {$level + 1e6 * ($t - $fall)}]
        }
        if {$t >= $fall + 40e-9 && $t < $fall + 52e-9} {
            set res [expr {$residue + 1e6 * ($t - $fall - 49.5e-9)}]
        }
        if {$t >= $fall + 1e-9 && $t < $fall + 101e-9} {
            set hi [expr {$decision == 1 ? 1.8 : 0.0}]
            set lo [expr {$decision >= 0 ? 1.8 : 0.0}]
        }
    }
    return [list $ce $rescapture $vin $res $vref $hi $lo]
}

# 0 to 1.8 V over 0.2 ns, half level at t0
proc edge {t t0} {
    set x [expr {($t - $t0 + 0.1e-9) / 0.2e-9}]
    return [expr {1.8 * min(1.0, max(0.0, $x))}]
}

# Residues 2 Vin - D Vref, scaled by 1 + gain and shifted by offset. The ideal ones
# sum to zero, so the offset read is the one put in, and the worst error left is
# |gain| x 0.481 V.
set levels {0.49 -0.49 0.135 -0.115 0.115 -0.135 0.3 -0.3 0.0}
set decisions {1 -1 1 0 0 -1 1 -1 0}

proc residues {levels decisions vref gain offset} {
    lmap level $levels decision $decisions {
        expr {(2 * $level - $decision * $vref) * (1 + $gain) + $offset}
    }
}

proc record {levels decisions gain offset {vref 0.499}} {
    set folder [signals::folder]
    residueRecord [file join $folder mdac.dat] $levels $decisions \
        [residues $levels $decisions $vref $gain $offset] $vref
    return $folder
}

proc summary {figures} {
    if {[dict get $figures decisions_off] != 0} {
        error "decisions_off is [dict get $figures decisions_off]"
    }
    list [format %.4f [dict get $figures residue_error_mv]] \
        [format %.4f [expr {round(1e4 * [dict get $figures residue_offset_mv]) / 1e4}]] \
        [format %.6f [dict get $figures residue_range_v]] \
        [dict get $figures decisions_plus] [dict get $figures decisions_zero] \
        [dict get $figures decisions_minus]
}

# KNOWN ANSWERS

test residue-1 {10 mV of offset and 0.5 mV of gain error} -body {
    set folder [record $levels $decisions 1e-3 0.010]
    lassign [signals::run $folder mdac 0 9] code out err
    list $code [summary [signals::figures $out]]
} -result {0 {0.4810 10.0000 0.491481 3 3 3}}

test residue-2 {the levels in the other order} -body {
    set folder [record [lreverse $levels] [lreverse $decisions] 1e-3 0.010]
    summary [signals::figures [lindex [signals::run $folder mdac 0 9] 1]]
} -result {0.4810 10.0000 0.491481 3 3 3}

test residue-3 {negative offset and gain error} -body {
    set folder [record $levels $decisions -1e-3 -0.010]
    summary [signals::figures [lindex [signals::run $folder mdac 0 9] 1]]
} -result {0.4810 -10.0000 0.490519 3 3 3}

test residue-4 {skipped samples are not read} -body {
    set folder [record [list 0.2 {*}$levels] [list 0 {*}$decisions] 1e-3 0.010]
    summary [signals::figures [lindex [signals::run $folder mdac 1 9] 1]]
} -result {0.4810 10.0000 0.491481 3 3 3}

test residue-5 {the reference is the pins' own voltage} -body {
    set folder [signals::folder]
    residueRecord [file join $folder mdac.dat] $levels $decisions \
        [residues $levels $decisions 0.5 0 0] 0.499
    summary [signals::figures [lindex [signals::run $folder mdac 0 9] 1]]
} -result {1.0000 0.0000 0.480000 3 3 3}

test residue-6 {hi wins over lo} -body {
    set samples [residue::samples [wave::load [residueRecord \
        [file join [signals::folder] mdac.dat] {0.4 0.0} {1 0} {0.3 0.0} 0.5]] 0 2]
    lmap sample $samples {dict get $sample decision}
} -result {1 0}

# BAD INPUT

test residue-unset {mdac without SIGNOFF_DIR} -body {
    signals::run {} mdac 0 9
} -result {1 {} {mdac: SIGNOFF_DIR is not set}}

test residue-missing {mdac with mdac.dat missing} -body {
    signals::run [signals::folder] mdac 0 9
} -match glob -result {1 {} {mdac: * not found in *}}

test residue-column {mdac with vref missing} -body {
    set folder [record $levels $decisions 0 0]
    set path [file join $folder mdac.dat]
    set data [wave::load $path]
    set rows [lmap t [wave::scale $data] c [wave::column $data ce] r [wave::column $data rescapture] \
        v [wave::column $data vin] s [wave::column $data res] h [wave::column $data hi] \
        l [wave::column $data lo] {list $t $c $r $v $s $h $l}]
    signals::write $path {time ce rescapture vin res hi lo} $rows
    signals::run $folder mdac 0 9
} -match glob -result {1 {} {mdac: mdac.dat has no column 'vref'*}}

test residue-garbled {mdac with a garbled line} -body {
    set folder [record $levels $decisions 0 0]
    set path [file join $folder mdac.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 7 [regsub {\s(\S+)\s} [lindex $lines 7] { 4.2.1e-3 }]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    signals::run $folder mdac 0 9
} -match glob -result {1 {} {mdac: mdac.dat line 8 is garbled: *4.2.1e-3*}}

test residue-short {more samples asked for than the record has} -body {
    signals::run [record $levels $decisions 0 0] mdac 2 9
} -result {1 {} {mdac: mdac.dat has 9 samples, need 2 skipped and 9 read}}

test residue-unread {a residue that is never read} -body {
    set folder [signals::folder]
    residueRecord [file join $folder mdac.dat] $levels $decisions \
        [residues $levels $decisions 0.5 0 0] 0.5 8
    signals::run $folder mdac 0 9
} -result {1 {} {mdac: mdac.dat: the residue of the sample at 900 ns is never read}}

test residue-coverage {a stair with no level below -Vref/4} -body {
    set folder [record {0.3 0.0 -0.1} {1 0 -1} 0 0]
    signals::run $folder mdac 0 3
} -result {1 {} {mdac: no level lies where D = -1, so the stair misses part of the range}}

test residue-off {decisions away from the ideal thresholds are counted and judged as taken} -body {
    set flipped {1 -1 1 1 0 -1 1 -1 -1}
    set folder [record $levels $flipped 1e-3 0.010]
    set figures [signals::figures [lindex [signals::run $folder mdac 0 9] 1]]
    list [format %.4f [dict get $figures residue_error_mv]] [dict get $figures decisions_off] \
        [dict get $figures decisions_plus] [dict get $figures decisions_zero]
} -result {0.7290 2 4 1}

test residue-usage {mdac with one argument} -body {
    signals::run [signals::folder] mdac 3
} -result {1 {} {mdac: usage: tclsh meas/mdac.tcl SKIP COUNT}}

# FRONT END

# The residue record with the SHA's clock and output beside it: hold k is low from
# (k - 0.5) x 100 ns to k x 100 ns and holds 0.2 k V, and the last hold, from
# (count + 0.5) x 100 ns to the end 150 ns later, reads final + error until 45 ns
# after its edge and final after that.
proc frontendRecord {path levels decisions residues vref final error} {
    set count [llength $levels]
    set last [expr {($count + 0.5) * 100e-9}]
    set stop [expr {$last + 150e-9}]
    set toggles {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend toggles [expr {($k - 0.5) * 100e-9}] [expr {$k * 100e-9}]
    }
    lappend toggles $last
    set breakpoints [signals::breakpoints $toggles]
    for {set k 1} {$k <= $count} {incr k} {
        foreach t [list [expr {$k * 100e-9 - 48e-9}] [expr {$k * 100e-9}] \
                [expr {$k * 100e-9 + 2e-9}] [expr {$k * 100e-9 + 50e-9}]] {
            lappend breakpoints [expr {$t - 0.1e-9}] [expr {$t + 0.1e-9}]
        }
    }
    set rows {}
    foreach t [signals::grid $stop 0.5e-9 $breakpoints] {
        lassign [signals::hold $toggles $t] index edge
        if {$index < 0} {
            set outd 0.0
        } elseif {$index < $count} {
            set outd [expr {0.2 * ($index + 1)}]
        } else {
            set outd [expr {$t < $edge + 45e-9 ? $final + $error : $final}]
        }
        lappend rows [list $t [signals::level $toggles $t] $outd \
            {*}[residueLevels $levels $decisions $residues $vref $count $t]]
    }
    signals::write $path {time clk outd ce rescapture vin res vref hi lo} $rows
}

test residue-frontend {residues and the long hold's settling from one record} -body {
    set folder [signals::folder]
    frontendRecord [file join $folder frontend.dat] $levels $decisions \
        [residues $levels $decisions 0.499 1e-3 0.010] 0.499 0.5 0.3e-3
    lassign [signals::run $folder frontend 0 9] code out err
    set figures [signals::figures $out]
    list $code [summary $figures] [format %.4f [dict get $figures settle_error_mv]] \
        [format %.4f [dict get $figures settle_step_v]]
} -result {0 {0.4810 10.0000 0.491481 3 3 3} 0.3000 -1.3000}

test residue-frontend-missing {frontend with frontend.dat missing} -body {
    signals::run [signals::folder] frontend 0 9
} -match glob -result {1 {} {frontend: * not found in *}}

test residue-frontend-clock {frontend without the SHA's clock} -body {
    set folder [record $levels $decisions 0 0]
    file rename [file join $folder mdac.dat] [file join $folder frontend.dat]
    signals::run $folder frontend 0 9
} -match glob -result {1 {} {frontend: frontend.dat has no column 'clk'*}}

signals::cleanup
cleanupTests
