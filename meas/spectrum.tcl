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

# THIRD HARMONIC SPLIT
# The harmonic of a coherent record projected on -sin(3 (theta n + phi)), the phase
# of the cube of the fundamental M sin(theta n + phi), and on -cos(3 (theta n + phi)),
# each over M. A static transfer x + a3 x^3 reads a3 M^2/4 in phase; a tracking delay
# that grows with the square of the input reads negative in quadrature.
proc spectrum::thirdHarmonic {samples} {
    set count [llength $samples]
    set bin [dict get [analyse $samples] bin]
    set third [expr {(3 * $bin) % $count}]
    if {$third == 0 || 2 * $third == $count || $third == $bin || $third == $count - $bin} {
        error "third harmonic of bin $bin folds onto DC, Nyquist or the fundamental in $count points"
    }
    set pi [expr {acos(-1)}]
    set theta [expr {2 * $pi * $bin / $count}]

    set a 0.0
    set b 0.0
    set n 0
    foreach x $samples {
        set a [expr {$a + $x * cos($theta * $n)}]
        set b [expr {$b + $x * sin($theta * $n)}]
        incr n
    }
    set magnitude [expr {2.0 * hypot($a, $b) / $count}]
    set phase [expr {atan2($a, $b)}]

    set inPhase 0.0
    set quadrature 0.0
    set n 0
    foreach x $samples {
        set angle [expr {3 * ($theta * $n + $phase)}]
        set inPhase [expr {$inPhase + $x * sin($angle)}]
        set quadrature [expr {$quadrature + $x * cos($angle)}]
        incr n
    }
    return [dict create bin $bin \
        inphase [expr {-2.0 * $inPhase / $count / $magnitude}] \
        quadrature [expr {-2.0 * $quadrature / $count / $magnitude}]]
}
