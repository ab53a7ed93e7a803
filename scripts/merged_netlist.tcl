# make layout: the simulated netlist of the drawn core, from Magic's merged extraction
# (scripts/extract.tcl), with the schematic's name, ports and net names.
#
# A merged transistor keeps its finger width and gets mult beside m, because the kit
# scales its mismatch by 1/sqrt(l*w*mult) and copies made with m share one draw. Magic
# writes the first finger's junction areas on a merged line, so the areas are summed
# from the finger-by-finger netlist of the same extraction and divided by m.

set cell lifsha_amp
set schematic spice/$cell.spice
set folder build/extracted_merged
set fingersPath $folder/magic/$cell.fingers.spice
set mergedPath $folder/magic/$cell.merged.spice
set output $folder/$cell.spice

proc fail {message} {
    puts stderr "merged_netlist: $message"
    exit 1
}

# READING
# Returns the subcircuit's ports and its element lines, continuations joined and
# comments dropped.
proc read_netlist {path} {
    if {![file readable $path] || [file size $path] == 0} {fail "$path is missing or empty"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {fail "$path starts with a continuation"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports ""
    set elements {}
    set ended 0
    foreach line $lines {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set ports [lrange $line 2 end]
        } elseif {$word eq ".ends"} {
            set ended 1
        } elseif {[string index $word 0] in {x c}} {
            lappend elements $line
        }
    }
    if {$ports eq "" || !$ended} {fail "$path holds no complete subcircuit"}
    return [list $ports $elements]
}

# An X line as a dictionary: name, nets, model, kind and parameters (lower case).
proc parse_device {line} {
    set index [lsearch -glob $line sky130_fd_pr__*]
    if {$index < 2} {fail "no kit model in: $line"}
    set model [lindex $line $index]
    switch -glob $model {
        *__nfet_01v8 - *__pfet_01v8 {set kind mos; set count 4}
        *__cap_mim_m3_1 {set kind mim; set count 2}
        *__res_high_po* {set kind res; set count 3}
        default {fail "unexpected model $model"}
    }
    set nets [lrange $line 1 [expr {$index - 1}]]
    if {[llength $nets] != $count} {fail "$count nets expected in: $line"}
    set parameters [dict create m 1]
    foreach pair [lrange $line [expr {$index + 1}] end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $pair -> key value]} {fail "bad parameter $pair in: $line"}
        if {![string is double -strict $value]} {fail "bad value $pair in: $line"}
        dict set parameters [string tolower $key] $value
    }
    if {$kind eq "res" && ![dict exists $parameters w]} {
        if {![regexp {_(\d)p(\d+)$} $model -> units decimals]} {fail "no width for $model"}
        dict set parameters w $units.$decimals
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {fail "no $key in: $line"}
    }
    return [dict create name [lindex $line 0] nets $nets model $model kind $kind \
        parameters $parameters]
}

proc indices {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {lappend result $i}
    return $result
}

proc parameter {device key} {
    return [dict get $device parameters $key]
}

proc same {a b} {
    return [expr {abs($a - $b) <= 0.005 * max(abs($a), abs($b), 1e-9)}]
}

# A device whose terminals are all on one net is a dummy.
proc shorted {device} {
    return [expr {[llength [lsort -unique [dict get $device nets]]] == 1}]
}

lassign [read_netlist $schematic] schematicPorts schematicLines
lassign [read_netlist $fingersPath] fingerPorts fingerLines
lassign [read_netlist $mergedPath] mergedPorts mergedLines

if {[lsort $mergedPorts] ne [lsort $schematicPorts]} {
    fail "ports differ, layout: $mergedPorts, schematic: $schematicPorts"
}
if {[lsort $fingerPorts] ne [lsort $mergedPorts]} {fail "the two extractions differ in their ports"}

set schematicDevices [lmap line $schematicLines {parse_device $line}]
set fingers {}
foreach line $fingerLines {
    if {[string match -nocase x* $line]} {lappend fingers [parse_device $line]}
}
set merged {}
set capacitors {}
foreach line $mergedLines {
    if {[string match -nocase x* $line]} {
        lappend merged [parse_device $line]
    } else {
        if {[llength $line] != 4} {fail "bad capacitor line: $line"}
        lappend capacitors [lrange $line 1 end]
    }
}
if {[llength $merged] == 0} {fail "$mergedPath holds no device"}

