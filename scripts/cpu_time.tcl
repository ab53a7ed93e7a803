# Prints the CPU time of the process that called this script, ngspice from a deck's
# shell line or a command bench: user plus system time of the process and of the
# children it has waited for. A shell between the two is skipped.

proc stat {process} {
    set channel [open /proc/$process/stat r]
    set text [string trim [read $channel]]
    close $channel
    # the command name is in parentheses and may hold spaces
    if {![regexp {^\d+ \((.*)\) (.*)$} $text -> name rest]} {
        error "unreadable /proc/$process/stat"
    }
    return [list $name {*}$rest]
}

set process [lindex [stat [pid]] 2]
set fields [stat $process]
if {[lindex $fields 0] in {sh dash bash}} {
    set process [lindex $fields 2]
    set fields [stat $process]
}

# fields 14 to 17 of the file: utime, stime, cutime, cstime, in ticks of 100 Hz
set ticks [tcl::mathop::+ {*}[lrange $fields 12 15]]
puts [format "cpu time %.1f s (%s)" [expr {$ticks / 100.0}] [lindex $fields 0]]
