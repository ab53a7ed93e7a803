set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here settling.tcl]

# Common-mode error at the first settled hold, as a magnitude
proc firstCommonMode {data result} {
    set hold [list [dict get $result edge]]
    return [wave::largest [wave::sampled $data cmerror [list $hold]]]
}

# One release reads wake.dat. Several releases, one for each phase of the clock
# period, read wake0.dat, wake1.dat and so on; the wake-up time is the latest of
# them and the common-mode error the largest.
wave::main wake {
    if {[llength $argv] < 1} {
        error "usage: tclsh meas/wake.tcl RELEASE_S \[RELEASE_S ...\]"
    }
    foreach word $argv {
        if {![wave::isNumber $word]} {
            error "usage: tclsh meas/wake.tcl RELEASE_S \[RELEASE_S ...\]"
        }
    }

    if {[llength $argv] == 1} {
        set release [expr {double([lindex $argv 0])}]
        set data [wave::load [wave::runFile wake.dat]]
        set result [settling::wake [wave::holds $data] $release]
        set cmError [firstCommonMode $data $result]
        wave::figure wake_ns [expr {1e9 * [dict get $result time]}]
        wave::figure cm_first_mv [expr {1000 * $cmError}]
        wave::figure holds [dict get $result holds]
    } else {
        set latest {}
        set times {}
        set cmErrors {}
        set index 0
        foreach word $argv {
            set release [expr {double($word)}]
            set data [wave::load [wave::runFile wake$index.dat]]
            set result [settling::wake [wave::holds $data] $release]
            set time [dict get $result time]
            lappend times [expr {1e9 * $time}]
            lappend cmErrors [firstCommonMode $data $result]
            if {$latest eq "" || $time > $latest} {
                set latest $time
            }
            incr index
        }
        set index 0
        foreach time $times cmError $cmErrors {
            wave::figure wake${index}_ns $time
            wave::figure cm_first${index}_mv [expr {1000 * $cmError}]
            incr index
        }
        wave::figure wake_ns [expr {1e9 * $latest}]
        wave::figure cm_first_mv [expr {1000 * [wave::largest $cmErrors]}]
    }
}