# JUNCTION AREAS
# Fingers and merged lines are pooled by model, size, gate, bulk and the unordered pair
# of channel nets; each net's areas are summed over the pool.
proc pool_key {device} {
    lassign [dict get $device nets] drain gate source bulk
    return [list [dict get $device model] [parameter $device w] [parameter $device l] \
        $gate $bulk [lsort [list $drain $source]]]
}

foreach device $fingers {
    if {[dict get $device kind] ne "mos"} continue
    set key [pool_key $device]
    lassign [dict get $device nets] drain gate source
    incr fingerCount($key)
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        set slot [list $key $net]
        if {![info exists areaSum($slot)]} {lassign {0.0 0.0} areaSum($slot) perimeterSum($slot)}
        set areaSum($slot) [expr {$areaSum($slot) + [parameter $device $area]}]
        set perimeterSum($slot) [expr {$perimeterSum($slot) + [parameter $device $perimeter]}]
    }
}

set kept {}
foreach device $merged {
    if {[dict get $device kind] ne "res" && [shorted $device]} continue
    lappend kept $device
    if {[dict get $device kind] eq "mos"} {
        set key [pool_key $device]
        set multiplier [parameter $device m]
        if {$multiplier != round($multiplier)} {fail "fractional m on [dict get $device name]"}
        set poolCount($key) [expr {[info exists poolCount($key)] ? $poolCount($key) + $multiplier : $multiplier}]
    }
}
foreach key [lsort -unique [concat [array names poolCount] [array names fingerCount]]] {
    if {[llength [lsort -unique [concat [lrange $key 3 4] [lindex $key 5]]]] == 1} continue
    if {![info exists fingerCount($key)] || ![info exists poolCount($key)] ||
            $fingerCount($key) != $poolCount($key)} {
        fail "merged and finger extractions disagree on $key"
    }
}

set devices {}
foreach device $kept {
    if {[dict get $device kind] eq "mos"} {
        set key [pool_key $device]
        set share [expr {1.0 / $poolCount($key)}]
        lassign [dict get $device nets] drain gate source
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            set factor [expr {$drain eq $source ? $share / 2.0 : $share}]
            dict set device parameters $area [expr {$areaSum([list $key $net]) * $factor}]
            dict set device parameters $perimeter [expr {$perimeterSum([list $key $net]) * $factor}]
        }
        if {[parameter $device m] != 1} {dict set device parameters mult [parameter $device m]}
    }
    lappend devices $device
}

# NET NAMES
# Only the ports are labelled in the drawn core, so the schematic's inner net names
# are carried over from the ports inwards: a schematic device whose named nets single
# out one layout device of its kind and size names the rest of its nets. Parallel
# lines add up to one device, and a resistor's series segments to one chain.
set touches {}
set resistorEnds {}
foreach device $devices {
    foreach net [dict get $device nets] {dict incr touches $net}
    if {[dict get $device kind] eq "res"} {
        foreach net [lrange [dict get $device nets] 0 1] {dict incr resistorEnds $net}
    }
}

proc inner_node {net} {
    global touches resistorEnds mergedPorts
    return [expr {[dict exists $resistorEnds $net] && [dict get $resistorEnds $net] == 2 &&
        [dict get $touches $net] == 2 && $net ni $mergedPorts}]
}

proc add_group {key kind size nets} {
    global groups
    if {[dict exists $groups $key]} {
        dict set groups $key size [expr {[dict get $groups $key size] + $size}]
    } else {
        dict set groups $key [dict create kind $kind size $size nets $nets]
    }
}

