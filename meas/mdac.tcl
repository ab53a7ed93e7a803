set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here residue.tcl]

wave::main mdac {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/mdac.tcl SKIP COUNT"
    }
    set skip [wave::count [lindex $argv 0] SKIP]
    set count [wave::count [lindex $argv 1] COUNT]
    set data [wave::load [wave::runFile mdac.dat]]
    residue::print [residue::summary [residue::samples $data $skip $count]]
}
