# DEVICES
# Nets are drain, gate and source for a transistor, the two ends of a resistor (whose
# body is vss) and top, bottom for a capacitor. The last column counts fingers, the
# series segments of a resistor (an even number) or the unit plates of a capacitor.
set devices {
    xdbn    nfet  {ibn ibn vss}          1.25  1.25  1
    xdbnc   nfet  {ibnc ibnc vss}        0.42  1.75  1
    xdcmi   nfet  {ibcmi ibcmi vss}      0.42  1     1
    xdbp    pfet  {ibp ibp vdd}          4     0.5   2
    xdbpc   pfet  {ibpc ibpc vdd}        2.5   1     1
    xcmi    pfet  {vcmi vcmi cmisrc}     0.42  0.8   1
    xcmion  pfet  {cmisrc pd vdd}        4     0.5   2
    xcmis   nfet  {vcmi ibcmi vss}       0.42  1     1
    xcmic   mim   {vcmi vss}             9.85  9.85  5
    xm0     pfet  {tail ibp vdd}         120   0.5   24
    xm1a    pfet  {foldn inp tail}       40    0.3   8
    xm1b    pfet  {foldp inn tail}       40    0.3   8
    xm2p    nfet  {foldp ibn vss}        30    1.25  24
    xm2n    nfet  {foldn ibn vss}        30    1.25  24
    xm3p    nfet  {o1p ibnc foldp}       20    0.15  4
    xm3n    nfet  {o1n ibnc foldn}       20    0.15  4
    xm4p    pfet  {o1p ibpc xp}          40    0.15  8
    xm4n    pfet  {o1n ibpc xn}          40    0.15  8
    xm5p    pfet  {xp c1 vdd}            36    0.2   10
    xm5n    pfet  {xn c1 vdd}            36    0.2   10
    xr1p    res   {o1p c1}               0.35  66    12
    xr1n    res   {o1n c1}               0.35  66    12
    xm6p    pfet  {o2p o1p vdd}          50.4  0.2   14
    xm6n    pfet  {o2n o1n vdd}          50.4  0.2   14
    xm7p    nfet  {o2p c2 vss}           44    0.2   12
    xm7n    nfet  {o2n c2 vss}           44    0.2   12
    xr2p    res   {o2p c2}               0.35  22    4
    xr2n    res   {o2n c2}               0.35  22    4
    xm8p    nfet  {drivep o2p vss}       19    0.2   10
    xm8n    nfet  {driven o2n vss}       19    0.2   10
    xm9p    pfet  {drivep o1n vdd}       122.4 0.2   34
    xm9n    pfet  {driven o1p vdd}       122.4 0.2   34
    xm10p   nfet  {drivep vcmfb vss}     20    0.5   4
    xm10n   nfet  {driven vcmfb vss}     20    0.5   4
    xcm2p   mim   {o1p o2p}              9.85  9.85  5
    xcm2n   mim   {o1n o2n}              9.85  9.85  5
    xcm1p   mim   {o1n outp}             9.85  9.85  17
    xcm1n   mim   {o1p outn}             9.85  9.85  17
    xrp     pfet  {vref c1 vdd}          25.2  0.2   7
    xrn     nfet  {vref c2 vss}          3.8   0.2   2
    xrt     nfet  {vref vref vss}        4.5   0.5   1
    xccp    mim   {vcmfb outp}           7     7     1
    xccn    mim   {vcmfb outn}           7     7     1
    xcsp    mim   {csrp csp}             10    10    1
    xcsn    mim   {csrn csn}             10    10    1
    xsw1pn  nfet  {csp ph1 vcm}          8     0.15  2
    xsw1pp  pfet  {csp ph1b vcm}         16    0.15  4
    xsw1nn  nfet  {csn ph1 vcm}          8     0.15  2
    xsw1np  pfet  {csn ph1b vcm}         16    0.15  4
    xsw2pn  nfet  {csp ph2 outp}         8     0.15  2
    xsw2pp  pfet  {csp ph2b outp}        16    0.15  4
    xsw2nn  nfet  {csn ph2 outn}         8     0.15  2
    xsw2np  pfet  {csn ph2b outn}        16    0.15  4
    xsw3p   nfet  {csrp ph1 vref}        8     0.15  2
    xsw3pp  pfet  {csrp ph1b vref}       16    0.15  4
    xsw3n   nfet  {csrn ph1 vref}        8     0.15  2
    xsw3np  pfet  {csrn ph1b vref}       16    0.15  4
    xsw4p   nfet  {csrp ph2 vcmfb}       8     0.15  2
    xsw4pp  pfet  {csrp ph2b vcmfb}      16    0.15  4
    xsw4n   nfet  {csrn ph2 vcmfb}       8     0.15  2
    xsw4np  pfet  {csrn ph2b vcmfb}      16    0.15  4
    xrs1n   nfet  {o1p ph1 o1n}          2     0.15  1
    xrs1p   pfet  {o1p ph1b o1n}         2     0.15  1
    xrs2n   nfet  {o2p ph1 o2n}          2     0.15  1
    xpd1    pfet  {ibp pdb vdd}          1     0.15  1
    xpd2    pfet  {ibpc pdb vdd}         1     0.15  1
    xpd3    pfet  {o1p pdb vdd}          1     0.15  1
    xpd4    pfet  {o1n pdb vdd}          1     0.15  1
    xpd5    nfet  {ibn pd vss}           1     0.15  1
    xpd6    nfet  {ibnc pd vss}          1     0.15  1
    xpd7    nfet  {vref pd vss}          1     0.15  1
    xpd8    nfet  {ibcmi pd vss}         1     0.15  1
    xpd9    nfet  {vcmi pd vss}          1     0.15  1
    xpd10   nfet  {vcmfb pd vss}         1     0.15  1
    xpd11   nfet  {o2p pd vss}           1     0.15  1
    xpd12   nfet  {o2n pd vss}           1     0.15  1
    xpd13   nfet  {outp pd vss}          1     0.15  1
    xpd14   nfet  {outn pd vss}          1     0.15  1
}

