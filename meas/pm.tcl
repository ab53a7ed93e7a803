set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here margin.tcl]

proc readStability {path} {
    set file [file tail $path]
    if {![file exists $path]} {
        error "$file not found in [file dirname $path]"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set flags {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![wave::isNumber $value] || ($value != 0 && $value != 1)} {
            error "$file line $lineNumber is garbled: '[string trim $line]'"
        }
        dict set flags $name [expr {$value == 1}]
    }
    foreach name {dm_stable cm_stable} {
        if {![dict exists $flags $name]} {
            error "$file has no $name line"
        }
    }
    return $flags
}

proc loopMargin {path stable} {
    set data [wave::load $path]
    return [margin::analyse [wave::scale $data] [wave::column $data re] \
        [wave::column $data im] $stable]
}

wave::main pm {
    if {[llength $argv] != 0} {
        error "usage: tclsh meas/pm.tcl"
    }
    set flags [readStability [wave::runFile stability.dat]]
    set hold [loopMargin [wave::runFile hold.dat] [dict get $flags dm_stable]]
    set output [loopMargin [wave::runFile dm.dat] [dict get $flags dm_stable]]
    set cm [loopMargin [wave::runFile cm.dat] [dict get $flags cm_stable]]

    # The differential margin is the worse of the two breaks
    set dmFigure [expr {min([dict get $hold figure], [dict get $output figure])}]

    wave::figure dm_pm_deg $dmFigure
    wave::figure hold_pm_deg [dict get $hold figure]
    wave::figure output_pm_deg [dict get $output figure]
    wave::figure cm_pm_deg [dict get $cm figure]
    wave::figure hold_crossings [llength [dict get $hold crossings]]
    wave::figure output_crossings [llength [dict get $output crossings]]
    wave::figure cm_crossings [llength [dict get $cm crossings]]
    wave::figure hold_ugf_mhz [expr {[lindex [dict get $hold crossings] 0 0] / 1e6}]
}