set groups {}
set resistors {}
foreach device $devices {
    set nets [dict get $device nets]
    switch [dict get $device kind] {
        mos {
            lassign $nets drain gate source bulk
            add_group [list mos [dict get $device model] [parameter $device l] $gate $bulk \
                [lsort [list $drain $source]]] mos [expr {[parameter $device w] * [parameter $device m]}] $nets
        }
        mim {
            add_group [list mim [parameter $device w] [parameter $device l] $nets] mim \
                [parameter $device m] $nets
        }
        res {lappend resistors $device}
    }
}

# resistor chains
set left [indices [llength $resistors]]
while {[llength $left]} {
    set chain [list [lindex $left 0]]
    set ends {}
    set length 0.0
    for {set k 0} {$k < [llength $chain]} {incr k} {
        set segment [lindex $resistors [lindex $chain $k]]
        set length [expr {$length + [parameter $segment l]}]
        foreach net [lrange [dict get $segment nets] 0 1] {
            if {![inner_node $net]} {
                lappend ends $net
                continue
            }
            foreach index $left {
                if {$index ni $chain && $net in [lrange [dict get [lindex $resistors $index] nets] 0 1]} {
                    lappend chain $index
                }
            }
        }
    }
    set left [lmap index $left {expr {$index in $chain ? [continue] : $index}}]
    set first [lindex $resistors [lindex $chain 0]]
    lappend ends [lindex [dict get $first nets] 2]
    add_group [list res [llength $groups] $ends] res [list [parameter $first w] $length] $ends
}

proc schematic_key {device} {
    switch [dict get $device kind] {
        mos {return [list mos [dict get $device model] [parameter $device l]]}
        mim {return [list mim [parameter $device w] [parameter $device l]]}
        res {return [list res]}
    }
}

proc schematic_size {device} {
    switch [dict get $device kind] {
        mos {return [expr {[parameter $device w] * [parameter $device m]}]}
        mim {return [parameter $device m]}
        res {return [list [parameter $device w] [parameter $device l]]}
    }
}

proc orientations {kind nets} {
    lassign $nets a b c d
    switch $kind {
        mos {return [list $nets [list $c $b $a $d]]}
        mim {return [list $nets]}
        res {return [list $nets [list $b $a $c]]}
    }
}

# Returns the new pairs of schematic and layout nets, or "no" if they clash.
proc pairing {schematicNets layoutNets} {
    global toLayout toSchematic
    set pairs {}
    foreach s $schematicNets l $layoutNets {
        if {[dict exists $toLayout $s] && [dict get $toLayout $s] ne $l} {return no}
        if {[dict exists $toSchematic $l] && [dict get $toSchematic $l] ne $s} {return no}
        if {[dict exists $pairs $s] && [dict get $pairs $s] ne $l} {return no}
        foreach {ps pl} $pairs {
            if {$pl eq $l && $ps ne $s} {return no}
        }
        dict set pairs $s $l
    }
    return $pairs
}

set toLayout {}
set toSchematic {}
foreach port $schematicPorts {
    dict set toLayout $port $port
    dict set toSchematic $port $port
}
set open [indices [llength $schematicDevices]]
set free [dict keys $groups]
set progress 1
while {$progress} {
    set progress 0
    foreach index $open {
        set device [lindex $schematicDevices $index]
        set kind [dict get $device kind]
        set sizeWanted [schematic_size $device]
        set options {}
        foreach key $free {
            set group [dict get $groups $key]
            if {[dict get $group kind] ne $kind} continue
            if {$kind ne "res" && [lrange $key 0 2] ne [schematic_key $device]} continue
            set size [dict get $group size]
            if {![tcl::mathop::* {*}[lmap a $size b $sizeWanted {same $a $b}]]} continue
            foreach nets [orientations $kind [dict get $group nets]] {
                set pairs [pairing [dict get $device nets] $nets]
                if {$pairs ne "no"} {lappend options [list $key $pairs]}
            }
        }
        if {[llength [lsort -unique -index 0 $options]] != 1} continue
        if {[llength [lsort -unique [lmap option $options {lsort -stride 2 [lindex $option 1]}]]] != 1} continue
        lassign [lindex $options 0] key pairs
        dict for {s l} $pairs {
            dict set toLayout $s $l
            dict set toSchematic $l $s
        }
        set free [lsearch -all -inline -not -exact $free $key]
        set open [lsearch -all -inline -not -exact $open $index]
        set progress 1
    }
}