# ROWS
# Rows stack from the bottom, each with its routing channel above it. A transistor
# named k times in a row is drawn as k units that share its fingers, and "dummy"
# is one finger of its neighbour with every terminal on the rail. A transistor that
# no row names goes to the last row of its kind. An array lists its capacitors by
# column, with the number of plate rows, inside a ring of dummy plates.
set rows {
    cmfb    array  {1 {xcsp xccp xccn xcsn}}
    nsmall  nfet   {xpd13 xpd11 xsw2pn xsw1pn xsw4p xsw3p xpd10 xpd5 xpd6 xdbn xdbnc
                    xrs1n xrs2n xdcmi xcmis xpd9 xpd8 xpd7 xsw3n xsw4n xsw1nn xsw2nn
                    xpd12 xpd14}
    stage23 nfet   {dummy xrt xm10p xm10n dummy dummy xm8p xm8n xrn dummy
                    dummy xm7p xm7n xm7n xm7p dummy
                    dummy xrn xm8n xm8p dummy dummy xm10n xm10p dummy}
    stage1  nfet   {dummy xm2p xm2n dummy dummy xm3p xm3n xr1p xr2p
                    xr2n xr1n xm3n xm3p dummy dummy xm2n xm2p dummy}
    psmall  pfet   {xpd3 xpd1 xsw2pp xsw1pp xsw4pp xsw3pp xdbp xcmion xcmi xrs1p xdbpc
                    xsw3np xsw4np xsw1np xsw2np xpd2 xpd4}
    stages  pfet   {dummy xrp xm9p xm9n dummy dummy xm6p xm6n dummy dummy xm4p xm4n dummy
                    dummy xm5p xm5n xm5n xm5p dummy
                    dummy xm4n xm4p dummy dummy xm6n xm6p dummy dummy xm9n xm9p xrp dummy}
    input   pfet   {xm0 dummy xm1a xm1b xm1b xm1a dummy xm0}
    miller  array  {10 {xcm1p xcm2p xcmic xcm2n xcm1n}}
}

# SPINES
# Nets that leave a channel run on vertical fourth-metal spines at the sides,
# mirrored pair by pair from the inside out. Ports are labelled on their spines.
set spines_left  {vdd o1p o2p outp drivep foldp inp csp csrp ph1 ph2 pd ibn ibp vcm vcmi c1}
set spines_right {vss o1n o2n outn driven foldn inn csn csrn ph1b ph2b pdb ibnc ibpc ibcmi vcmfb vref c2}
set ports {vdd vss inp inn drivep driven outp outn vcm vcmi ph1 ph1b ph2 ph2b pd pdb
           ibn ibnc ibcmi ibp ibpc vcmfb}
