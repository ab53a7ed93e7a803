# make test: unit tests, then signoff run on every configuration in signoff/, the
# pending list and the time each bench took.

set status 0

proc banner {text} {
    puts "\n== $text"
}

proc run {args} {
    # Streams the command's output, keeps its last line and returns its exit code.
    set channel [open |[list {*}$args 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        set ::lastLine $line
    }
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            puts stderr $message
            return 1
        }
        return $code
    }
    return 0
}

# BUILD
# Only the amplifier core's GDS is built; both configurations read it.
banner "layout"
if {[run tclsh scripts/layout.tcl] != 0} {
    puts stderr "test: layout failed"
    set status 1
}

banner "logic netlist"
if {[run tclsh scripts/ctrl_netlist.tcl] != 0} {
    puts stderr "test: logic netlist failed"
    set status 1
}

# UNIT TESTS
banner "unit tests"
set lastLine ""
if {[run tclsh tests/run.tcl] != 0} {
    puts stderr "test: unit tests failed"
    set status 1
}
set unitSummary $lastLine

# SIGNOFF
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts stderr "test: no configuration in signoff/"
    exit 1
}
foreach config $configs {
    banner "signoff run $config"
    if {[run signoff run $config] != 0} {
        puts stderr "test: signoff run $config failed"
        set status 1
    }
}

# PENDING
banner "signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending r]
    puts -nonewline [read $channel]
    close $channel
} else {
    puts stderr "test: signoff/pending is missing"
    set status 1
}

# BENCH TIME
# Each run is one ngspice thread in its own folder, started when run.log.cmd is
# written and finished when its last log is written.
banner "bench time, summed over each bench's runs (s)"
foreach config $configs {
    set name [file rootname [file tail $config]]
    set spec build/signoff/$name/spec
    foreach bench [lsort [glob -nocomplain -types d -directory $spec -tails *]] {
        set total 0
        set runs 0
        foreach folder [glob -nocomplain -types d -directory $spec/$bench *] {
            if {![file exists $folder/run.log.cmd]} {
                continue
            }
            set start [file mtime $folder/run.log.cmd]
            set end $start
            foreach log [glob -nocomplain -directory $folder *.log] {
                set end [expr {max($end, [file mtime $log])}]
            }
            incr total [expr {$end - $start}]
            incr runs
        }
        puts [format "%-10s %6d s in %3d runs" $bench $total $runs]
    }
}

# The unit tests' count closes the log.
banner "unit tests"
puts "unit: $unitSummary"
exit $status
