package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tb logs.tcl]

proc caseText {name} {
    logs::read [file join $::root tests cases logic $name.log]
}

proc caseFigure {name figure} {
    logs::figure [caseText $name] $figure
}

# KNOWN LOGS

test logic-1 {passing bench log reads zero failures} -body {
    caseFigure bench_pass failures
} -result 0

test logic-2 {failing bench log reads its count} -body {
    caseFigure bench_fail failures
} -result 18

test logic-3 {reset logs read both counts} -body {
    list [caseFigure reset_pass unknown_outputs] [caseFigure reset_fail unknown_outputs]
} -result {0 4}

test logic-4 {each log holds only its own figure} -body {
    caseFigure reset_fail failures
} -returnCodes error -result {no line 'failures = N'}

test logic-5 {failed checks are listed, notes are not} -body {
    set lines [logs::failed [caseText bench_fail]]
    list [llength $lines] [lindex $lines 0] [llength [logs::failed [caseText bench_pass]]] \
        [llength [logs::failed [caseText reset_fail]]]
} -result {18 {FAIL at 1650.000 ns: ready rose on hold edge 4 after the lift at 1300.000 ns, expected 5} 0 4}

# BROKEN LOGS

test logic-6 {missing figure line fails} -body {
    caseFigure bench_missing failures
} -returnCodes error -result {no line 'failures = N'}

test logic-7 {garbled figure line fails} -body {
    caseFigure bench_garbled failures
} -returnCodes error -result {unparsed line: failures = 0x}

test logic-8 {figure line without spaces fails} -body {
    caseFigure bench_unspaced failures
} -returnCodes error -result {unparsed line: failures=0}

test logic-9 {negative count fails} -body {
    caseFigure bench_negative failures
} -returnCodes error -result {unparsed line: failures = -18}

test logic-10 {trailing words after the count fail} -body {
    caseFigure reset_garbled unknown_outputs
} -returnCodes error -result {unparsed line: unknown_outputs = 4 of 1431}

test logic-11 {repeated figure line fails} -body {
    caseFigure bench_repeated failures
} -returnCodes error -result {2 lines 'failures = N'}

test logic-12 {log without finish fails} -body {
    caseFigure bench_unfinished failures
} -returnCodes error -result {the simulation ended without $finish}

test logic-13 {missing log fails} -body {
    caseFigure no_such_log failures
} -returnCodes error -match glob -result {no log */no_such_log.log}

# COMMAND BENCH

test logic-14 {missing simulator fails with no figure printed} -body {
    set folder [makeDirectory logic-run]
    set saved [array get ::env]
    set ::env(PATH) /nonexistent
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $::root tb run.tcl] 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [regexp -line {^\w+ = } $output] [regexp {iverilog} $output]
} -result {1 0 1}

cleanupTests
