package require Tcl 8.6

namespace eval wave {
    variable holdDelay 40e-9
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ENTRY PLUMBING

proc wave::main {name body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

proc wave::runFile {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Stricter than Tcl's own parser, which takes nan, inf and hex
proc wave::isNumber {text} {
    variable number
    regexp "^${number}\$" $text
}

proc wave::count {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what must be a whole number, got '$text'"
    }
    scan $text %d value
    return $value
}

proc wave::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# READING WRDATA

proc wave::load {path} {
    variable number
    set file [file tail $path]
    if {![file exists $path]} {
        error "$file not found in [file dirname $path]"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open $file: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set lineNumber 0
    set names {}
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $names] < 2} {
        error "$file has no header with a scale and a vector"
    }
    foreach name $names {
        if {[isNumber $name]} {
            error "$file header line is numbers, not vector names (wr_vecnames unset?)"
        }
    }

    set rows {}
    set width 0
    set first 1
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$first} {
            set width [llength $fields]
            set pattern "^\\s*${number}(?:\\s+${number}){[expr {$width - 1}]}\\s*\$"
            set first 0
        }
        if {![regexp $pattern $line]} {
            error "$file line $lineNumber is garbled: '[string trim $line]'"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$file has [llength $rows] data rows, need at least 2"
    }

    set columns [columnNames $file $names $width]
    set data [dict create file $file names $columns rows [llength $rows]]
    set index 0
    foreach name $columns {
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $index])}]
        }
        dict set data column $name $values
        incr index
    }

    set previous -Inf
    set rowNumber 0
    foreach t [lindex [dict get $data column] 1] {
        incr rowNumber
        if {$t < $previous} {
            error "$file scale [lindex $columns 0] goes backwards at data row $rowNumber"
        }
        set previous $t
    }
    return $data
}

# Current ngspice names a complex vector twice (re, im columns); older releases
# name it once over both columns. Both map to NAME:re and NAME:im.
proc wave::columnNames {file names width} {
    set count [llength $names]
    set columns {}
    if {$width == $count} {
        for {set i 0} {$i < $count} {incr i} {
            set name [lindex $names $i]
            if {$i > 0 && $name eq [lindex $names $i+1]} {
                lappend columns $name:re $name:im
                incr i
            } else {
                lappend columns $name
            }
        }
    } elseif {$width == 2 * $count - 1} {
        lappend columns [lindex $names 0]
        foreach name [lrange $names 1 end] {
            lappend columns $name:re $name:im
        }
    } else {
        error "$file header names $count vectors but rows have $width columns"
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        error "$file header repeats a vector name: $names"
    }
    return $columns
}

proc wave::column {data name} {
    if {![dict exists $data column $name]} {
        error "[dict get $data file] has no column '$name' (columns: [dict get $data names])"
    }
    return [dict get $data column $name]
}

proc wave::scale {data} {
    return [column $data [lindex [dict get $data names] 0]]
}

# INTERPOLATION

proc wave::at {data name t} {
    set times [scale $data]
    set values [column $data $name]
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error [format "%s: %s wanted at %.4g ns, outside the data (%.4g to %.4g ns)" \
            [dict get $data file] $name [expr {$t * 1e9}] \
            [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times $last] * 1e9}]]
    }

    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t0 == $t} {
        return [lindex $values $low]
    }
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# EDGES

proc wave::crossings {times values level direction} {
    if {$direction ni {falling rising}} {
        error "direction must be falling or rising, got '$direction'"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "falling"} {
            set hit [expr {$v0 >= $level && $v1 < $level}]
        } else {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        }
        if {$hit} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc wave::edges {data} {
    set clock [column $data clk]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high <= 0} {
        error "[dict get $data file]: clk never goes above 0 V"
    }
    set level [expr {$high / 2.0}]
    set times [scale $data]
    set falling [crossings $times $clock $level falling]
    if {[llength $falling] == 0} {
        error "[dict get $data file]: no falling edge of clk"
    }
    return [dict create level $level falling $falling \
        rising [crossings $times $clock $level rising]]
}

# HELD VALUES

# A hold whose sample point lies past the data is dropped: the run stops
# mid-hold. A hold that ends before its sample point means a broken clock.
proc wave::holds {data} {
    variable holdDelay
    column $data outd
    set edges [edges $data]
    set rising [dict get $edges rising]
    set stop [lindex [scale $data] end]

    set holds {}
    foreach edge [dict get $edges falling] {
        set end $stop
        foreach t $rising {
            if {$t > $edge} {
                set end $t
                break
            }
        }
        set sample [expr {$edge + $holdDelay}]
        if {$end < $sample && $end != $stop} {
            error [format "%s: hold at %.4g ns ends %.4g ns after its edge, before the sample point" \
                [dict get $data file] [expr {$edge * 1e9}] [expr {($end - $edge) * 1e9}]]
        }
        if {$sample > $stop} {
            continue
        }
        lappend holds [list $edge [at $data outd $sample] $end]
    }
    if {[llength $holds] == 0} {
        error "[dict get $data file]: no hold lasts to its sample point"
    }
    return $holds
}

# A column at each hold's sample point
proc wave::sampled {data name holds} {
    variable holdDelay
    column $data $name
    return [lmap hold $holds {at $data $name [expr {[lindex $hold 0] + $holdDelay}]}]
}

proc wave::largest {values} {
    if {[llength $values] == 0} {
        error "no values to take the largest magnitude of"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}
