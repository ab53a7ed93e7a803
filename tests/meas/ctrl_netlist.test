package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts cellnet.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lifsha-cellnet-[pid]]
file mkdir $scratch

proc caseText {} {
    cellnet::readFile [file join $::cases ctrl_netlist.json]
}

# Writes the case with one edit into the scratch folder
proc edited {from to} {
    set text [caseText]
    if {[string first $from $text] < 0} {
        error "edit '$from' not in the case"
    }
    set path [file join $::scratch edited.json]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc convert {path {load 2f}} {
    set netlist [cellnet::readJson $path pair]
    set kit [cellnet::kitPorts [file join $::cases ctrl_kit.spice] {kit__inv kit__dffrn}]
    cellnet::spice $netlist pair {vdd vss clk rstn q} $kit "made by the test" $load
}

# KIT PORT ORDER

test kit-ports {headers, a continuation line included} -body {
    cellnet::kitPorts [file join $cases ctrl_kit.spice] {kit__dffrn kit__inv}
} -result {kit__inv {A VGND VNB VPB VPWR Y} kit__dffrn {CLK_N D RESET_B VGND VNB VPB VPWR Q}}

test kit-missing {a cell the kit lacks fails} -body {
    cellnet::kitPorts [file join $cases ctrl_kit.spice] {kit__inv kit__nand}
} -returnCodes error -match glob -result {cellnet: no .subckt kit__nand in *ctrl_kit.spice}

test kit-no-file {a missing kit file fails} -body {
    cellnet::kitPorts [file join $scratch none.spice] {kit__inv}
} -returnCodes error -match glob -result {couldn't open *none.spice*}

# CONVERSION

test spice-known {pins in the kit's order, bodies on the rails, nets named} -body {
    convert [file join $cases ctrl_netlist.json]
} -result {* made by the test
.subckt pair vdd vss clk rstn q

x6 clk n0 rstn vss vss vdd vdd state_1 kit__dffrn
x7 state_1 vss vss vdd vdd n0 kit__inv
x8 state_1 vss vss vdd vdd q kit__inv

* WIRE LOADS
cw1 clk vss 2f
cw2 n0 vss 2f
cw3 q vss 2f
cw4 rstn vss 2f
cw5 state_1 vss 2f
.ends pair
}

test spice-no-loads {no wire loads when none is given} -body {
    lrange [split [convert [file join $cases ctrl_netlist.json] ""] \n] end-2 end
} -result {{x8 state_1 vss vss vdd vdd q kit__inv} {.ends pair} {}}

test names-port-first {a port's name beats a net's, whichever comes first} -body {
    set ports {q {direction output bit 5}}
    list \
        [cellnet::netNames $ports {a {hide_name 0 bits 5} z {hide_name 0 bits 6}}] \
        [cellnet::netNames $ports {z {hide_name 0 bits 5} a {hide_name 0 bits 6}}]
} -result {{5 q 6 z} {5 q 6 a}}

test names-plain-first {a plain name beats a numbered one in both orders} -body {
    list \
        [cellnet::netNames {} {_3_ {hide_name 0 bits 9} count {hide_name 0 bits {9 10}}}] \
        [cellnet::netNames {} {count {hide_name 0 bits {10 9}} _3_ {hide_name 0 bits 9}}]
} -result {{9 count_0 10 count_1} {9 count_1 10 count_0}}

test names-clash {two nets on one name fail} -body {
    cellnet::netNames {} {a_1 {hide_name 0 bits 4} a {hide_name 0 bits {3 5}}}
} -returnCodes error -result {cellnet: nets 4 and 5 both map to a_1}

# BAD NETLISTS

test constant-pin {a pin on a constant fails: no tie cells} -body {
    convert [edited {"D": [4]} {"D": ["1"]}]
} -returnCodes error -result {cellnet: pin D of _6_ is tied to the constant '1'}

test unmapped-cell {a generic Yosys cell fails} -body {
    convert [edited {"type": "kit__dffrn"} {"type": "$_DFF_NN0_"}]
} -returnCodes error -result {cellnet: cell _6_ is an unmapped $_DFF_NN0_}

test unknown-cell {a cell with no kit subcircuit fails} -body {
    convert [edited {"type": "kit__dffrn"} {"type": "kit__dffrn_2"}]
} -returnCodes error -result {cellnet: no port order for kit__dffrn_2}

test missing-pin {a signal pin left open fails} -body {
    convert [edited {"Q": [6], "D": [4]} {"Q": [6]}]
} -returnCodes error -result {cellnet: pin D of _6_ (kit__dffrn) is not connected}

test extra-pin {a pin the kit's cell lacks fails} -body {
    convert [edited {"Y": [5]} {"Y": [5], "B": [2]}]
} -returnCodes error -result {cellnet: kit__inv has no pin B}

test floating-port {an output no cell drives fails} -body {
    convert [edited {"A": [6], "Y": [5]} {"A": [6], "Y": [4]}]
} -returnCodes error -result {cellnet: port q reaches no cell}

test port-list {a port left out of the subcircuit's list fails} -body {
    set netlist [cellnet::readJson [file join $cases ctrl_netlist.json] pair]
    set kit [cellnet::kitPorts [file join $cases ctrl_kit.spice] {kit__inv kit__dffrn}]
    cellnet::spice $netlist pair {vdd vss clk q} $kit "made by the test"
} -returnCodes error -result {cellnet: port rstn is missing from the subcircuit's port list}

test wide-port {a bus port fails} -body {
    convert [edited {"q": {"direction": "output", "bits": [5]}} {"q": {"direction": "output", "bits": [5, 7]}}]
} -returnCodes error -result {cellnet: port q is 2 bits wide; only scalar ports are written}

test garbled {a truncated netlist fails} -body {
    set path [file join $scratch garbled.json]
    set channel [open $path w]
    puts -nonewline $channel [string range [caseText] 0 600]
    close $channel
    convert $path
} -returnCodes error -match glob -result {cellnet: *garbled.json is not JSON: *}

test no-module {a netlist without the module fails} -body {
    cellnet::readJson [edited {"pair"} {"other"}] pair
} -returnCodes error -match glob -result {cellnet: no module pair in *edited.json}

test no-file {a missing netlist fails} -body {
    convert [file join $scratch none.json]
} -returnCodes error -match glob -result {couldn't open *none.json*}

file delete -force $scratch
cleanupTests