set wide {vdd 1.0 vss 1.0 tail 0.6}  ;# track widths above the default

# PITCHES
set strap_offset 0.8      ;# between the gate, source and drain straps of a unit
set slot_minimum 2.6
set track_width  0.3
set track_space  0.3
set spine_width  0.5
set spine_space  0.4
set supply_spine 2.0
set ring_margin  0.7
set ring_side    1.6
set channel_gap  0.9
set plate_gap    1.8      ;# between plate columns, room for two fourth-metal strips
set plate_space  1.2
set strip_width  0.5

# Magic extracts fourth metal over a plate as wiring capacitance to its bottom plate,
# on top of the capacitor itself, so the top contact covers only part of the plate.
set plate_contact 30      ;# percent of the plate width

set output build/gds/lifsha_amp.gds

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc paint_square {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts are painted after their pads, so that the contact type wins.
proc via_stack {x y from to {scale 1.0} {m3_pad 0.56}} {
    set layers {li m1 m2 m3 m4}
    set pads [list 0.4 0.36 0.4 $m3_pad 0.56]
    set cuts {mcon via1 via2 via3}
    set cut_sizes {0.17 0.26 0.28 0.32}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        paint_square [lindex $layers $i] $x $y [expr {[lindex $pads $i] * $scale}]
    }
    for {set i $first} {$i < $last} {incr i} {
        paint_square [lindex $cuts $i] $x $y [expr {[lindex $cut_sizes $i] * $scale}]
    }
}

proc device_field {name field} {
    set index [lsearch {model nets w l count} $field]
    return [lindex $::device($name) $index]
}

# UNIT CELLS
# The kit's generators draw at the origin of the cell being edited, so each distinct
# unit is its own cell. Gate contacts go on top only, and the finger pitch is
# stretched to 0.54 um below that length, so that every finger of a short device
# still gets its own gate contact.
proc unit_cell {model w l fingers} {
    set name [format "lifsha_amp_%s_w%d_l%d_f%d" $model \
        [expr {round($w * 1000)}] [expr {round($l * 1000)}] $fingers]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    load $name
    box values 0 0 0 0
    if {$model eq "mim"} {
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $l nx 1 ny 1 ccov $::plate_contact]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    } elseif {$model eq "res"} {
        if {abs($w - 0.35) > 1e-6} {error "layout: only 0.35 um high-resistance poly is drawn"}
        set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
            [list w $w l $l nx $fingers guard 0]]
        sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    } else {
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_01v8_defaults] \
            [list w $w l $l nf $fingers guard 0 topc 1 botc 0 min_allc 0 min_effl 0.25]]
        sky130::sky130_fd_pr__${model}_01v8_draw $parameters
    }
    load lifsha_amp
    return $name
}

proc finger_pitch {l fingers} {
    if {$fingers > 1 && $l < 0.25} {set l 0.25}
    return [expr {$l + 0.29}]
}

