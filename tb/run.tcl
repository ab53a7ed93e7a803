set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb logs.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# BENCHES
# run, figure, sources (from the project's root unless absolute), compile options, run-time options
set benches {
    lifsha_tb       failures        {rtl/lifsha_ctrl.sv model/lifsha_model.sv tb/lifsha_tb.sv} {} {+noise=0}
    lifsha_reset_tb unknown_outputs {rtl/lifsha_ctrl.sv tb/lifsha_reset_tb.sv}                 {} {}
}

# The reset test runs on the gate netlist as well, which make ctrl builds
set netlist build/ctrl/lifsha_ctrl.v
if {![file isfile [file join $root $netlist]]} {
    puts stderr "no gate netlist $netlist: run make ctrl first"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the cell models of $netlist cannot be found"
    exit 1
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
lappend benches lifsha_reset_gates unknown_outputs \
    [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] $netlist tb/lifsha_reset_tb.sv] \
    {-DFUNCTIONAL -DUNIT_DELAY=#1} {}

proc run {log args} {
    if {[catch {exec {*}$args </dev/null >& $log} message]} {
        error "[lindex $args 0] failed, see $log: $message"
    }
}

proc simulate {name sources defines options} {
    global root work
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "no source $source"
        }
        lappend paths $path
    }
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $image $log
    run [file join $work $name.compile.log] iverilog -g2012 {*}$defines -o $image {*}$paths
    run $log vvp -n $image {*}$options
    return [logs::read $log]
}

# RUNS
set status 0
set figures {}
foreach {name figure sources defines options} $benches {
    if {[catch {
        set text [simulate $name $sources $defines $options]
        foreach line [logs::failed $text] {
            puts stderr "$name: $line"
        }
        set value [logs::figure $text $figure]
        puts stderr "$name: $figure $value"
        dict incr figures $figure $value
    } message]} {
        puts stderr "$name: $message"
        set status 1
    }
}

# A figure is printed only when every run behind it and beside it has passed
if {$status == 0} {
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
}
puts [exec tclsh [file join $root scripts cpu_time.tcl]]
exit $status
