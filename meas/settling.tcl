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
