set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory [file join $here meas] *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in [file join $here meas]"
    exit 1
}

set passed 0
set failed 0
foreach path $files {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output

    # A file that dies before its summary counts as one failure
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> good bad]} {
        incr passed $good
        incr failed $bad
    } else {
        puts "$name: no summary, counted as 1 failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
