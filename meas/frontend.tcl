set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here residue.tcl]
source [file join $here settling.tcl]

# The stair's residues, then the SHA's settling in settle's pattern, whose long hold
# ends the record
wave::main frontend {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/frontend.tcl SKIP COUNT"
    }
    set skip [wave::count [lindex $argv 0] SKIP]
    set count [wave::count [lindex $argv 1] COUNT]
    set data [wave::load [wave::runFile frontend.dat]]
    set summary [residue::summary [residue::samples $data $skip $count]]
    set settle [settling::longHold $data]

    residue::print $summary
    wave::figure settle_error_mv [expr {1000 * [dict get $settle error]}]
    wave::figure settle_step_v [dict get $settle step]
}
