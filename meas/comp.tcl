set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval comp {
    variable inputLead 1e-9         ;# input and reference, ahead of eval's rise
    variable readLead 1e-9          ;# decision, ahead of the next rise
    variable rampLength 8           ;# decisions in the shortest ramp segment
    variable minimumOverdrive 10e-3
    variable comparators {hi lo}
}

proc comp::ns {t} {
    format %.4g [expr {$t * 1e9}]
}

proc comp::mv {v} {
    format %.4g [expr {$v * 1e3}]
}

# DECISIONS

# One decision a rise of eval, read from q and qb just before the next rise, so a
# latch that loses its state in reset reads wrong. The last rise has no read point.
proc comp::decisions {data} {
    variable inputLead
    variable readLead
    variable comparators
    set file [dict get $data file]
    set times [wave::scale $data]
    set eval [wave::column $data eval]
    set high [tcl::mathfunc::max {*}$eval]
    if {$high <= 0} {
        error "$file: eval never goes above 0 V"
    }
    set level [expr {$high / 2.0}]
    set rises [wave::crossings $times $eval $level rising]
    if {[llength $rises] < 3} {
        error "$file has [llength $rises] rising edges of eval, need at least 3"
    }
    wave::column $data ind
    wave::column $data vref
    foreach name $comparators {
        wave::column $data $name
        wave::column $data ${name}b
    }

    set decisions {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set ahead [expr {$rise - $inputLead}]
        if {$ahead < [lindex $times 0]} {
            error "$file: eval rises at [ns $rise] ns, less than [ns $inputLead] ns into the data"
        }
        set decision [dict create rise $rise next $next \
            input [wave::at $data ind $ahead] vref [wave::at $data vref $ahead]]
        set read [expr {$next - $readLead}]
        foreach name $comparators {
            set q [wave::at $data $name $read]
            set qb [wave::at $data ${name}b $read]
            if {$q > $level && $qb < $level} {
                dict set decision $name 1
            } elseif {$q < $level && $qb > $level} {
                dict set decision $name 0
            } else {
                error [format "%s: %s and %sb are not complementary at %s ns (%.3g and %.3g V)" \
                    $file $name $name [ns $read] $q $qb]
            }
        }
        lappend decisions $decision
    }
    return [dict create level $level decisions $decisions]
}

# RAMP SEGMENTS

# Runs of decisions whose input moves one way, as lists of decision indices with the
# direction first. Equal inputs extend a run.
proc comp::runs {decisions} {
    set runs {}
    set direction 0
    set run {}
    set previous ""
    set index 0
    foreach decision $decisions {
        set input [dict get $decision input]
        if {$previous ne ""} {
            set step [expr {$input > $previous ? 1 : ($input < $previous ? -1 : 0)}]
            if {$step != 0 && $direction != 0 && $step != $direction} {
                lappend runs [list $direction {*}$run]
                set run [list [expr {$index - 1}]]
            }
            if {$step != 0} {
                set direction $step
            }
        }
        lappend run $index
        set previous $input
        incr index
    }
    if {$direction != 0} {
        lappend runs [list $direction {*}$run]
    }
    return $runs
}

# The crossing of one comparator in one ramp segment is the mean of the inputs on
# either side of its single flip
proc comp::crossing {file decisions name direction indices} {
    set sense [expr {$direction > 0 ? "rising" : "falling"}]
    set first [dict get [lindex $decisions [lindex $indices 0]] input]
    set last [dict get [lindex $decisions [lindex $indices end]] input]
    set where "the $sense ramp from [mv $first] to [mv $last] mV"
    set flips {}
    foreach before [lrange $indices 0 end-1] after [lrange $indices 1 end] {
        set old [dict get [lindex $decisions $before] $name]
        set new [dict get [lindex $decisions $after] $name]
        if {$old != $new} {
            lappend flips [list $before $after $new]
        }
    }
    if {[llength $flips] == 0} {
        error "$file: $name never switches in $where"
    }
    if {[llength $flips] > 1} {
        error "$file: $name flips [llength $flips] times in $where"
    }
    lassign [lindex $flips 0] before after new
    if {$new != ($direction > 0)} {
        set moves [expr {$direction > 0 ? "rises" : "falls"}]
        error "$file: $name goes to $new as the input $moves in $where"
    }
    set below [dict get [lindex $decisions $before] input]
    set above [dict get [lindex $decisions $after] input]
    return [expr {($below + $above) / 2.0}]
}

