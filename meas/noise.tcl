# noise.tcl: reads the noise bench's log and prints, on the schematic, the amplifier's
# largest output-noise contributors by device (flicker and thermal apart) and the
# smallest Vds above Vdsat of its current sources, cascodes and gain devices.
# usage: tclsh meas/noise.tcl  (after each run of benches/noise.sp)

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here noise_log.tcl]

# Prints the ten largest contributors and the smallest Vds above Vdsat.
proc report {devices headroom onoise log} {
    if {[llength $devices] == 0 || [llength $headroom] == 0} {
        error "no device or headroom lines in $log"
    }
    if {![wave::isNumber $onoise] || $onoise <= 0} {
        error "onoise_uv not read from $log"
    }

    # largest first, each with its share of the output noise power
    puts [format "%-8s %9s %9s %9s %7s" device total_uv flick_uv therm_uv share]
    foreach entry [lrange [lsort -real -decreasing -index 1 $devices] 0 9] {
        lassign $entry name total flicker
        set thermal [noise_log::thermal $total $flicker]
        set share [expr {100.0 * ($total / $onoise) ** 2}]
        puts [format "%-8s %9.1f %9.1f %9.1f %6.1f%%" $name $total $flicker $thermal $share]
    }

    set least ""
    foreach entry $headroom {
        lassign $entry name vds vdsat
        set margin [expr {$vds - $vdsat}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set where $name
        }
    }
    puts "smallest Vds above Vdsat: $where"
    wave::figure headroom_min_v $least
}

wave::main noise {
    if {[llength $argv] != 0} {
        error "usage: tclsh meas/noise.tcl"
    }
    set log [wave::runFile run.log]
    set run [noise_log::read $log]
    set devices [dict get $run devices]

    if {[dict get $run extracted]} {
        if {[llength $devices] != 0} {
            error "device lines on a run that names no stages"
        }
        puts "noise: the extracted amplifier renames its devices, so no device table"
    } else {
        report $devices [dict get $run headroom] [dict get $run onoise_uv] $log
    }
}
