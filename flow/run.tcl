namespace eval flowreport {}

# REPORT PARSING

# report_worst_slack's line for one side, max (setup) or min (hold)
proc flowreport::worstSlack {text side} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^worst slack $side\\s+(\\S+)\\s*\$" $line -> value]} {
            continue
        }
        if {[regexp -nocase {inf|nan} $value]} {
            error "flowreport: no constrained path: $line"
        }
        if {![string is double -strict $value]} {
            error "flowreport: unparsed line: $line"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "flowreport: [llength $found] lines 'worst slack $side', need one"
    }
    return [lindex $found 0]
}

# The detailed router's last count, and the antenna check's last net count
proc flowreport::routeCounts {text} {
    set drc {}
    set antenna {}
    foreach line [split $text \n] {
        if {[regexp {DRT-0199\]\s+Number of violations = (.*)\.\s*$} $line -> value]} {
            set drc [count $value $line]
        } elseif {[regexp {ANT-0002\]\s+Found (.*) net violations\.\s*$} $line -> value]} {
            set antenna [count $value $line]
        }
    }
    if {$drc eq ""} {
        error "flowreport: no line 'Number of violations = N' from the detailed router"
    }
    if {$antenna eq ""} {
        error "flowreport: no line 'Found N net violations' from the antenna check"
    }
    return [dict create drc $drc antenna $antenna]
}

proc flowreport::count {value line} {
    if {![regexp {^\d+$} $value]} {
        error "flowreport: unparsed line: $line"
    }
    return [scan $value %d]
}

# Entries in the detailed router's DRC report; an empty report has none
proc flowreport::drcEntries {text} {
    set entries 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^\s*(srcs:|bbox = \(|$)} $line]} {
            error "flowreport: unparsed line in the DRC report: $line"
        }
    }
    return $entries
}

proc flowreport::worst {values} {
    tcl::mathfunc::min {*}$values
}

proc flowreport::readFile {path} {
    if {![file isfile $path]} {
        error "flowreport: missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# RUN

proc flowreport::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flowreport::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }

    if {[catch {exec tclsh scripts/ctrl_netlist.tcl 2>@1} message]} {
        puts stderr $message
        fail "the netlist was not built"
    }

    # A fresh folder each run, so that no result of an earlier run is read
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) flow] : "build/flow"}]
    file delete -force $work
    file mkdir $work
    set work [file normalize $work]

    # FLOW
    set start [clock seconds]
    set command [list make -C $work -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$root/flow/config.mk LIFSHA_ROOT=$root WORK_HOME=$work]
    if {[catch {exec {*}$command >& $work/flow.log} message]} {
        fail "the stock flow failed, see $work/flow.log"
    }
    set seconds [expr {[clock seconds] - $start}]

    set results $work/results/sky130hd/lifsha_ctrl/base
    set reports $work/reports/sky130hd/lifsha_ctrl/base
    set logs $work/logs/sky130hd/lifsha_ctrl/base
    foreach path [list $results/6_final.odb $results/6_final.spef] {
        if {![file isfile $path]} {
            fail "missing $path"
        }
    }

    # SLACK
    # The flow's own reports time both corners in one OpenROAD run; here each is loaded alone
    set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set setup {}
    set hold {}
    foreach {corner library} {slow ss_n40C_1v60 fast ff_n40C_1v95} {
        set script $work/slack_$corner.tcl
        set channel [open $script w]
        puts $channel [join [list \
            "read_liberty $libraries/sky130_fd_sc_hd__$library.lib" \
            "read_db $results/6_final.odb" \
            "read_sdc $root/flow/lifsha_ctrl.sdc" \
            "set_propagated_clock \[all_clocks\]" \
            "read_spef $results/6_final.spef" \
            "report_worst_slack -max -digits 4" \
            "report_worst_slack -min -digits 4" \
            "report_checks -path_delay min_max -group_path_count 3 -digits 3"] \n]
        close $channel
        set report $work/slack_$corner.rpt
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $report}]} {
            fail "openroad failed on the $corner corner, see $report"
        }
        if {[catch {
            set text [readFile $report]
            lappend setup [worstSlack $text max]
            lappend hold [worstSlack $text min]
        } message]} {
            fail "$message ($report)"
        }
        puts "setup_slack_${corner}_ns = [lindex $setup end]"
        puts "hold_slack_${corner}_ns = [lindex $hold end]"
    }

    # VIOLATIONS
    if {[catch {
        set counts [routeCounts [readFile $logs/5_2_route.log]]
        set entries [drcEntries [readFile $reports/5_route_drc.rpt]]
        if {$entries != [dict get $counts drc]} {
            error "flowreport: the DRC report has $entries entries, the router counted [dict get $counts drc]"
        }
    } message]} {
        fail $message
    }

    puts "flow_s = $seconds"
    puts "drc_violations = [dict get $counts drc]"
    puts "antenna_violations = [dict get $counts antenna]"
    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "violations = [expr {[dict get $counts drc] + [dict get $counts antenna]}]"
    puts [exec tclsh [file join $root scripts cpu_time.tcl]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flowreport::main
}
