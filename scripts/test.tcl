# make test: unit tests, then signoff run on every configuration in signoff/, the
# pending list and the time each bench took.

set status 0
set startedMs [clock milliseconds]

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
# The drawn cells are built once, and every configuration reads them.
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

banner "MDAC amplifier netlist"
if {[run tclsh scripts/amp_mdac.tcl] != 0} {
    puts stderr "test: MDAC amplifier netlist failed"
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
# signoff/lifsha.toml judges the whole SHA and takes most of the run, and its planted
# faults leave cores idle. Every other configuration judges one drawn block; they run
# beside it at the lowest priority, so that they take what it leaves, each into its own
# log, which is printed after it in name order.
set whole signoff/lifsha.toml
set besides {}
file mkdir build/test
foreach config $configs {
    if {$config eq $whole} {
        continue
    }
    set log build/test/[file rootname [file tail $config]].log
    set channel [open |[list sh -c {exec nice -n 19 signoff run "$1" >"$2" 2>&1} sh \
        $config $log] r]
    lappend besides $config $log $channel
}
if {$whole in $configs} {
    banner "signoff run $whole"
    if {[run signoff run $whole] != 0} {
        puts stderr "test: signoff run $whole failed"
        set status 1
    }
}
foreach {config log channel} $besides {
    set failed [catch {close $channel} message]
    banner "signoff run $config"
    if {[file exists $log]} {
        set text [open $log r]
        puts -nonewline [read $text]
        close $text
    } else {
        puts "test: $config left no log"
        set failed 1
    }
    if {$failed} {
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
# Every deck ends by printing its ngspice process's CPU time, and every command bench
# its own with that of its children, as "cpu time N s". A run is a log beside which
# signoff wrote its command line (run.log.cmd, command.log.cmd), and its wall time
# runs from there to the last log in its folder.

proc runLogs {folder} {
    set logs [glob -nocomplain -types f -directory $folder run.log command.log]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend logs {*}[runLogs $child]
    }
    return $logs
}

# spec/BENCH/... is a bench's own run; faults/FAULT/run/.../spec/BENCH/... is a
# bench rerun under a planted fault
proc benchLabel {parts} {
    set spec [lsearch -exact $parts spec]
    if {$spec < 0 || $spec + 1 >= [llength $parts] - 1} {
        return ""
    }
    set bench [lindex $parts $spec+1]
    if {[lindex $parts 0] eq "faults"} {
        return "$bench under [lindex $parts 1]"
    }
    return $bench
}

banner "bench time, summed over each bench's runs"
puts [format "%-36s %9s %9s %5s  %s" bench "cpu (s)" "wall (s)" runs "without a cpu line"]
foreach config $configs {
    set name [file rootname [file tail $config]]
    set base build/signoff/$name
    set table [dict create]
    foreach log [runLogs $base] {
        set folder [file dirname $log]
        if {![file exists $log.cmd]} {
            continue
        }
        set parts [file split [string range $folder [string length $base/] end]]
        set label [benchLabel $parts]
        if {$label eq ""} {
            continue
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set cpu ""
        regexp {cpu time ([0-9.]+) s \((?:ngspice|tclsh)\)} $text -> cpu
        set start [file mtime $log.cmd]
        set end $start
        foreach other [glob -nocomplain -directory $folder *.log] {
            set end [expr {max($end, [file mtime $other])}]
        }
        set wall [expr {$end - $start}]
        if {![dict exists $table $label]} {
            dict set table $label {0.0 0 0 0}
        }
        lassign [dict get $table $label] cpuSum wallSum runs missing
        if {$cpu eq ""} {
            incr missing
        } else {
            set cpuSum [expr {$cpuSum + $cpu}]
        }
        dict set table $label [list $cpuSum [expr {$wallSum + $wall}] [incr runs] $missing]
    }
    puts "$name:"
    foreach label [lsort [dict keys $table]] {
        lassign [dict get $table $label] cpuSum wallSum runs missing
        puts [format "  %-34s %9.0f %9d %5d  %s" $label $cpuSum $wallSum $runs \
            [expr {$missing ? $missing : "-"}]]
    }
}

# WHOLE RUN
# This process's own time and that of every child it has waited for, signoff and
# its simulations included
proc cpuSeconds {} {
    set channel [open /proc/[pid]/stat r]
    set text [string trim [read $channel]]
    close $channel
    regexp {^\d+ \(.*\) (.*)$} $text -> rest
    return [expr {[tcl::mathop::+ {*}[lrange $rest 11 14]] / 100.0}]
}
banner "whole run"
puts [format "wall %.1f min, cpu %.1f min" \
    [expr {([clock milliseconds] - $startedMs) / 60000.0}] [expr {[cpuSeconds] / 60.0}]]

# The unit tests' count closes the log.
banner "unit tests"
puts "unit: $unitSummary"
exit $status
