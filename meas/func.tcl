set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here linearity.tcl]

wave::main func {
    if {[llength $argv] != 1} {
        error "usage: tclsh meas/func.tcl SKIP"
    }
    set skip [wave::count [lindex $argv 0] SKIP]
    set data [wave::load [wave::runFile func.dat]]
    wave::column $data ind
    wave::column $data cmerror

    set holds [lrange [wave::holds $data] $skip end]
    if {[llength $holds] < 5} {
        error "[llength $holds] holds after skipping $skip, need 5"
    }

    # STAIRCASE AGAINST HELD VALUES
    set inputs {}
    set outputs {}
    foreach hold $holds {
        lassign $hold edge held
        lappend inputs [wave::at $data ind $edge]
        lappend outputs $held
    }
    set line [linearity::fit $inputs $outputs]

    # COMMON MODE AT THE SAME INSTANTS
    set cmError [wave::largest [wave::sampled $data cmerror $holds]]

    wave::figure gain [dict get $line gain]
    wave::figure offset_mv [expr {1000 * [dict get $line offset]}]
    wave::figure inl_lsb [dict get $line inl]
    wave::figure cm_error_mv [expr {1000 * $cmError}]
    wave::figure holds [llength $holds]
}
