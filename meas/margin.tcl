package require Tcl 8.6

namespace eval margin {}

proc margin::analyse {frequencies reals imaginaries stable} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "need at least 2 points of frequency, re and im, got $count"
    }
    if {$stable ni {0 1}} {
        error "open-loop stability must be 0 or 1, got '$stable'"
    }

    # LOG MAGNITUDE AND UNWRAPPED PHASE
    set pi [expr {acos(-1)}]
    set previousFrequency 0
    set previousPhase {}
    set logFrequency {}
    set logMagnitude {}
    set phase {}
    foreach f $frequencies re $reals im $imaginaries {
        if {$f <= $previousFrequency} {
            error "frequency must rise from above 0; got $f after $previousFrequency"
        }
        set previousFrequency $f
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "return ratio is exactly 0 at $f Hz"
        }
        set angle [expr {atan2($im, $re) * 180 / $pi}]
        if {$previousPhase ne ""} {
            set angle [expr {$angle - 360 * round(($angle - $previousPhase) / 360)}]
        }
        set previousPhase $angle
        lappend logFrequency [expr {log($f)}]
        lappend logMagnitude [expr {log($magnitude)}]
        lappend phase $angle
    }

    # EVERY CROSSING OF |T| = 1
    set crossings {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $logMagnitude $i]
        set b [lindex $logMagnitude $i+1]
        if {($a >= 0) == ($b >= 0)} {
            continue
        }
        set x [expr {$a / ($a - $b)}]
        set u0 [lindex $logFrequency $i]
        set p0 [lindex $phase $i]
        set f [expr {exp($u0 + $x * ([lindex $logFrequency $i+1] - $u0))}]
        set p [expr {$p0 + $x * ([lindex $phase $i+1] - $p0)}]

        # The margin is the angle from -1, so whole turns of phase are dropped. A loop
        # with right-half-plane poles turns its phase up instead of down, and the
        # unwrapped figure would otherwise read 360 deg too high.
        set pm [expr {180 + $p}]
        set pm [expr {$pm - 360 * ceil(($pm - 180) / 360.0)}]
        lappend crossings [list $f $pm]
    }
    if {[llength $crossings] == 0} {
        error "|T| never crosses 1 between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
    }

    set worst [lindex $crossings 0 1]
    foreach crossing $crossings {
        set worst [expr {min($worst, [lindex $crossing 1])}]
    }
    if {$stable} {
        set figure $worst
    } else {
        set figure [expr {-max(abs($worst), 1.0)}]
    }
    return [dict create figure $figure worst $worst crossings $crossings]
}