# THRESHOLDS

proc comp::thresholds {file decisions} {
    variable rampLength
    variable comparators
    set crossings [dict create]
    set vrefs {}
    foreach run [runs $decisions] {
        set direction [lindex $run 0]
        set indices [lrange $run 1 end]
        if {[llength $indices] < $rampLength} {
            continue
        }
        foreach name $comparators {
            dict lappend crossings $name,$direction [crossing $file $decisions $name $direction $indices]
        }
        foreach index $indices {
            lappend vrefs [dict get [lindex $decisions $index] vref]
        }
    }
    foreach direction {1 -1} sense {rising falling} {
        if {![dict exists $crossings [lindex $comparators 0],$direction]} {
            error "$file has no $sense ramp of $rampLength or more decisions"
        }
    }

    set vref [expr {[tcl::mathop::+ {*}$vrefs] / [llength $vrefs]}]
    if {$vref <= 0} {
        error "$file: vrefp is not above vrefn ([mv $vref] mV)"
    }
    set result [dict create vref $vref]
    foreach name $comparators sign {1 -1} {
        set up [mean [dict get $crossings $name,1]]
        set down [mean [dict get $crossings $name,-1]]
        set threshold [expr {($up + $down) / 2.0}]
        dict set result $name [dict create threshold $threshold \
            offset [expr {$threshold - $sign * $vref / 4.0}] hysteresis [expr {$up - $down}]]
    }
    return $result
}

proc comp::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# DECISION TIME

# From each rise of eval that flips a comparator by at least the minimum overdrive
# past its own threshold, to the later of q and qb crossing the half level
proc comp::delays {data decisions level thresholds} {
    variable minimumOverdrive
    variable comparators
    set file [dict get $data file]
    set times [wave::scale $data]
    set delays {}
    foreach previous [lrange $decisions 0 end-1] decision [lrange $decisions 1 end] {
        foreach name $comparators {
            set new [dict get $decision $name]
            if {$new == [dict get $previous $name]} {
                continue
            }
            set threshold [dict get $thresholds $name threshold]
            set input [dict get $decision input]
            set overdrive [expr {$new ? $input - $threshold : $threshold - $input}]
            if {$overdrive < $minimumOverdrive} {
                continue
            }
            set rise [dict get $decision rise]
            set latest $rise
            foreach column [list $name ${name}b] sense [expr {$new ? {rising falling} : {falling rising}}] {
                set edge ""
                foreach t [wave::crossings $times [wave::column $data $column] $level $sense] {
                    if {$t > $rise} {
                        set edge $t
                        break
                    }
                }
                if {$edge eq "" || $edge > [dict get $decision next]} {
                    error "$file: $column does not switch between [ns $rise] ns and the next rise of eval"
                }
                set latest [expr {max($latest, $edge)}]
            }
            lappend delays [list [expr {$latest - $rise}] $overdrive]
        }
    }
    if {[llength $delays] == 0} {
        error "$file: no decision flips a comparator with [mv $minimumOverdrive] mV overdrive"
    }
    return [lindex [lsort -real -decreasing -index 0 $delays] 0]
}

wave::main comp {
    if {[llength $argv] != 0} {
        error "usage: tclsh meas/comp.tcl"
    }
    set data [wave::load [wave::runFile comp.dat]]
    set file [dict get $data file]
    set found [comp::decisions $data]
    set decisions [dict get $found decisions]
    set thresholds [comp::thresholds $file $decisions]
    lassign [comp::delays $data $decisions [dict get $found level] $thresholds] delay overdrive

    set high [dict get $thresholds hi]
    set low [dict get $thresholds lo]
    set hysteresis [dict get $high hysteresis]
    if {abs([dict get $low hysteresis]) > abs($hysteresis)} {
        set hysteresis [dict get $low hysteresis]
    }
    wave::figure offset_mv [expr {1000 * max(abs([dict get $high offset]), abs([dict get $low offset]))}]
    wave::figure offset_hi_mv [expr {1000 * [dict get $high offset]}]
    wave::figure offset_lo_mv [expr {1000 * [dict get $low offset]}]
    wave::figure hysteresis_mv [expr {1000 * $hysteresis}]
    wave::figure delay_ns [expr {1e9 * $delay}]
    wave::figure delay_overdrive_mv [expr {1000 * $overdrive}]
}
