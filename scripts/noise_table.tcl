# noise_table.tcl: writes the amplifier's device table from the noise bench's logs at
# the four corners, as reStructuredText for runs/noise_budget.rst.
# usage: tclsh scripts/noise_table.tcl RUNDIR
#   RUNDIR holds one folder a corner (tt ss_cold ss_hot ff_hot), each with the run.log
#   of benches/noise.sp on the schematic (signoff sim ... noise --schematic).

set corners {tt ss_cold ss_hot ff_hot}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/noise_table.tcl RUNDIR"
    exit 1
}
set dir [lindex $argv 0]

foreach corner $corners {
    set log [file join $dir $corner run.log]
    set f [open $log]
    set text [read $f]
    close $f
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words key name a b c
        if {($key eq "device" && [llength $words] == 4) || ($key eq "headroom" && [llength $words] == 5)} {
            foreach v [lrange $words 2 end] {
                if {![regexp "^${number}\$" $v]} {
                    puts stderr "$log: unparsed line: $line"
                    exit 1
                }
            }
            set data($key,$name,$corner) [lrange $words 2 end]
            set names($key,$name) 1
            incr found
        } elseif {$key in {onoise_uv total_uv} && $name eq "="} {
            set data($key,$corner) $a
        }
    }
    if {$found == 0 || ![info exists data(onoise_uv,$corner)] || ![info exists data(total_uv,$corner)]} {
        puts stderr "$log: no device table (is it a schematic run?)"
        exit 1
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
        set thermal [expr {sqrt(max(0.0, $total * $total - $flicker * $flicker))}]
        lappend cells [format "%.1f / %.1f / %.1f" $total $flicker $thermal]
    }
    puts [row $cells]
}