set schematicNets {}
foreach device $schematicDevices {
    foreach net [dict get $device nets] {dict set schematicNets $net 1}
}
set unnamed [lmap net [dict keys $schematicNets] {expr {[dict exists $toLayout $net] ? [continue] : $net}}]
if {[llength $unnamed]} {
    puts "merged_netlist: warning, no layout net found for [join [lsort $unnamed] {, }]"
}

proc layout_name {net} {
    global toSchematic schematicNets
    if {[dict exists $toSchematic $net]} {return [dict get $toSchematic $net]}
    set name net_[string trim [regsub -all {[^A-Za-z0-9_]+} $net _] _]
    while {[dict exists $schematicNets $name]} {append name _}
    return $name
}

# WRITING
proc value_of {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit] && [string is double -strict $number]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    fail "bad capacitance $text"
}

set lines [list "* $cell, Magic's extraction of the drawn core with parallel fingers merged" \
    "* (scripts/extract.tcl, scripts/merged_netlist.tcl), capacitance only"]
set header ".subckt $cell"
foreach port $schematicPorts {
    if {[string length "$header $port"] > 90} {
        lappend lines $header
        set header "+"
    }
    append header " $port"
}
lappend lines $header

set order {ad pd as ps w l m mult}
foreach device $devices {
    set text [list [dict get $device name] {*}[lmap net [dict get $device nets] {layout_name $net}] \
        [dict get $device model]]
    set parameters [dict get $device parameters]
    foreach key [concat $order [dict keys $parameters]] {
        if {![dict exists $parameters $key]} continue
        set value [dict get $parameters $key]
        dict unset parameters $key
        if {$key in {m mult} && $value == 1} continue
        lappend text $key=[format %.6g $value]
    }
    lappend lines [join $text " "]
}

set loads {}
foreach capacitor $capacitors {
    lassign $capacitor a b text
    set a [layout_name $a]
    set b [layout_name $b]
    set value [value_of $text]
    if {$a eq $b || $value == 0} continue
    dict set loads [lsort [list $a $b]] [expr {[dict exists $loads [lsort [list $a $b]]] ?
        [dict get $loads [lsort [list $a $b]]] + $value : $value}]
}
set index 0
set total 0.0
# Magic's order of capacitors changes from run to run, so they are written sorted.
foreach pair [lsort [dict keys $loads]] {
    set value [dict get $loads $pair]
    lappend lines "Cw$index [lindex $pair 0] [lindex $pair 1] [format %.6g $value]"
    incr index
    set total [expr {$total + $value}]
}
lappend lines ".ends $cell"

set channel [open $output.new w]
puts $channel [join $lines "\n"]
close $channel

# CHECKS
lassign [read_netlist $output.new] writtenPorts writtenLines
if {$writtenPorts ne $schematicPorts} {fail "port order of $output differs from the schematic's"}
set written [lmap line $writtenLines {expr {[string match -nocase x* $line] ? [parse_device $line] : [continue]}}]
if {[llength $written] != [llength $devices]} {fail "$output lost devices"}
file rename -force $output.new $output

set lineCount {}
set widthSum {}
foreach device $written {
    set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
    dict incr lineCount $model
    set m [expr {[dict exists $device parameters m] ? [parameter $device m] : 1}]
    set sum [expr {[dict exists $widthSum $model] ? [dict get $widthSum $model] : 0.0}]
    dict set widthSum $model [expr {$sum + [parameter $device w] * $m}]
}
foreach model [lsort [dict keys $lineCount]] {
    puts [format "merged_netlist: %-18s %4d lines, total w %8.2f um" $model \
        [dict get $lineCount $model] [dict get $widthSum $model]]
}
puts [format "merged_netlist: %d capacitors, %.1f fF, %d of %d schematic nets named" \
    [dict size $loads] [expr {$total * 1e15}] \
    [expr {[dict size $schematicNets] - [llength $unnamed]}] [dict size $schematicNets]]
puts "merged_netlist: wrote $output"
