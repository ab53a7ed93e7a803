package require Tcl 8.6

namespace eval residue {
    variable readAhead 0.5e-9
}

# SAMPLES AND RESIDUES

# Sample k is taken as ce falls, and its residue is read where the next stage samples,
# 0.5 ns before rescapture next falls, ahead of the next stage's own clock feedthrough.
# The decision and the reference are read there too. hi wins over lo, as in the sub-DAC.
# The ideal decision is the one that thresholds at plus and minus Vref/4 would take.
proc residue::samples {data skip count} {
    variable readAhead
    set file [dict get $data file]
    set times [wave::scale $data]
    foreach name {vin res vref hi lo} {
        wave::column $data $name
    }
    set level [expr {[tcl::mathfunc::max {*}[wave::column $data ce]] / 2.0}]
    if {$level <= 0} {
        error "$file: ce never goes above 0 V"
    }
    set samples [wave::crossings $times [wave::column $data ce] $level falling]
    set reads [wave::crossings $times [wave::column $data rescapture] $level falling]
    if {[llength $samples] < $skip + $count} {
        error "$file has [llength $samples] samples, need $skip skipped and $count read"
    }

    set results {}
    foreach sample [lrange $samples $skip [expr {$skip + $count - 1}]] {
        set read ""
        foreach t $reads {
            if {$t > $sample} {
                set read $t
                break
            }
        }
        if {$read eq ""} {
            error [format "%s: the residue of the sample at %.4g ns is never read" \
                $file [expr {$sample * 1e9}]]
        }
        set read [expr {$read - $readAhead}]
        set vin [wave::at $data vin $sample]
        set res [wave::at $data res $read]
        set vref [wave::at $data vref $read]
        if {[wave::at $data hi $read] > $level} {
            set decision 1
        } elseif {[wave::at $data lo $read] > $level} {
            set decision 0
        } else {
            set decision -1
        }
        if {$vin > $vref / 4.0} {
            set ideal 1
        } elseif {$vin > -$vref / 4.0} {
            set ideal 0
        } else {
            set ideal -1
        }
        set error [expr {$res - (2.0 * $vin - $decision * $vref)}]
        lappend results [dict create time $sample vin $vin decision $decision ideal $ideal \
            res $res vref $vref error $error]
    }
    return $results
}

# The common offset of the run is an offset of the whole converter, so it is taken out
# before the error is judged, and it stays in the range.
proc residue::summary {samples} {
    if {[llength $samples] == 0} {
        error "no residues to judge"
    }
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + [dict get $sample error]}]
    }
    set offset [expr {$sum / [llength $samples]}]

    set worst 0.0
    set range 0.0
    set counts [dict create -1 0 0 0 1 0]
    set ideals [dict create -1 0 0 0 1 0]
    set off 0
    foreach sample $samples {
        set worst [expr {max($worst, abs([dict get $sample error] - $offset))}]
        set range [expr {max($range, abs([dict get $sample res]))}]
        dict incr counts [dict get $sample decision]
        dict incr ideals [dict get $sample ideal]
        if {[dict get $sample decision] != [dict get $sample ideal]} {
            incr off
        }
    }
    dict for {decision count} $ideals {
        if {$count == 0} {
            error "no level lies where D = $decision, so the stair misses part of the range"
        }
    }
    return [dict create error $worst offset $offset range $range counts $counts off $off]
}

proc residue::print {summary} {
    wave::figure residue_error_mv [expr {1000 * [dict get $summary error]}]
    wave::figure residue_offset_mv [expr {1000 * [dict get $summary offset]}]
    wave::figure residue_range_v [dict get $summary range]
    foreach {decision name} {1 plus 0 zero -1 minus} {
        wave::figure decisions_$name [dict get $summary counts $decision]
    }
    wave::figure decisions_off [dict get $summary off]
}
