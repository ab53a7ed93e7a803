package require Tcl 8.6
package require math::fourier

namespace eval spectrum {}

proc spectrum::powers {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "record has $count samples, need a power of 2 of at least 8"
    }
    set bins [math::fourier::dft $samples]

    # One-sided: bins 1..N/2-1 fold in their mirror, Nyquist stands alone
    set half [expr {$count / 2}]
    set powers [list 0.0]
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $bins $k] re im
        set weight [expr {$k == $half ? 1.0 : 2.0}]
        lappend powers [expr {$weight * ($re * $re + $im * $im)}]
    }
    return $powers
}

proc spectrum::analyse {samples} {
    set powers [powers $samples]
    set half [expr {[llength $powers] - 1}]

    set fundamental 1
    for {set k 2} {$k <= $half} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $fundamental]} {
            set fundamental $k
        }
    }
    set signal [lindex $powers $fundamental]
    if {$signal <= 0} {
        error "record has no tone"
    }

    set spur 0.0
    set rest 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $fundamental} {
            continue
        }
        set power [lindex $powers $k]
        set spur [expr {max($spur, $power)}]
        set rest [expr {$rest + $power}]
    }
    if {$spur <= 0} {
        error "record has nothing but the tone; SFDR is unbounded"
    }
    return [dict create bin $fundamental \
        sfdr [expr {10 * log10($signal / $spur)}] \
        sndr [expr {10 * log10($signal / $rest)}]]
}