# TRANSISTOR UNITS
# Source and drain bars run in second metal under the unit, the gate bar in first
# metal over it; third-metal straps rise from the bars to the channel above the row.
proc mos_unit {model w l fingers nets xc bottom side} {
    global strap_offset
    set cell [unit_cell $model $w $l $fingers]
    set centre [expr {$model eq "nfet" ? -0.155 : -0.18}]     ;# diffusion centre in the kit's cell
    set gate_contact [expr {$model eq "nfet" ? 0.275 : 0.32}] ;# diffusion edge to gate contact
    set origin [expr {$bottom - $centre + $w / 2.0}]
    box values [grid $xc]um [grid $origin]um [grid $xc]um [grid $origin]um
    getcell $cell child 0 0

    lassign $nets drain gate source
    set top [expr {$bottom + $w}]
    set pitch [finger_pitch $l $fingers]
    if {$side < 0} {
        lassign [list -1 0 1] gate_order source_order drain_order
    } else {
        lassign [list 1 0 -1] gate_order source_order drain_order
    }
    set gate_x [expr {$xc + $gate_order * $strap_offset}]
    set source_x [expr {$xc + $source_order * $strap_offset}]
    set drain_x [expr {$xc + $drain_order * $strap_offset}]
    set source_y [expr {$bottom - 0.55}]
    set drain_y [expr {$bottom - 1.25}]

    # gate bar
    set half_pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    set first_gate [expr {$xc - ($fingers - 1) * $pitch / 2.0}]
    set last_gate [expr {$xc + ($fingers - 1) * $pitch / 2.0}]
    set gate_y [expr {$top + $gate_contact + 0.135}]
    paint_rect m1 [expr {min($first_gate - $half_pad, $gate_x - 0.18)}] \
        [expr {$top + $gate_contact - 0.115}] \
        [expr {max($last_gate + $half_pad, $gate_x + 0.18)}] \
        [expr {$top + $gate_contact + 0.385}]
    via_stack $gate_x $gate_y m1 m3 1.0 0.4

    # source and drain bars
    set xs(s) [list $source_x]
    set xs(d) [list $drain_x]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$xc + ($k - $fingers / 2.0) * $pitch}]
        set y [expr {$k % 2 ? $source_y : $drain_y}]
        lappend xs([expr {$k % 2 ? "s" : "d"}]) $x
        paint_rect m1 [expr {$x - 0.115}] [expr {$y - 0.21}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        paint_rect m1 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
        paint_square via1 $x $y 0.26
    }
    foreach {terminal y x} [list s $source_y $source_x d $drain_y $drain_x] {
        set xs_sorted [lsort -real $xs($terminal)]
        paint_rect m2 [expr {[lindex $xs_sorted 0] - 0.2}] [expr {$y - 0.2}] \
            [expr {[lindex $xs_sorted end] + 0.2}] [expr {$y + 0.2}]
        via_stack $x $y m2 m3 1.0 0.4
    }
    return [list [list [list $gate $gate_x $gate_y m3] [list $source $source_x $source_y m3] \
        [list $drain $drain_x $drain_y m3]] [expr {$top + $gate_contact + 0.385}]]
}

# RESISTOR UNITS
# A resistor is an even number of straight high-resistance poly segments joined in
# series in first metal, so that both of its ends come out at the bottom.
proc res_unit {w l segments nets xc bottom side} {
    global strap_offset
    set cell [unit_cell res $w $l $segments]
    set origin [expr {$bottom + 2.08 + $l / 2.0}]
    box values [grid $xc]um [grid $origin]um [grid $xc]um [grid $origin]um
    getcell $cell child 0 0

    lassign $nets first second
    set pitch [expr {$w + 0.48}]
    set top [expr {$origin + $l / 2.0}]
    set low [expr {$origin - $l / 2.0}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x [expr {$xc + ($i - ($segments - 1) / 2.0) * $pitch}]
        set y [expr {$i % 2 ? $low - 1.0 : $top + 1.0}]
        paint_rect m1 [expr {$x - 0.125}] [expr {$y - 0.4}] [expr {$x + $pitch + 0.125}] [expr {$y + 0.4}]
    }
    set first_x [expr {$xc - ($segments - 1) * $pitch / 2.0}]
    set last_x [expr {$xc + ($segments - 1) * $pitch / 2.0}]
    set first_strap [expr {$xc + $side * $strap_offset / 2.0}]
    set second_strap [expr {$xc - $side * $strap_offset / 2.0}]
    set taps {}
    foreach x [list $first_x $last_x] strap [list $first_strap $second_strap] \
        net [list $first $second] y [list [expr {$bottom - 1.25}] [expr {$bottom - 0.55}]] {
        paint_rect m1 [expr {$x - 0.125}] [expr {$y - 0.21}] [expr {$x + 0.125}] [expr {$bottom + 0.3}]
        paint_rect m1 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
        paint_square via1 $x $y 0.26
        paint_rect m2 [expr {min($x, $strap) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $strap) + 0.2}] [expr {$y + 0.2}]
        via_stack $strap $y m2 m3 1.0 0.4
        lappend taps [list $net $strap $y m3]
    }
    return [list $taps [expr {$top + 2.1}]]
}

