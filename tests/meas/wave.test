source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

set folder [signals::folder]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# READING

test wave-load-1 {columns by header name, indented rows, exponents} -body {
    set path [file join $folder plain.dat]
    set channel [open $path w]
    puts $channel "  time  clk   outd"
    puts $channel "  0.000000e+00  1.8 -2.5e-01"
    puts $channel "\t1.234560e-09  1.8E0  .5"
    puts $channel ""
    close $channel
    set data [wave::load $path]
    list [wave::column $data outd] [wave::scale $data] [dict get $data rows]
} -result {{-0.25 0.5} {0.0 1.23456e-9} 2}

test wave-load-2 {complex vector named twice} -body {
    set path [signals::write [file join $folder twice.dat] {frequency t t} {{1e3 0.5 -0.25} {2e3 0.25 -0.5}}]
    set data [wave::load $path]
    list [dict get $data names] [wave::column $data t:im]
} -result {{frequency t:re t:im} {-0.25 -0.5}}

test wave-load-3 {complex vector named once over two columns} -body {
    set path [signals::write [file join $folder once.dat] {frequency t u} {{1e3 0.5 -0.25 1 2} {2e3 0.25 -0.5 3 4}}]
    set data [wave::load $path]
    list [dict get $data names] [wave::column $data u:re]
} -result {{frequency t:re t:im u:re u:im} {1.0 3.0}}

test wave-load-4 {garbled number fails with its line} -body {
    set path [file join $folder garbled.dat]
    set channel [open $path w]
    puts $channel "time clk outd\n0 1.8 0.1\n1e-9 1.8 0.1x\n2e-9 1.8 0.1"
    close $channel
    wave::load $path
} -returnCodes error -result {garbled.dat line 3 is garbled: '1e-9 1.8 0.1x'}

test wave-load-5 {short row fails} -body {
    set path [file join $folder short.dat]
    set channel [open $path w]
    puts $channel "time clk outd\n0 1.8 0.1\n1e-9 1.8\n2e-9 1.8 0.1"
    close $channel
    wave::load $path
} -returnCodes error -match glob -result {short.dat line 3 is garbled*}

test wave-load-6 {nan is not a number here} -body {
    set path [file join $folder nan.dat]
    set channel [open $path w]
    puts $channel "time outd\n0 0.1\n1e-9 nan"
    close $channel
    wave::load $path
} -returnCodes error -match glob -result {nan.dat line 3 is garbled*}

test wave-load-7 {missing column names the file} -body {
    set data [wave::load [signals::write [file join $folder nocol.dat] {time clk} {{0 1} {1 1}}]]
    wave::column $data outd
} -returnCodes error -match glob -result {nocol.dat has no column 'outd'*}

test wave-load-8 {one data row is too few} -body {
    wave::load [signals::write [file join $folder one.dat] {time clk} {{0 1}}]
} -returnCodes error -result {one.dat has 1 data rows, need at least 2}

test wave-load-9 {missing file} -body {
    wave::load [file join $folder absent.dat]
} -returnCodes error -match glob -result {absent.dat not found in *}

test wave-load-10 {time running backwards} -body {
    wave::load [signals::write [file join $folder back.dat] {time clk} {{0 1} {2 1} {1 1}}]
} -returnCodes error -match glob -result {*goes backwards at data row 3}

test wave-load-11 {header count against columns} -body {
    wave::load [signals::write [file join $folder wide.dat] {time clk} {{0 1 2 3} {1 1 2 3}}]
} -returnCodes error -result {wide.dat header names 2 vectors but rows have 4 columns}

# INTERPOLATION AND EDGES

test wave-at-1 {linear between uneven points} -body {
    set data [wave::load [signals::write [file join $folder uneven.dat] {time v} {{0 0} {1e-9 1} {4e-9 -2} {4e-9 5} {5e-9 6}}]]
    lmap t {0.5e-9 3e-9 4e-9 5e-9} {format %.9g [wave::at $data v $t]}
} -result {0.5 -1 5 6}

test wave-at-2 {outside the data fails} -body {
    set data [wave::load [signals::write [file join $folder range.dat] {time v} {{0 0} {1e-9 1}}]]
    wave::at $data v 2e-9
} -returnCodes error -match glob -result {*outside the data*}

test wave-edges-1 {threshold is half the clock's own maximum} -body {
    set rows {{0 1.5} {10e-9 1.5} {20e-9 0} {30e-9 0} {40e-9 1.5} {50e-9 1.5}}
    set data [wave::load [signals::write [file join $folder slow.dat] {time clk} $rows]]
    set edges [wave::edges $data]
    list [dict get $edges level] \
        [near [dict get $edges falling] 15e-9 1e-15] [near [dict get $edges rising] 35e-9 1e-15]
} -result {0.75 1 1}

test wave-edges-2 {clock that never rises} -body {
    set data [wave::load [signals::write [file join $folder flat.dat] {time clk outd} {{0 0 0} {1 0 0}}]]
    wave::holds $data
} -returnCodes error -result {flat.dat: clk never goes above 0 V}

test wave-edges-3 {clock with no falling edge} -body {
    set data [wave::load [signals::write [file join $folder rise.dat] {time clk outd} {{0 0 0} {1 1.8 0}}]]
    wave::holds $data
} -returnCodes error -result {rise.dat: no falling edge of clk}

# HELD VALUES

test wave-holds-1 {value at falling edge plus 40 ns, not at the rising edge or another delay} -body {
    set data [wave::load [signals::staircase [file join $folder stairs.dat] {0.1 -0.2 0.3}]]
    set result {}
    foreach hold [wave::holds $data] expected {0.1 -0.2 0.3} k {0 1 2} {
        lassign $hold edge value
        lappend result [near $edge [expr {$k * 100e-9 + 50.1e-9}] 1e-15] [near $value $expected 1e-6]
    }
    set result
} -result {1 1 1 1 1 1}

test wave-holds-2 {hold cut by the end of data is dropped} -body {
    set path [signals::staircase [file join $folder cut.dat] {0.1 -0.2 0.3}]
    set data [wave::load $path]
    set rows {}
    foreach t [wave::scale $data] clk [wave::column $data clk] outd [wave::column $data outd] {
        if {$t <= 280e-9} {
            lappend rows [list $t $clk $outd]
        }
    }
    set data [wave::load [signals::write $path {time clk outd} $rows]]
    llength [wave::holds $data]
} -result 2

test wave-holds-3 {hold shorter than the sample delay fails} -body {
    set toggles {50e-9 80e-9 150e-9 200e-9}
    set path [signals::clocked [file join $folder quick.dat] $toggles 200e-9 0.5e-9 outd {apply {{t index edge} {return 0.1}}}]
    wave::holds [wave::load $path]
} -returnCodes error -match glob -result {quick.dat: hold at 50.1 ns ends 30 ns after its edge*}

signals::cleanup
cleanupTests
