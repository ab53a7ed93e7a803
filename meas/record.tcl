package require Tcl 8.6

namespace eval record {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Held values of a model record ("edge_ns outd", one hold a line), skip warm-up holds
# and take count
proc record::values {path skip count} {
    variable number
    set file [file tail $path]
    if {![file exists $path]} {
        error "$file not found in [file dirname $path]"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    if {[string trim [lindex $lines 0]] ne "edge_ns outd"} {
        error "$file does not start with the header 'edge_ns outd'"
    }
    set edges {}
    set values {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {![regexp "^\\s*(${number})\\s+(${number})\\s*\$" $line -> edge value]} {
            error "$file line $lineNumber is garbled: '[string trim $line]'"
        }
        if {[llength $edges] > 0 && $edge <= [lindex $edges end]} {
            error "$file line $lineNumber: hold edge $edge ns does not follow [lindex $edges end] ns"
        }
        lappend edges $edge
        lappend values [expr {double($value)}]
    }
    if {[llength $values] < $skip + $count} {
        error "$file has [llength $values] holds, need $skip to skip and $count to analyse"
    }
    return [lrange $values $skip [expr {$skip + $count - 1}]]
}
