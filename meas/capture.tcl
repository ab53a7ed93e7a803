set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval capture {
    variable readAhead 1e-9
}

proc capture::level {data name} {
    set high [tcl::mathfunc::max {*}[wave::column $data $name]]
    if {$high <= 0} {
        error "[dict get $data file]: $name never goes above 0 V"
    }
    return [expr {$high / 2.0}]
}

proc capture::next {times after} {
    foreach t $times {
        if {$t > $after} {
            return $t
        }
    }
    return ""
}

# CAPTURED AGAINST HELD

# The output is read 1 ns before each falling edge of capture and the next stage at
# the rising edge of its clear, which must come before capture rises again. A fall
# with no clear before the data ends is dropped: the run stops mid-track.
proc capture::errors {data skip} {
    variable readAhead
    set file [dict get $data file]
    set times [wave::scale $data]
    wave::column $data outd
    wave::column $data held

    set capture [wave::column $data capture]
    set level [level $data capture]
    set falls [wave::crossings $times $capture $level falling]
    set rises [wave::crossings $times $capture $level rising]
    set clears [wave::crossings $times [wave::column $data clear] [level $data clear] rising]

    if {[llength $falls] <= $skip} {
        error "$file has [llength $falls] falling edges of capture, need more than $skip"
    }

    set start [lindex $times 0]
    set results {}
    foreach fall [lrange $falls $skip end] {
        set clear [next $clears $fall]
        set rise [next $rises $fall]
        if {$clear eq "" && $rise eq ""} {
            continue
        }
        if {$clear eq "" || ($rise ne "" && $rise < $clear)} {
            error [format "%s: no clear between the fall of capture at %.4g ns and its next rise" \
                $file [expr {$fall * 1e9}]]
        }
        set sample [expr {$fall - $readAhead}]
        if {$sample < $start} {
            error [format "%s: capture falls at %.4g ns, less than 1 ns into the data" \
                $file [expr {$fall * 1e9}]]
        }
        set output [wave::at $data outd $sample]
        set captured [wave::at $data held $clear]
        lappend results [list $fall [expr {$captured - $output}]]
    }
    if {[llength $results] == 0} {
        error "$file: no capture is cleared within the data"
    }

    set worst [lindex $results 0 1]
    foreach result $results {
        if {abs([lindex $result 1]) > abs($worst)} {
            set worst [lindex $result 1]
        }
    }
    return [dict create worst $worst count [llength $results]]
}

wave::main capture {
    if {[llength $argv] != 1} {
        error "usage: tclsh meas/capture.tcl SKIP"
    }
    set skip [wave::count [lindex $argv 0] SKIP]
    set result [capture::errors [wave::load [wave::runFile capture.dat]] $skip]

    set worst [dict get $result worst]
    wave::figure error_mv [expr {1000 * abs($worst)}]
    wave::figure signed_mv [expr {1000 * $worst}]
    wave::figure holds [dict get $result count]
}
