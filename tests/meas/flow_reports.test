package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow run.tcl]
set cases [file join $root tests cases]

proc caseText {name} {
    flowreport::readFile [file join $::cases $name]
}

# SLACK

test slack-sides {setup and hold read from their own lines} -body {
    set text [caseText flow_slack.rpt]
    list [flowreport::worstSlack $text max] [flowreport::worstSlack $text min]
} -result {8.7029 0.4838}

test slack-negative {a negative slack keeps its sign} -body {
    flowreport::worstSlack "worst slack max -0.3120\nworst slack min 0.2" max
} -result -0.3120

test slack-worst-both-orders {the smaller slack wins in either order} -body {
    list [flowreport::worst {0.4838 0.1091}] [flowreport::worst {0.1091 0.4838}] \
        [flowreport::worst {-0.2 0.3}] [flowreport::worst {0.3 -0.2}]
} -result {0.1091 0.1091 -0.2 -0.2}

test slack-missing {a report without the hold line fails} -body {
    flowreport::worstSlack [string map {"worst slack min 0.4838" ""} [caseText flow_slack.rpt]] min
} -returnCodes error -result {flowreport: 0 lines 'worst slack min', need one}

test slack-twice {two lines for one side fail} -body {
    flowreport::worstSlack "worst slack max 1.0\nworst slack max 2.0" max
} -returnCodes error -result {flowreport: 2 lines 'worst slack max', need one}

test slack-garbled {a garbled number fails} -body {
    flowreport::worstSlack [string map {8.7029 8.70.29} [caseText flow_slack.rpt]] max
} -returnCodes error -result {flowreport: unparsed line: worst slack max 8.70.29}

test slack-unconstrained {no constrained path fails} -body {
    flowreport::worstSlack "worst slack max INF" max
} -returnCodes error -result {flowreport: no constrained path: worst slack max INF}

# VIOLATIONS

test route-last-count {the router's last count and the antenna check's last} -body {
    flowreport::routeCounts [caseText flow_route.log]
} -result {drc 2 antenna 1}

test route-no-router {a log without the router's count fails} -body {
    flowreport::routeCounts [regsub -all -line {^.*DRT-0199.*$} [caseText flow_route.log] ""]
} -returnCodes error -result {flowreport: no line 'Number of violations = N' from the detailed router}

test route-no-antenna {a log without the antenna check fails} -body {
    flowreport::routeCounts [regsub -all -line {^.*ANT-0002.*$} [caseText flow_route.log] ""]
} -returnCodes error -result {flowreport: no line 'Found N net violations' from the antenna check}

test route-garbled {a garbled count fails} -body {
    flowreport::routeCounts [string map {"= 2." "= 2x."} [caseText flow_route.log]]
} -returnCodes error -result {flowreport: unparsed line: [INFO DRT-0199]   Number of violations = 2x.}

test drc-entries {each entry counts once} -body {
    flowreport::drcEntries [caseText flow_drc.rpt]
} -result 2

test drc-empty {an empty report has no entry} -body {
    flowreport::drcEntries ""
} -result 0

test drc-garbled {a line of no known kind fails} -body {
    flowreport::drcEntries "[caseText flow_drc.rpt]  violation: Short\n"
} -returnCodes error -result {flowreport: unparsed line in the DRC report:   violation: Short}

test report-missing {a missing report fails} -body {
    flowreport::readFile [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {flowreport: missing report *no_such.rpt}

cleanupTests