proc unit_width {model w l fingers} {
    global slot_minimum strap_offset
    if {$model eq "res"} {
        return [expr {max($fingers * ($w + 0.48) + 0.8, $slot_minimum)}]
    }
    set pitch [finger_pitch $l $fingers]
    set extent [expr {$fingers * $pitch + 0.29 + 2 * 0.18 + 0.3}]
    return [expr {max($extent, $slot_minimum, 2 * $strap_offset + 1.0)}]
}

# Splits a row into units: name, model, finger width, length, fingers and nets.
proc row_units {model tokens} {
    set rail [expr {$model eq "nfet" ? "vss" : "vdd"}]
    foreach token $tokens {
        if {$token ne "dummy"} {incr count($token)}
    }
    set units {}
    set n [llength $tokens]
    for {set i 0} {$i < $n} {incr i} {
        set token [lindex $tokens $i]
        if {$token eq "dummy"} {
            set neighbour ""
            foreach j [concat [lrange [lseq $i $n] 1 end] [lreverse [lseq 0 $i]]] {
                    set candidate [lindex $tokens $j]
                if {$candidate ne "dummy" && [device_field $candidate model] ne "res"} {
                    set neighbour $candidate
                    break
                }
            }
            set w [expr {double([device_field $neighbour w]) / [device_field $neighbour count]}]
            lappend units [list dummy $model $w [device_field $neighbour l] 1 [list $rail $rail $rail]]
            continue
        }
        set total [device_field $token count]
        if {[device_field $token model] eq "res"} {
            set l [expr {double([device_field $token l]) / $total}]
            lappend units [list $token res [device_field $token w] $l $total [device_field $token nets]]
            continue
        }
        set share [expr {$total / $count($token)}]
        incr seen($token)
        if {$seen($token) <= $total % $count($token)} {incr share}
        set w [expr {double([device_field $token w]) / $total}]
        lappend units [list $token $model $w [device_field $token l] $share [device_field $token nets]]
    }
    return $units
}

proc lseq {from to} {
    set result {}
    for {set i $from} {$i < $to} {incr i} {lappend result $i}
    return $result
}

