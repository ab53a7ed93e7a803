# noise_log.tcl: reads the log of benches/noise.sp, for meas/noise.tcl and
# scripts/noise_table.tcl.

namespace eval noise_log {}

# Returns a dict: devices (name total_uv flicker_uv), headroom (name vds vdsat id_ua),
# onoise_uv and total_uv (empty if absent), and extracted (1 where the bench said that
# the extracted amplifier's stages are not named). A device or headroom line that does
# not parse is an error.
proc noise_log::read {path} {
    set f [open $path]
    set lines [split [::read $f] \n]
    close $f

    set result [dict create devices {} headroom {} onoise_uv "" total_uv "" extracted 0]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            device {
                if {[llength $words] != 4 || ![allNumbers [lrange $words 2 end]]} {
                    error "unparsed device line: $line"
                }
                dict lappend result devices [lrange $words 1 end]
            }
            headroom {
                if {[llength $words] != 5 || ![allNumbers [lrange $words 2 end]]} {
                    error "unparsed headroom line: $line"
                }
                dict lappend result headroom [lrange $words 1 end]
            }
            onoise_uv - total_uv {
                dict set result [lindex $words 0] [lindex $words 2]
            }
            note: {
                if {[string match "*not available on the extracted*" $line]} {
                    dict set result extracted 1
                }
            }
        }
    }
    return $result
}

proc noise_log::allNumbers {values} {
    foreach value $values {
        if {![wave::isNumber $value]} {return 0}
    }
    return 1
}

# The thermal part of a device's noise: its total less its flicker, in power.
proc noise_log::thermal {total flicker} {
    return [expr {sqrt(max(0.0, $total * $total - $flicker * $flicker))}]
}
