# The model bench's deck writer: inner nets named as the netlist names them
source [file join [file dirname [file normalize [info script]]] signals.tcl]
cd [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source model/bench.tcl
namespace import ::tcltest::*

set channel [open [file join tests cases model flat_cells.spice] r]
set netlist [split [read $channel] \n]
close $channel

test bench-flat-1 {a path through a flat cell joins its rest with underscores} -body {
    bench::flatNames [list "xa 1 2 lifsha_flat" "v1 xa.xsw.top xa.xsw.bottom 1.8"] $netlist
} -result {{xa 1 2 lifsha_flat} {v1 xa.xsw_top xa.xsw_bottom 1.8}}

test bench-flat-2 {inside a subcircuit of the deck, and from the top through it} -body {
    bench::flatNames [list ".subckt hold p q" "xs p q lifsha_flat" "vb xs.xsw.top xs.xsw.bottom 1" \
        ".ends hold" "xh 1 2 hold" "let t = v(xh.xs.xsw.top)"] $netlist
} -result {{.subckt hold p q} {xs p q lifsha_flat} {vb xs.xsw_top xs.xsw_bottom 1} {.ends hold} {xh 1 2 hold} {let t = v(xh.xs.xsw_top)}}

test bench-flat-3 {a cell that instances a defined subcircuit keeps its path} -body {
    bench::flatNames [list "xn 1 2 lifsha_nested" "let g = v(xn.xsw.b)"] $netlist
} -result {{xn 1 2 lifsha_nested} {let g = v(xn.xsw.b)}}

test bench-flat-4 {a net one level down, a vector name and a comment are left} -body {
    bench::flatNames [list "xa 1 2 lifsha_flat" "let g = v(xa.xsw_gate)" \
        {set f = "$?&onoise_total.m.xa.xsw.msky130"} "* xa.xsw.top"] $netlist
} -result {{xa 1 2 lifsha_flat} {let g = v(xa.xsw_gate)} {set f = "$?&onoise_total.m.xa.xsw.msky130"} {* xa.xsw.top}}

test bench-flat-5 {the netlist's cells, with the top level left out} -body {
    lsort [lsearch -all -inline -not -exact [dict keys [bench::instances $netlist]] {}]
} -result {lifsha_flat lifsha_leaf lifsha_nested}

test bench-flat-6 {continued instance lines are read whole} -body {
    dict get [bench::instances [list ".subckt c a" "xq a" "+ b lifsha_leaf w=1" ".ends"]] c
} -result {xq lifsha_leaf}

cleanupTests