# Draws a transistor row with its guard ring from the bottom y; returns taps and top.
proc mos_row {model tokens bottom} {
    global ring_margin ring_side
    set units [row_units $model $tokens]
    set total 0.0
    foreach unit $units {
        lassign $unit name unit_model w l fingers
        set total [expr {$total + [unit_width $unit_model $w $l $fingers]}]
    }
    set diffusion_bottom [expr {$bottom + $ring_margin + 1.46}]
    set x [expr {-$total / 2.0}]
    set taps {}
    set top $diffusion_bottom
    foreach unit $units {
        lassign $unit name unit_model w l fingers nets
        set width [unit_width $unit_model $w $l $fingers]
        set xc [grid [expr {$x + $width / 2.0}]]
        set side [expr {$xc < -0.01 ? -1 : ($xc > 0.01 ? 1 : -1)}]
        if {$unit_model eq "res"} {
            lassign [res_unit $w $l $fingers $nets $xc $diffusion_bottom $side] unit_taps high
        } else {
            lassign [mos_unit $model $w $l $fingers $nets $xc $diffusion_bottom $side] unit_taps high
        }
        set taps [concat $taps $unit_taps]
        set top [expr {max($top, $high)}]
        set x [expr {$x + $width}]
    }

    # guard ring and bulk ties
    set x0 [expr {-$total / 2.0 - $ring_side}]
    set x1 [expr {$total / 2.0 + $ring_side}]
    set y1 [expr {$top + $ring_margin}]
    box values [grid $x0]um [grid $bottom]um [grid $x1]um [grid $y1]um
    if {$model eq "pfet"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    set rail [expr {$model eq "nfet" ? "vss" : "vdd"}]
    foreach x [list [expr {$x0 + 0.9}] [expr {$x1 - 0.9}]] {
        via_stack $x $y1 li m3 1.0 0.4
        lappend taps [list $rail $x $y1 m3]
    }
    return [list $taps [expr {$y1 + 0.3}] [expr {$total / 2.0 + $ring_side + 0.4}]]
}

# CAPACITOR ARRAYS
# Every plate has the same orientation. Each column has a top-plate strip on its left
# and a bottom-plate strip on its right, both in fourth metal, rising to the channel.
# Dummy plates are shorted top to bottom and tied in third metal around the ring,
# whose outer strips go to vss.
proc plate_geometry {w} {
    return [expr {($w + 1.86) / 2.0}]
}

proc array_row {spec bottom} {
    global plate_gap plate_space strip_width
    lassign $spec plate_rows names
    set columns {}
    foreach name $names {
        set count [device_field $name count]
        set full [expr {($count + $plate_rows - 1) / $plate_rows}]
        for {set c 0} {$c < $full} {incr c} {
            lappend columns [list $name [expr {min($plate_rows, $count - $c * $plate_rows)}] $name]
        }
    }
    set columns [concat [list [list dummy 0 [lindex $columns 0 0]]] $columns \
        [list [list dummy 0 [lindex $columns end 0]]]]
    set height 0.0
    foreach column $columns {
        set size [expr {[device_field [lindex $column end] l] + 0.4 + $plate_space}]
        set height [expr {max($height, $size)}]
    }
    set width 0.0
    foreach column $columns {
        set hx [plate_geometry [device_field [lindex $column end] w]]
        set width [expr {$width + 2 * $hx + $plate_gap}]
    }
    set x [expr {-$width / 2.0}]
    set taps {}
    set rows_total [expr {$plate_rows + 2}]
    set dummy_cells {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        lassign [lindex $columns $c] name used
        set reference [lindex $columns $c end]
        set w [device_field $reference w]
        set l [device_field $reference l]
        set hx [plate_geometry $w]
        set xc [expr {$x + $plate_gap / 2.0 + $hx}]
        set cell [unit_cell mim $w $l 1]
        set pad_half [expr {($w - 0.4) * $::plate_contact / 200.0 + 0.005}]
        set pad_left [expr {$xc - $hx + 0.2 + $w / 2.0 - $pad_half}]
        set pad_right [expr {$xc - $hx + 0.2 + $w / 2.0 + $pad_half}]
        set contact_left [expr {$xc + $hx - 0.5}]
        set contact_right [expr {$xc + $hx - 0.02}]
        set top_strip [list [expr {$xc - $hx - 0.055 - $strip_width}] [expr {$xc - $hx - 0.055}]]
        set bottom_strip [list [expr {$contact_right + 0.3}] [expr {$contact_right + 0.3 + $strip_width}]]
        set lowest ""
        for {set r 0} {$r < $rows_total} {incr r} {
            set yc [expr {$bottom + ($r + 0.5) * $height}]
            box values [grid $xc]um [grid $yc]um [grid $xc]um [grid $yc]um
            getcell $cell child 0 0
            set real [expr {$name ne "dummy" && $r >= 1 && $r <= $used}]
            if {$real} {
                if {$lowest eq ""} {set lowest [expr {$yc - 1.0}]}
                paint_rect m4 [lindex $top_strip 0] [expr {$yc - 1.0}] [expr {$pad_left + 0.5}] [expr {$yc + 1.0}]
                paint_rect m4 [expr {$contact_left}] [expr {$yc - 1.0}] [lindex $bottom_strip 1] [expr {$yc + 1.0}]
            } else {
                paint_rect m4 [expr {$pad_right - 0.5}] [expr {$yc - 1.0}] $contact_right [expr {$yc + 1.0}]
                lappend dummy_cells [list $c $r $xc $yc $hx $l]
                set dummy($c,$r) 1
            }
        }
        set top [expr {$bottom + $rows_total * $height}]
        if {$name ne "dummy"} {
            lassign [device_field $name nets] top_net bottom_net
            paint_rect m4 [lindex $top_strip 0] $lowest [lindex $top_strip 1] $top
            paint_rect m4 [lindex $bottom_strip 0] $lowest [lindex $bottom_strip 1] $top
            lappend taps [list $top_net [expr {([lindex $top_strip 0] + [lindex $top_strip 1]) / 2.0}] $top m4]
            lappend taps [list $bottom_net [expr {([lindex $bottom_strip 0] + [lindex $bottom_strip 1]) / 2.0}] $top m4]
        } else {
            # ring column: strip on its outer side
            if {$c == 0} {
                set strip $top_strip
                set jumper_from [lindex $top_strip 0]
                set jumper_to [expr {$pad_left + 0.5}]
            } else {
                set strip $bottom_strip
                set jumper_from $contact_left
                set jumper_to [lindex $bottom_strip 1]
            }
            for {set r 0} {$r < $rows_total} {incr r} {
                set yc [expr {$bottom + ($r + 0.5) * $height}]
                paint_rect m4 $jumper_from [expr {$yc - 1.0}] $jumper_to [expr {$yc + 1.0}]
            }
            paint_rect m4 [lindex $strip 0] [expr {$bottom + 0.5 * $height - 1.0}] [lindex $strip 1] $top
            lappend taps [list vss [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}] $top m4]
        }
        set x [expr {$x + 2 * $hx + $plate_gap}]
    }

    # dummy ties in third metal
    foreach cell $dummy_cells {
        lassign $cell c r xc yc hx l
        if {[info exists dummy([expr {$c + 1}],$r)]} {
            set next [lsearch -index 0 -inline -all $dummy_cells [expr {$c + 1}]]
            set next_x [lindex [lsearch -index 1 -inline $next $r] 2]
            set next_hx [lindex [lsearch -index 1 -inline $next $r] 4]
            paint_rect m3 [expr {$xc + $hx - 0.1}] [expr {$yc - 1.0}] [expr {$next_x - $next_hx + 0.1}] [expr {$yc + 1.0}]
        }
        if {[info exists dummy($c,[expr {$r + 1}])]} {
            paint_rect m3 [expr {$xc - 1.0}] [expr {$yc + $l / 2.0}] [expr {$xc + 1.0}] [expr {$yc + $height - $l / 2.0}]
        }
    }
    set top [expr {$bottom + $rows_total * $height}]
    return [list $taps [expr {$top - $plate_space / 2.0 + 0.3}] [expr {$width / 2.0}]]
}

