set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here settling.tcl]

# ONE RELEASE
# wake_ns runs to the first hold that ready marks; settled_ns to the first hold
# from which every hold stays within 0.5 mV, whatever ready says.
proc wakeRecord {path release} {
    set data [wave::load $path]
    set holds [wave::holds $data]
    set level [dict get [wave::edges $data] level]
    set marks [lmap value [wave::sampled $data ready $holds] {expr {$value > $level}}]

    set result [settling::marked $holds $marks $release]
    set settled [settling::wake $holds $release]
    set hold [list [dict get $result edge]]
    return [dict create \
        time [dict get $result time] \
        settled [dict get $settled time] \
        error [dict get $result error] \
        cm [wave::largest [wave::sampled $data cmerror [list $hold]]]]
}

# One release reads wake.dat. Several releases, one for each phase of the clock
# period, read wake0.dat, wake1.dat and so on; the figures are the worst of them.
wave::main wake {
    if {[llength $argv] < 1} {
        error "usage: tclsh meas/wake.tcl RELEASE_S \[RELEASE_S ...\]"
    }
    foreach word $argv {
        if {![wave::isNumber $word]} {
            error "usage: tclsh meas/wake.tcl RELEASE_S \[RELEASE_S ...\]"
        }
    }

    set results {}
    if {[llength $argv] == 1} {
        lappend results [wakeRecord [wave::runFile wake.dat] [expr {double([lindex $argv 0])}]]
    } else {
        set index 0
        foreach word $argv {
            lappend results [wakeRecord [wave::runFile wake$index.dat] [expr {double($word)}]]
            incr index
        }
        set index 0
        foreach result $results {
            wave::figure wake${index}_ns [expr {1e9 * [dict get $result time]}]
            wave::figure cm_first${index}_mv [expr {1e3 * [dict get $result cm]}]
            incr index
        }
    }

    foreach {figure key scale} {wake_ns time 1e9 settled_ns settled 1e9 cm_first_mv cm 1e3 marked_error_mv error 1e3} {
        set worst [tcl::mathfunc::max {*}[lmap result $results {dict get $result $key}]]
        wave::figure $figure [expr {$scale * $worst}]
    }
}
