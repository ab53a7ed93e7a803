package require Tcl 8.6
package require tcltest

namespace eval signals {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable meas [file join $root meas]
    variable high 1.8
    variable ramp 0.2e-9
    variable scratch {}
}

foreach library {wave spectrum linearity settling margin} {
    source [file join $signals::meas $library.tcl]
}

# SCRATCH FOLDERS

proc signals::folder {} {
    variable scratch
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $base lifsha-meas-[pid]-[llength $scratch]]
    file delete -force $path
    file mkdir $path
    lappend scratch $path
    return $path
}

proc signals::cleanup {} {
    variable scratch
    foreach path $scratch {
        file delete -force $path
    }
    set scratch {}
}

# WRDATA FILES

proc signals::write {path names rows} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
    return $path
}

# Uneven steps, with the given breakpoints added as ngspice adds source corners
proc signals::grid {stop step breakpoints} {
    set times {}
    set t 0.0
    set i 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * ($i % 2 ? 1.4 : 0.6)}]
        incr i
    }
    lappend times $stop
    foreach t $breakpoints {
        if {$t >= 0 && $t <= $stop} {
            lappend times $t
        }
    }
    return [lsort -real -unique $times]
}


# CLOCK

# Starts high; each toggle is a 0.2 ns ramp that crosses half level 0.1 ns in.
proc signals::level {toggles t} {
    variable high
    variable ramp
    set level $high
    foreach toggle $toggles {
        if {$t <= $toggle} {
            break
        }
        set target [expr {$level > 0 ? 0.0 : $high}]
        if {$t < $toggle + $ramp} {
            return [expr {$level + ($target - $level) * ($t - $toggle) / $ramp}]
        }
        set level $target
    }
    return $level
}

proc signals::toggles {period count} {
    set toggles {}
    for {set k 0} {$k < $count} {incr k} {
        lappend toggles [expr {$k * $period + $period / 2}] [expr {($k + 1) * $period}]
    }
    return $toggles
}

proc signals::breakpoints {toggles} {
    variable ramp
    set points {}
    foreach toggle $toggles {
        lappend points $toggle [expr {$toggle + $ramp}]
    }
    return $points
}

# Hold index and its edge (half-level crossing) at time t, or -1 in track
proc signals::hold {toggles t} {
    variable ramp
    set index 0
    foreach {fall rise} $toggles {
        set edge [expr {$fall + $ramp / 2}]
        if {$t < $edge} {
            break
        }
        if {$rise eq "" || $t < $rise + $ramp / 2} {
            return [list $index $edge]
        }
        incr index
    }
    return [list -1 0]
}

# CLOCKED RECORDS

# Columns time, clk, then what `command t index edge` returns for each point;
# index is the hold number (-1 in track) and edge its half-level crossing.
proc signals::clocked {path toggles stop step names command} {
    set rows {}
    foreach t [grid $stop $step [breakpoints $toggles]] {
        lassign [hold $toggles $t] index edge
        lappend rows [list $t [level $toggles $t] {*}[{*}$command $t $index $edge]]
    }
    return [write $path [list time clk {*}$names] $rows]
}

# outd ramps 1 mV/ns through each hold from its value minus 40 mV, so that
# only the point 40 ns after the falling edge reads the value itself.
proc signals::ramped {values t index edge} {
    if {$index < 0} {
        return -0.3
    }
    return [expr {[lindex $values $index] - 0.04 + 1e6 * ($t - $edge)}]
}

# One hold per value, 100 ns clock, ind held through each period. A list of
# common-mode errors adds a cmerror column that ramps through each hold as outd does.
# A list of marks (0 or 1 a hold) adds a ready column that changes at each falling
# clock edge and keeps its level through the next track phase.
proc signals::staircase {path values {inputs {}} {errors {}} {marks {}}} {
    set period 100e-9
    set count [llength $values]
    set toggles [toggles $period $count]
    set stop [expr {$count * $period}]
    set names outd
    if {$inputs ne ""} {
        lappend names ind
    }
    if {$errors ne ""} {
        lappend names cmerror
    }
    if {$marks ne ""} {
        lappend names ready
    }
    return [clocked $path $toggles $stop 0.5e-9 $names \
        [list signals::columns $values $inputs $errors $marks $period]]
}

