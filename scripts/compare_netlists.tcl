# Compares two extracted netlists of one cell: lines and summed width for each model,
# then wiring capacitance and junction area on the nodes named.
#   tclsh scripts/compare_netlists.tcl REFERENCE OTHER NODE ...

if {$argc < 2} {
    puts stderr "usage: tclsh scripts/compare_netlists.tcl REFERENCE OTHER NODE ..."
    exit 1
}
lassign $argv referencePath otherPath
set nodes [lrange $argv 2 end]

proc value_of {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} [string tolower $text] -> number unit]} {
        error "bad value $text"
    }
    return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
}

# Returns a dictionary of figures: lines and width by model, capacitance, junction
# area and perimeter by node.
proc summary {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create capacitance {} area {} perimeter {} lines {} width {} total 0.0]
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    foreach line $lines {
        switch -glob -nocase -- $line {
            c* {
                lassign $line name a b value
                set value [value_of $value]
                foreach node [lsort -unique [list $a $b]] {
                    dict set figures capacitance $node [expr {[dict_get $figures capacitance $node] + $value}]
                }
                dict set figures total [expr {[dict get $figures total] + $value}]
            }
            x* {
                set index [lsearch -glob $line sky130_fd_pr__*]
                set model [string map {sky130_fd_pr__ ""} [lindex $line $index]]
                if {[llength [lsort -unique [lrange $line 1 [expr {$index - 1}]]]] == 1} {
                    append model " dummy"
                }
                set parameters {m 1}
                foreach pair [lrange $line [expr {$index + 1}] end] {
                    lassign [split $pair =] key value
                    dict set parameters [string tolower $key] $value
                }
                set m [dict get $parameters m]
                dict set figures lines $model [expr {[dict_get $figures lines $model] + 1}]
                set w [expr {[dict exists $parameters w] ? [dict get $parameters w] : 0.35}]
                dict set figures width $model [expr {[dict_get $figures width $model] + $w * $m}]
                if {[string match *fet* $model]} {
                    lassign $line name drain gate source
                    foreach {node area perimeter} [list $drain ad pd $source as ps] {
                        foreach {key field} [list area $area perimeter $perimeter] {
                            dict set figures $key $node [expr {[dict_get $figures $key $node] +
                                [dict get $parameters $field] * $m}]
                        }
                    }
                }
            }
        }
    }
    return $figures
}

proc dict_get {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {return [dict get $dictionary {*}$args]}
    return 0.0
}

proc difference {a b} {
    if {$a == 0} {return [expr {$b == 0 ? "0.0" : "-"}]}
    return [format %+.2f [expr {100.0 * ($b - $a) / $a}]]
}

set reference [summary $referencePath]
set other [summary $otherPath]

puts "model lines and total width (um, w times m), dummies apart"
puts [format "%-18s %8s %8s %10s %10s %7s" model lines lines width width "diff %"]
foreach model [lsort -unique [concat [dict keys [dict get $reference lines]] [dict keys [dict get $other lines]]]] {
    set a [dict_get $reference width $model]
    set b [dict_get $other width $model]
    puts [format "%-18s %8d %8d %10.2f %10.2f %7s" $model \
        [expr {int([dict_get $reference lines $model])}] [expr {int([dict_get $other lines $model])}] \
        $a $b [difference $a $b]]
}

puts "\nnode capacitance (fF, every capacitor on the node) and junction area (um2)"
puts [format "%-8s %9s %9s %7s %9s %9s %7s" node cap cap "diff %" area area "diff %"]
foreach node $nodes {
    set a [expr {1e15 * [dict_get $reference capacitance $node]}]
    set b [expr {1e15 * [dict_get $other capacitance $node]}]
    set areaA [dict_get $reference area $node]
    set areaB [dict_get $other area $node]
    puts [format "%-8s %9.2f %9.2f %7s %9.3f %9.3f %7s" $node $a $b [difference $a $b] \
        $areaA $areaB [difference $areaA $areaB]]
}
set a [expr {1e15 * [dict get $reference total]}]
set b [expr {1e15 * [dict get $other total]}]
puts [format "%-8s %9.1f %9.1f %7s" total $a $b [difference $a $b]]
