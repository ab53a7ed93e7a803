package require Tcl 8.6

namespace eval settling {
    variable endGuard 1e-9
    variable wakeTolerance 0.5e-3
}

# LONG HOLD

proc settling::longHold {data} {
    variable endGuard
    set file [dict get $data file]
    set falling [dict get [wave::edges $data] falling]
    set holds [wave::holds $data]
    if {[llength $holds] < 2} {
        error "$file has [llength $holds] complete holds, need a step hold and the long hold"
    }

    lassign [lindex $holds end] edge held end
    if {$edge != [lindex $falling end]} {
        error "$file: the last hold ends before its sample point"
    }
    set late [expr {$end - $endGuard}]
    if {$late <= $edge + $::wave::holdDelay} {
        error [format "%s: last hold lasts %.4g ns, too short to settle against" \
            $file [expr {($end - $edge) * 1e9}]]
    }
    set final [wave::at $data outd $late]
    set previous [lindex $holds end-1 1]

    return [dict create \
        error [expr {abs($held - $final)}] \
        offset [expr {($previous + $final) / 2}] \
        step [expr {$final - $previous}]]
}

# WAKE-UP

proc settling::wake {holds release} {
    variable wakeTolerance
    set after {}
    foreach hold $holds {
        if {[lindex $hold 0] > $release} {
            lappend after $hold
        }
    }
    set count [llength $after]
    if {$count < 3} {
        error [format "%d holds after release at %.4g ns, need 3" $count [expr {$release * 1e9}]]
    }

    set final [lindex $after end 1]
    set first [expr {$count - 1}]
    while {$first > 0 && abs([lindex $after $first-1 1] - $final) <= $wakeTolerance} {
        incr first -1
    }
    if {$first == $count - 1} {
        error "last two holds differ by more than 0.5 mV; the record ends before the output settles"
    }

    set edge [lindex $after $first 0]
    return [dict create \
        time [expr {$edge + $::wave::holdDelay - $release}] \
        holds $count first $first edge $edge]
}

# WAKE-UP MARKED BY READY

# holds as wave::holds gives them, marks a boolean for each (ready high at its
# sample point). The last hold stands for the settled value, so the record must
# run on for some marked holds after the first.
proc settling::marked {holds marks release} {
    variable wakeTolerance
    if {[llength $marks] != [llength $holds]} {
        error "[llength $marks] ready levels for [llength $holds] holds"
    }
    set after {}
    set afterMarks {}
    foreach hold $holds mark $marks {
        if {[lindex $hold 0] > $release} {
            lappend after $hold
            lappend afterMarks $mark
        }
    }

    set first [lsearch -exact $afterMarks 1]
    if {$first < 0} {
        error [format "ready marks no hold after release at %.4g ns" [expr {$release * 1e9}]]
    }
    set late [lsearch -exact [lrange $afterMarks $first end] 0]
    if {$late >= 0} {
        set edge [lindex $after [expr {$first + $late}] 0]
        error [format "ready falls again at the hold at %.4g ns" [expr {$edge * 1e9}]]
    }
    if {[llength $after] - $first < 3} {
        error "[expr {[llength $after] - $first}] marked holds, need 3 to judge them against the last"
    }

    set final [lindex $after end 1]
    set worst 0.0
    foreach hold [lrange $after $first end] {
        set deviation [expr {abs([lindex $hold 1] - $final)}]
        if {$deviation > $wakeTolerance} {
            error [format "ready marks the hold at %.4g ns, %.3g mV from the settled value" \
                [expr {[lindex $hold 0] * 1e9}] [expr {$deviation * 1e3}]]
        }
        set worst [expr {max($worst, $deviation)}]
    }

    set edge [lindex $after $first 0]
    return [dict create \
        time [expr {$edge + $::wave::holdDelay - $release}] \
        first $first edge $edge error $worst]
}