# CHANNELS
proc net_width {net} {
    global wide track_width
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return $track_width
}

proc spine_order {} {
    global spines_left spines_right
    set order {}
    foreach left $spines_left right $spines_right {
        if {$left ne ""} {lappend order $left}
        if {$right ne ""} {lappend order $right}
    }
    return $order
}

# Assigns one track to each net of a channel, in spine order, then the rest by name.
proc channel_tracks {taps bottom} {
    global track_space
    set nets {}
    foreach tap $taps {lappend nets [lindex $tap 0]}
    set nets [lsort -unique $nets]
    set ordered {}
    foreach net [spine_order] {
        if {[lsearch $nets $net] >= 0} {lappend ordered $net}
    }
    foreach net $nets {
        if {[lsearch $ordered $net] < 0} {lappend ordered $net}
    }
    set y [expr {$bottom + $track_space}]
    set tracks {}
    foreach net $ordered {
        set width [net_width $net]
        set y [expr {$y + $width / 2.0}]
        lappend tracks $net [grid $y]
        set y [expr {$y + $width / 2.0 + $track_space}]
    }
    return [list $tracks $y]
}

# MAIN
load lifsha_amp
foreach entry [split [string trim $devices] "\n"] {
    set name [lindex $entry 0]
    set device($name) [lrange $entry 1 end]
}

# rows follow the table
# Names no longer in the table leave the rows, and unplaced transistors join the last
# row of their kind.
set kept {}
foreach {row kind spec} $rows {
    set names [expr {$kind eq "array" ? [lindex $spec 1] : $spec}]
    set known {}
    foreach name $names {
        if {$name eq "dummy" || [info exists device($name)]} {
            lappend known $name
        } else {
            puts "layout: $name is not in the table, left out of row $row"
        }
    }
    if {$kind eq "array"} {set known [list [lindex $spec 0] $known]}
    lappend kept $row $kind $known
}
set rows $kept
set placed {}
foreach {row kind spec} $rows {
    if {$kind eq "array"} {
        set placed [concat $placed [lindex $spec 1]]
    } else {
        set placed [concat $placed $spec]
        set last_row($kind) $row
    }
}
foreach name [array names device] {
    set model [device_field $name model]
    if {$model ne "mim" && [lsearch $placed $name] < 0} {
        set index [lsearch -exact $rows $last_row($model)]
        lset rows [expr {$index + 2}] [concat [lindex $rows [expr {$index + 2}]] $name]
    }
}

