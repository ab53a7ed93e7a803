set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here settling.tcl]

# One release reads wake.dat. Several releases, one for each phase of the clock
# period, read wake0.dat, wake1.dat and so on, and the figure is the latest.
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
        wave::figure wake_ns [expr {1e9 * [dict get $result time]}]
        wave::figure holds [dict get $result holds]
    } else {
        set latest {}
        set times {}
        set index 0
        foreach word $argv {
            set release [expr {double($word)}]
            set data [wave::load [wave::runFile wake$index.dat]]
            set time [dict get [settling::wake [wave::holds $data] $release] time]
            lappend times [expr {1e9 * $time}]
            if {$latest eq "" || $time > $latest} {
                set latest $time
            }
            incr index
        }
        set index 0
        foreach time $times {
            wave::figure wake${index}_ns $time
            incr index
        }
        wave::figure wake_ns [expr {1e9 * $latest}]
    }
}
