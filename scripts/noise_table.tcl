# noise_table.tcl: writes the amplifier's device table from the noise bench's logs at
# the four corners, as reStructuredText for runs/noise_budget.rst.
# usage: tclsh scripts/noise_table.tcl RUNDIR
#   RUNDIR holds one folder a corner (tt ss_cold ss_hot ff_hot), each with the run.log
#   of benches/noise.sp on the schematic (signoff sim ... noise --schematic).

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wave.tcl]
source [file join $here .. meas noise_log.tcl]

set corners {tt ss_cold ss_hot ff_hot}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/noise_table.tcl RUNDIR"
    exit 1
}
set dir [lindex $argv 0]

foreach corner $corners {
    set log [file join $dir $corner run.log]
    if {[catch {noise_log::read $log} run]} {
        puts stderr "$log: $run"
        exit 1
    }
    if {[llength [dict get $run devices]] == 0 || ![wave::isNumber [dict get $run onoise_uv]]
            || ![wave::isNumber [dict get $run total_uv]]} {
        puts stderr "$log: no device table (is it a schematic run?)"
        exit 1
    }
    foreach key {devices headroom} kind {device headroom} {
        foreach entry [dict get $run $key] {
            set data($kind,[lindex $entry 0],$corner) [lrange $entry 1 end]
        }
    }
    foreach key {onoise_uv total_uv} {
        set data($key,$corner) [dict get $run $key]
    }
}

proc row {cells} {
    set out "   * - [lindex $cells 0]"
    foreach cell [lrange $cells 1 end] {
        append out "\n     - $cell"
    }
    return $out
}

# one device of each pair: the halves match to the printed digit
set pairs {xm0 xm1a xm2p xm3p xm4p xm5p xm6p xm7p xm8p xm9p xm10p xr1p xr2p}

# a table's title and its header row, one column a corner
proc table_head {title} {
    puts $title
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts [row [concat device $::corners]]
}

table_head "Vds above Vdsat (V), share of the output noise power (%) and drain current (uA),\none device of each pair"
foreach name $pairs {
    set cells [list $name]
    foreach corner $corners {
        lassign $data(device,$name,$corner) total flicker
        set share [format %.1f [expr {100.0 * ($total / $data(onoise_uv,$corner)) ** 2}]]
        if {[info exists data(headroom,$name,$corner)]} {
            lassign $data(headroom,$name,$corner) vds vdsat id
            lappend cells [format "%.3f / %s / %.0f" [expr {$vds - $vdsat}] $share $id]
        } else {
            lappend cells "-- / $share / --"
        }
    }
    puts [row $cells]
}
set cells [list "total_uv"]
foreach corner $corners {
    lappend cells [format %.1f $data(total_uv,$corner)]
}
puts [row $cells]
puts ""
table_head "Integrated output noise by device, uV (total / flicker / thermal)"
foreach name $pairs {
    set cells [list $name]
    foreach corner $corners {
        lassign $data(device,$name,$corner) total flicker
        set thermal [noise_log::thermal $total $flicker]
        lappend cells [format "%.1f / %.1f / %.1f" $total $flicker $thermal]
    }
    puts [row $cells]
}
