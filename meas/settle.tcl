set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here settling.tcl]

wave::main settle {
    if {[llength $argv] != 0} {
        error "usage: tclsh meas/settle.tcl"
    }
    set data [wave::load [wave::runFile settle.dat]]
    set result [settling::longHold $data]

    wave::figure error_mv [expr {1000 * [dict get $result error]}]
    wave::figure offset_mv [expr {1000 * [dict get $result offset]}]
    wave::figure step_v [dict get $result step]
}
