package require Tcl 8.6
package require json

namespace eval cellnet {
    # Body ties of the kit's cells
    variable supplies {VGND vss VNB vss VPB vdd VPWR vdd}
}

proc cellnet::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT PORT ORDER

# Returns a dict from subcircuit name to its ports, in order, for the names asked.
proc cellnet::kitPorts {path names} {
    set text [regsub -all {\n\+} [readFile $path] " "]
    set ports {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            continue
        }
        if {$name ni $names || [dict exists $ports $name]} {
            continue
        }
        set list {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend list $word
        }
        dict set ports $name $list
    }
    foreach name $names {
        if {![dict exists $ports $name]} {
            error "cellnet: no .subckt $name in $path"
        }
    }
    return $ports
}

# YOSYS NETLIST

# Reads one module of a Yosys JSON netlist as a dict: ports (name -> direction
# and bit), cells (name -> type and pin -> bit) and names (bit -> net name).
proc cellnet::readJson {path top} {
    set text [readFile $path]
    if {[catch {json::json2dict $text} design]} {
        error "cellnet: $path is not JSON: $design"
    }
    if {![dict exists $design modules $top]} {
        error "cellnet: no module $top in $path"
    }
    set module [dict get $design modules $top]
    foreach key {ports cells netnames} {
        if {![dict exists $module $key]} {
            error "cellnet: module $top in $path has no $key"
        }
    }

    set ports {}
    dict for {name port} [dict get $module ports] {
        set bits [dict get $port bits]
        if {[llength $bits] != 1} {
            error "cellnet: port $name is [llength $bits] bits wide; only scalar ports are written"
        }
        set bit [checkBit $bits "port $name"]
        dict set ports $name [dict create direction [dict get $port direction] bit $bit]
    }

    set cells {}
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {[string match {$*} $type]} {
            error "cellnet: cell $name is an unmapped $type"
        }
        set pins {}
        dict for {pin bits} [dict get $cell connections] {
            if {[llength $bits] != 1} {
                error "cellnet: pin $pin of $name is [llength $bits] bits wide"
            }
            dict set pins $pin [checkBit $bits "pin $pin of $name"]
        }
        dict set cells $name [dict create type $type pins $pins]
    }

    set names [netNames $ports [dict get $module netnames]]
    return [dict create ports $ports cells $cells names $names]
}

# Constants would need tie cells, which the netlist avoids. Yosys numbers nets
# from 2 and writes constants as "0", "1", "x" or "z", which the JSON reader
# can't tell from numbers.
proc cellnet::checkBit {bits where} {
    set bit [lindex $bits 0]
    if {![string is integer -strict $bit] || $bit < 2} {
        error "cellnet: $where is tied to the constant '$bit'"
    }
    return $bit
}

# A port keeps its name; otherwise a plain name beats a numbered one, then the
# first in order. Bus bits become name_index and numbered nets nN.
proc cellnet::netNames {ports netnames} {
    set choice {}
    dict for {name port} $ports {
        dict set choice [dict get $port bit] [list 0 $name]
    }
    foreach name [lsort [dict keys $netnames]] {
        set bits [dict get $netnames $name bits]
        set width [llength $bits]
        for {set i 0} {$i < $width} {incr i} {
            set bit [lindex $bits $i]
            if {![string is integer -strict $bit] || $bit < 2} {
                continue
            }
            if {[regexp {^_(\d+)_$} $name -> number]} {
                set candidate [list 2 n$number]
            } else {
                set plain [regsub -all {[^A-Za-z0-9_]} $name _]
                set candidate [list 1 [expr {$width > 1 ? "${plain}_$i" : $plain}]]
            }
            if {![dict exists $choice $bit] || [lindex $candidate 0] < [lindex [dict get $choice $bit] 0]} {
                dict set choice $bit $candidate
            }
        }
    }

    set names {}
    set used {}
    foreach {bit candidate} [lsort -integer -stride 2 $choice] {
        set name [lindex $candidate 1]
        if {[dict exists $used $name]} {
            error "cellnet: nets [dict get $used $name] and $bit both map to $name"
        }
        dict set used $name $bit
        dict set names $bit $name
    }
    return $names
}

# SPICE

proc cellnet::spice {netlist top portOrder kit comment {wireLoad 2f}} {
    variable supplies
    set ports [dict get $netlist ports]
    set names [dict get $netlist names]

    foreach name $portOrder {
        if {$name in {vdd vss}} {
            continue
        }
        if {![dict exists $ports $name]} {
            error "cellnet: $top has no port $name"
        }
    }
    dict for {name port} $ports {
        if {$name ni $portOrder} {
            error "cellnet: port $name is missing from the subcircuit's port list"
        }
    }

    set lines [list "* $comment" ".subckt $top [join $portOrder]" ""]
    set driven {}
    foreach name [lsort -dictionary [dict keys [dict get $netlist cells]]] {
        set cell [dict get $netlist cells $name]
        set type [dict get $cell type]
        set pins [dict get $cell pins]
        if {![dict exists $kit $type]} {
            error "cellnet: no port order for $type"
        }
        set nodes {}
        foreach port [dict get $kit $type] {
            if {[dict exists $pins $port]} {
                set bit [dict get $pins $port]
                if {![dict exists $names $bit]} {
                    error "cellnet: pin $port of $name is on an unnamed net"
                }
                lappend nodes [dict get $names $bit]
                dict set driven [dict get $names $bit] 1
            } elseif {[dict exists $supplies $port]} {
                lappend nodes [dict get $supplies $port]
            } else {
                error "cellnet: pin $port of $name ($type) is not connected"
            }
        }
        dict for {pin bit} $pins {
            if {$pin ni [dict get $kit $type]} {
                error "cellnet: $type has no pin $pin"
            }
        }
        set instance x[regsub -all {[^A-Za-z0-9_]} [string trim $name _] _]
        lappend lines "$instance [join $nodes] $type"
    }

    foreach name $portOrder {
        if {$name ni {vdd vss} && ![dict exists $driven $name]} {
            error "cellnet: port $name reaches no cell"
        }
    }

    if {$wireLoad ne ""} {
        lappend lines "" "* WIRE LOADS"
        set index 0
        foreach net [lsort -dictionary [dict keys $driven]] {
            lappend lines "cw[incr index] $net vss $wireLoad"
        }
    }
    lappend lines ".ends $top"
    return [join $lines \n]\n
}
