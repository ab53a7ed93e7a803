set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here spectrum.tcl]

wave::main sfdr {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/sfdr.tcl SKIP N"
    }
    set skip [wave::count [lindex $argv 0] SKIP]
    set length [wave::count [lindex $argv 1] N]
    set data [wave::load [wave::runFile sfdr.dat]]

    set holds [wave::holds $data]
    if {[llength $holds] < $skip + $length} {
        error "[llength $holds] holds, need $skip to skip and $length to analyse"
    }
    set record {}
    foreach hold [lrange $holds $skip [expr {$skip + $length - 1}]] {
        lappend record [lindex $hold 1]
    }
    set result [spectrum::analyse $record]

    wave::figure sfdr_db [dict get $result sfdr]
    wave::figure sndr_db [dict get $result sndr]
}