set y 0.0
set half_width 0.0
set channels {}
foreach {row kind spec} $rows {
    if {$kind eq "array"} {
        lassign [array_row $spec $y] taps channel_bottom half
    } else {
        lassign [mos_row $kind $spec $y] taps channel_bottom half
    }
    set half_width [expr {max($half_width, $half)}]
    lassign [channel_tracks $taps [expr {$channel_bottom + $channel_gap}]] tracks y
    lappend channels [list $taps $tracks]
    set y [expr {$y + $channel_gap}]
}

# SPINE POSITIONS
# Nets in more than one channel, and ports, get a spine; a net that no list places
# goes outside the others on the side with fewer spines.
foreach channel $channels {
    foreach {net y} [lindex $channel 1] {incr channel_count($net)}
}
set needed $ports
foreach net [lsort [array names channel_count]] {
    if {$channel_count($net) > 1 && $net ni $needed} {lappend needed $net}
}
set sides [list -1 [lmap net $spines_left {expr {$net in $needed ? $net : [continue]}}] \
    1 [lmap net $spines_right {expr {$net in $needed ? $net : [continue]}}]]
foreach net $needed {
    if {$net ni $spines_left && $net ni $spines_right} {
        set index [expr {[llength [lindex $sides 1]] <= [llength [lindex $sides 3]] ? 1 : 3}]
        lset sides $index [concat [lindex $sides $index] $net]
        puts "layout: $net is on no spine list, drawn at the outside"
    }
}
foreach {sign nets} $sides {
    set position [expr {$half_width + 1.0}]
    foreach net $nets {
        set width [expr {$net in {vdd vss} ? $supply_spine : $spine_width}]
        set spine_x($net) [expr {$sign * ($position + $width / 2.0)}]
        set spine_w($net) $width
        set position [expr {$position + $width + $spine_space}]
    }
}

# straps, tracks and spine joints
foreach channel $channels {
    lassign $channel taps tracks
    foreach {net track_y} $tracks {
        set xs {}
        foreach tap $taps {
            lassign $tap tap_net x tap_y layer
            if {$tap_net ne $net} continue
            set strap [expr {$layer eq "m3" ? 0.3 : $::strip_width}]
            paint_rect $layer [expr {$x - $strap / 2.0}] $tap_y [expr {$x + $strap / 2.0}] $track_y
            via_stack $x $track_y m2 $layer 1.0 [expr {$layer eq "m3" ? 0.4 : 0.56}]
            lappend xs $x
        }
        set width [net_width $net]
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            set scale [expr {min($width, $spine_w($net)) / 0.4}]
            via_stack $spine_x($net) $track_y m2 m4 [expr {max(1.0, $scale)}]
            lappend spine_y($net) $track_y
        }
        set xs [lsort -real $xs]
        paint_rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$track_y - $width / 2.0}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track_y + $width / 2.0}]
    }
}

foreach net [array names spine_y] {
    set ys [lsort -real $spine_y($net)]
    set half [expr {$spine_w($net) / 2.0}]
    paint_rect m4 [expr {$spine_x($net) - $half}] [expr {[lindex $ys 0] - 0.5}] \
        [expr {$spine_x($net) + $half}] [expr {[lindex $ys end] + 0.5}]
}

# PORTS
set index 0
foreach net $ports {
    incr index
    # a port that nothing uses still gets its pin, on a stub at the bottom
    if {![info exists spine_y($net)]} {
        if {![info exists spine_x($net)]} {error "layout: port $net has no place among the spines"}
        set spine_y($net) [list 1.0]
        set half [expr {$spine_w($net) / 2.0}]
        paint_rect m4 [expr {$spine_x($net) - $half}] 0.5 [expr {$spine_x($net) + $half}] 1.5
    }
    set ys [lsort -real $spine_y($net)]
    set yl [lindex $ys 0]
    set half [expr {$spine_w($net) / 2.0}]
    box values [grid [expr {$spine_x($net) - $half}]]um [grid [expr {$yl - 0.5}]]um \
        [grid [expr {$spine_x($net) + $half}]]um [grid [expr {$yl + 0.5}]]um
    label $net c m4
    port make $index
}

select top cell
puts "layout: core [box width] by [box height] internal units of 5 nm"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