# ind steps 20 ns after each falling edge, so a later read gets the next step
proc signals::columns {values inputs errors marks period t index edge} {
    variable high
    set row [list [ramped $values $t $index $edge]]
    if {$inputs ne ""} {
        set step [expr {min(int(($t + 30e-9) / $period), [llength $inputs] - 1)}]
        lappend row [lindex $inputs $step]
    }
    if {$errors ne ""} {
        lappend row [ramped $errors $t $index $edge]
    }
    if {$marks ne ""} {
        set last [expr {int(floor(($t - $period / 2) / $period))}]
        lappend row [expr {$last < 0 ? 0.0 : $high * [lindex $marks $last]}]
    }
    return $row
}

# Long last hold: hold 2 steps to low, hold 3 (350 to 750 ns) rises from low
# as step * (1 - exp(-t/tau)) + drift * t; track until stop after that.
proc signals::settle {path tau low step stop {drift 0.0}} {
    set toggles {50e-9 100e-9 150e-9 200e-9 250e-9 300e-9 350e-9 750e-9}
    return [clocked $path $toggles $stop 0.2e-9 outd [list signals::settleLevel $tau $low $step $drift]]
}

proc signals::settleLevel {tau low step drift t index edge} {
    switch -- $index {
        -1 {return 0.05}
        2 {return [expr {$low + 0.3 * exp(-($t - $edge) / 2e-9)}]}
        3 {return [expr {$low + $step * (1 - exp(-($t - $edge) / $tau)) + $drift * ($t - $edge)}]}
        default {return [expr {0.2 + 0.1 * $index}]}
    }
}

# TONE RECORD

# 64 points: 0.5 V tone in bin 5, spur at bin 15, and 29 small tones on the
# other bins below Nyquist that add up to the given noise level.
proc signals::tone {spurDbc {noiseDbc -62.0} {offset 1.0}} {
    set count 64
    set amplitude 0.5
    set pi [expr {acos(-1)}]
    set spur [expr {$amplitude * 10 ** ($spurDbc / 20.0)}]
    set others {}
    for {set k 1} {$k < 32} {incr k} {
        if {$k ni {5 15}} {
            lappend others $k
        }
    }
    set each [expr {$amplitude * sqrt(10 ** ($noiseDbc / 10.0) / [llength $others])}]

    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$offset + $amplitude * sin(2 * $pi * 5 * $n / $count)
            + $spur * sin(2 * $pi * 15 * $n / $count + 0.7)}]
        foreach k $others {
            set x [expr {$x + $each * cos(2 * $pi * $k * $n / $count + 1.3 * $k)}]
        }
        lappend samples $x
    }
    return $samples
}

proc signals::sndr {spurDbc noiseDbc} {
    expr {-10 * log10(10 ** ($spurDbc / 10.0) + 10 ** ($noiseDbc / 10.0))}
}

# LOOP GAINS

# log10|T| and phase in degrees piecewise linear in log10 f, 20 points a
# decade from 1 Hz to 10 GHz; the margin code interpolates the same way, so
# crossings inside a piece come out exact.
proc signals::loop {gainCorners phaseCorners} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 200} {incr i} {
        set u [expr {$i / 20.0}]
        set magnitude [expr {10 ** [piecewise $gainCorners $u]}]
        set angle [expr {[piecewise $phaseCorners $u] * $pi / 180}]
        lappend frequencies [expr {10 ** $u}]
        lappend reals [expr {$magnitude * cos($angle)}]
        lappend imaginaries [expr {$magnitude * sin($angle)}]
    }
    return [list $frequencies $reals $imaginaries]
}

proc signals::piecewise {corners u} {
    foreach {u0 y0} [lrange $corners 0 end-2] {u1 y1} [lrange $corners 2 end] {
        if {$u <= $u1} {
            return [expr {$y0 + ($y1 - $y0) * ($u - $u0) / ($u1 - $u0)}]
        }
    }
    return [lindex $corners end]
}

proc signals::writeLoop {path loop} {
    set rows {}
    foreach f [lindex $loop 0] re [lindex $loop 1] im [lindex $loop 2] {
        lappend rows [list $f $re $im]
    }
    return [write $path {frequency re im} $rows]
}

# ENTRY SCRIPTS

# Runs meas/SCRIPT.tcl with SIGNOFF_DIR set to folder (unset when empty);
# returns exit code, stdout and stderr.
proc signals::run {folder script args} {
    variable meas
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set capture [file join [folder] capture]
    file mkdir $capture
    set out [file join $capture out]
    set err [file join $capture err]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $meas $script.tcl] {*}$args >$out 2>$err}]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved

    set result [list $code]
    foreach path [list $out $err] {
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc signals::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
