# CAPACITORS
# MIM units (cap_mim_m3_1): top plate, bottom plate, width and length in um.
set capacitors {
    xc1p1   sp  ap  9.85  9.85
    xc1p2   sp  ap  9.85  9.85
    xc1p3   sp  ap  9.85  9.85
    xc1p4   sp  ap  9.85  9.85
    xc1p5   sp  ap  9.85  9.85
    xc1p6   sp  ap  9.85  9.85
    xc1p7   sp  ap  9.85  9.85
    xc1p8   sp  ap  9.85  9.85
    xc1p9   sp  ap  9.85  9.85
    xc1p10  sp  ap  9.85  9.85
    xc1n1   sn  an  9.85  9.85
    xc1n2   sn  an  9.85  9.85
    xc1n3   sn  an  9.85  9.85
    xc1n4   sn  an  9.85  9.85
    xc1n5   sn  an  9.85  9.85
    xc1n6   sn  an  9.85  9.85
    xc1n7   sn  an  9.85  9.85
    xc1n8   sn  an  9.85  9.85
    xc1n9   sn  an  9.85  9.85
    xc1n10  sn  an  9.85  9.85
    xcdp1   sp  dp  9.85  9.85
    xcdp2   sp  dp  9.85  9.85
    xcdp3   sp  dp  9.85  9.85
    xcdp4   sp  dp  9.85  9.85
    xcdn1   sn  dn  9.85  9.85
    xcdn2   sn  dn  9.85  9.85
    xcdn3   sn  dn  9.85  9.85
    xcdn4   sn  dn  9.85  9.85
}

# ARRAY
# Top row first, inside a ring of dummy units. Turned by 180 degrees the array maps
# each half onto the other, and C1 and CD of one half share their centroid and their
# second moments, so that gradients up to the second order leave C1/(C1 + CD) alone.
set array {
    xc1n8   xcdp4   xc1n9   xc1p9   xc1n10  xcdn4   xc1p10
    xc1p5   xcdn3   xc1p6   xc1p7   xc1p8   xcdp3   xc1n7
    xc1p4   xcdn2   xc1n3   xc1n4   xc1n5   xcdp2   xc1n6
    xc1n1   xcdp1   xc1p1   xc1n2   xc1p2   xcdn1   xc1p3
}

# CHANNELS
# Third-metal tracks between the plate rows, lowest channel first, each from the
# bottom up. Every unit finds its top and bottom plate tracks in the channels on
# either side of its row, so top plates and bottom plates never share a channel; the
# vss tracks keep the summing nodes off the next row's bottom plates.
set channels {
    {sn sp vss}
    {ap an dp dn}
    {vss sp sn vss}
    {dp dn ap an}
    {vss sn sp}
}

# TRANSISTORS
# Drain, gate, source and body; total width, length and fingers.
set transistors {
    xbpp       nfet  {sp ph1e vcmi vss}  20  0.15  4
    xbpn       nfet  {sn ph1e vcmi vss}  20  0.15  4
    xclampapn  nfet  {ap pd vcm vss}     1   0.15  1
    xclampdpn  nfet  {dp pd vcm vss}     1   0.15  1
    xclampann  nfet  {an pd vcm vss}     1   0.15  1
    xclampdnn  nfet  {dn pd vcm vss}     1   0.15  1
    xclampapp  pfet  {ap pdb vcm vdd}    2   0.15  1
    xclampdpp  pfet  {dp pdb vcm vdd}    2   0.15  1
    xclampanp  pfet  {an pdb vcm vdd}    2   0.15  1
    xclampdnp  pfet  {dn pdb vcm vdd}    2   0.15  1
}

# SWITCHES
# Bootstrapped switch cells with the nets on their pins vdd, vss, in, out, ph1, ph1b,
# pd and pdb.
set switches {
    xflipap  lifsha_boot_flip   {vdd vss outp ap ph2 ph2b pd pdb}
    xflipdp  lifsha_boot_flip   {vdd vss outp dp ph2 ph2b pd pdb}
    xflipan  lifsha_boot_flip   {vdd vss outn an ph2 ph2b pd pdb}
    xflipdn  lifsha_boot_flip   {vdd vss outn dn ph2 ph2b pd pdb}
    xclearp  lifsha_boot_clear  {vdd vss vcm dp ph1 ph1b pd pdb}
    xclearn  lifsha_boot_clear  {vdd vss vcm dn ph1 ph1b pd pdb}
    xshort   lifsha_boot_clear  {vdd vss outn outp ph1 ph1b pd pdb}
}

# ROWS
# Blocks from left to right: a switch, or transistors that share one guard ring. The
# upper row stands on the bus with its pins down; the lower row hangs upside down
# under it. Transistor blocks right of the centre are mirrored.
set upper {
    {xclampapn xclampdpn} {xclampapp xclampdpp} spines xbpp xflipap xshort xflipan
    xbpn spines {xclampanp xclampdnp} {xclampann xclampdnn}
}
set lower {xflipdp xclearp xclearn xflipdn}

# BUS
# Third-metal lines between the rows, from the top down.
set bus {ap dp an dn outp outn vcm vcmi ph1e ph1eb ph1 ph1b ph2 ph2b pd pdb vdd vss}
set wide {vdd 1.0 vss 1.0}

# SPINES
# Fourth-metal verticals beside the array, from the inside out. The summing nodes end
# on their bottom-plate switches; the rest pass the upper row where it says "spines"
# and end on the bus.
set spines_left  {sp ap dp vss}
set spines_right {sn an dn vss}

set ports {vdd vss ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pd pdb}

# PITCHES
set column_gap      1.4
set channel_height  6.2
set track_pitch     1.0
set track_width     0.56
set top_stub        0.8   ;# offset of a top-plate stub from the plate centre
set bottom_stub     3.0   ;# offset of a bottom-plate stub
set spine_width     0.8
set spine_pitch     1.6
set spine_margin    1.5
set block_gap       1.5
set row_gap         3.0
set line_space      0.44
set pin_pitch       0.9   ;# between the pins of a transistor block
set block_inset     1.8   ;# from a transistor block's edge to its first gate pin

# The top contact covers only part of the plate, since Magic extracts fourth metal
# over a plate as wiring capacitance to its bottom plate.
set plate_contact 30      ;# percent of the plate width
set plate_offset  0.73    ;# plate centre left of the origin of the kit's unit cell

set output build/gds/lifsha_sampler.gds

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

# The centre is snapped first, so that a cut keeps its full size.
proc paint_square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set h [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts are painted after their pads, so that the contact type wins.
proc via_stack {x y from to {m3_pad 0.56}} {
    set layers {li m1 m2 m3 m4}
    set pads [list 0.4 0.36 0.4 $m3_pad 0.56]
    set cuts {mcon via1 via2 via3}
    set cut_sizes {0.17 0.26 0.28 0.32}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        paint_square [lindex $layers $i] $x $y [lindex $pads $i]
    }
    for {set i $first} {$i < $last} {incr i} {
        paint_square [lindex $cuts $i] $x $y [lindex $cut_sizes $i]
    }
}

proc net_width {net} {
    global wide track_width
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return $track_width
}

# The kit's generators draw at the origin of the cell being edited, so each distinct
# unit is its own cell.
proc unit_cell {model w l fingers} {
    set name [format "lifsha_sampler_%s_w%d_l%d_f%d" $model \
        [expr {round($w * 1000)}] [expr {round($l * 1000)}] $fingers]
    if {$name in [cellname list allcells]} {return $name}
    load $name
    box values 0 0 0 0
    if {$model eq "mim"} {
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $l nx 1 ny 1 ccov $::plate_contact]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    } else {
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_01v8_defaults] \
            [list w $w l $l nf $fingers guard 0 topc 0 botc 1 min_allc 0 min_effl 0.25]]
        sky130::sky130_fd_pr__${model}_01v8_draw $parameters
    }
    load lifsha_sampler
    return $name
}

proc place_cell {cell x y {orientation ""}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# MAIN
load lifsha_sampler
foreach {name top bottom w l} $capacitors {
    set capacitor($name) [list $top $bottom $w $l]
}
foreach {name model nets w l fingers} $transistors {
    set transistor($name) [list $model $nets $w $l $fingers]
}
foreach {name cell nets} $switches {
    set switch($name) [list $cell $nets]
}

# ARRAY GEOMETRY
# Rows and columns count from the dummy ring at 0. Pitches follow the largest unit.
# The kit's unit has third metal 0.2 um around its plate, and 1.46 um more on the
# right for the bottom-plate contact column, centred 1.4 um beyond the plate.
set grid_rows [lreverse [split [string trim $array] "\n"]]
set rows [llength $grid_rows]
set columns [llength [lindex $grid_rows 0]]
set size 0.0
foreach name [array names capacitor] {
    lassign $capacitor($name) top bottom w l
    set size [expr {max($size, $w, $l)}]
}
set column_pitch [expr {$size + 1.86 + $column_gap}]
set row_pitch [expr {$size + 0.4 + $channel_height}]
if {[llength $channels] != $rows + 1} {error "layout: $rows rows need [expr {$rows + 1}] channels"}

proc column_x {c} {return [expr {$c * $::column_pitch}]}
proc row_y {r} {return [expr {$r * $::row_pitch}]}

set axis [expr {[column_x [expr {($columns + 1) / 2.0}]]}]
set array_half [expr {($columns + 1) / 2.0 * $column_pitch + $size / 2.0 + 1.66}]
set array_bottom [expr {[row_y 0] - $size / 2.0 - 0.2}]

# tracks: channel k lies between rows k and k + 1
for {set k 0} {$k <= $rows} {incr k} {
    set tracks [lindex $channels $k]
    set centre [expr {([row_y $k] + [row_y [expr {$k + 1}]]) / 2.0}]
    set count [llength $tracks]
    for {set i 0} {$i < $count} {incr i} {
        set track($k,[lindex $tracks $i]) [expr {$centre + ($i - ($count - 1) / 2.0) * $track_pitch}]
    }
}

# UNITS
set dummy [unit_cell mim $size $size 1]
for {set r 0} {$r <= $rows + 1} {incr r} {
    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        if {$r == 0 || $c == 0 || $r == $rows + 1 || $c == $columns + 1} {
            place_cell $dummy [expr {$x + $plate_offset}] $y
            # top plate to bottom plate
            set pad [expr {($size - 0.4) * $plate_contact / 200.0}]
            paint_rect m4 [expr {$x + $pad - 0.5}] [expr {$y - 0.5}] \
                [expr {$x + $size / 2.0 + 1.64}] [expr {$y + 0.5}]
            continue
        }
        set name [lindex $grid_rows [expr {$r - 1}] [expr {$c - 1}]]
        if {![info exists capacitor($name)]} {error "layout: $name is in the array but not in the table"}
        if {[info exists placed($name)]} {error "layout: $name is twice in the array"}
        set placed($name) 1
        lassign $capacitor($name) top bottom w l
        place_cell [unit_cell mim $w $l 1] [expr {$x + $plate_offset}] $y

        foreach plate {top bottom} net [list $top $bottom] {
            set found {}
            foreach k [list [expr {$r - 1}] $r] {
                if {[info exists track($k,$net)]} {lappend found $k}
            }
            if {[llength $found] != 1} {error "layout: $name finds $net in [llength $found] channels"}
            set k [lindex $found 0]
            set side [expr {$k == $r ? 1 : -1}]
            set ty $track($k,$net)
            if {$plate eq "top"} {
                set sx [expr {$x + $side * $top_stub}]
                paint_rect m4 [expr {$sx - 0.4}] [expr {$y + $side * ($l / 2.0 - 1.0)}] \
                    [expr {$sx + 0.4}] [expr {$ty + $side * 0.28}]
            } else {
                # third metal off the plate's edge, fourth metal over the other tracks
                set sx [expr {$x + $side * $bottom_stub}]
                set vy [expr {$y + $side * ($size / 2.0 + 0.8)}]
                paint_rect m3 [expr {$sx - 0.28}] [expr {$y + $side * ($l / 2.0 + 0.1)}] \
                    [expr {$sx + 0.28}] $vy
                via_stack $sx $vy m3 m4
                paint_rect m4 [expr {$sx - 0.28}] $vy [expr {$sx + 0.28}] $ty
            }
            via_stack $sx $ty m3 m4
            lappend reach($k,$net) $sx
        }
    }
}
foreach name [array names capacitor] {
    if {![info exists placed($name)]} {error "layout: $name is not in the array"}
}

# DUMMY RING
# Third metal joins the plates of the top and bottom rows, fourth metal the contact
# columns of the side columns across the channels, where the vss tracks tie in.
foreach r [list 0 [expr {$rows + 1}]] {
    set y [row_y $r]
    for {set c 0} {$c <= $columns} {incr c} {
        paint_rect m3 [expr {[column_x $c] + $size / 2.0 + 1.5}] [expr {$y - 1.0}] \
            [expr {[column_x [expr {$c + 1}]] - $size / 2.0}] [expr {$y + 1.0}]
    }
}
set ring_columns {}
foreach c [list 0 [expr {$columns + 1}]] {
    set x [expr {[column_x $c] + $size / 2.0 + 1.4}]
    lappend ring_columns $x
    paint_rect m4 [expr {$x - 0.24}] [row_y 0] [expr {$x + 0.24}] [row_y [expr {$rows + 1}]]
    for {set k 0} {$k <= $rows} {incr k} {
        if {[info exists track($k,vss)]} {
            via_stack $x $track($k,vss) m3 m4
        }
    }
}

# TRANSISTOR BLOCKS
# Devices stand in one guard ring with their gate contacts towards the bus. Each
# device has a gate pin, its source and drain bars above it on second metal and their
# pins beside it; a drain that is not on the bus leaves upwards on fourth metal.
proc block_rect {layer u0 v0 u1 v1} {
    global frame
    paint_rect $layer [block_x $u0] [expr {$frame(y) + $v0}] [block_x $u1] [expr {$frame(y) + $v1}]
}

proc block_x {u} {
    global frame
    if {$frame(side) > 0} {return [expr {$frame(x) + $u}]}
    return [expr {$frame(x) + $frame(width) - $u}]
}

proc block_via {u v from to} {
    global frame
    via_stack [block_x $u] [expr {$frame(y) + $v}] $from $to [expr {$to eq "m4" ? 0.56 : 0.4}]
}

# Returns the width, the pins (net, x) on the bottom edge and the upward exits (net, x,
# top); without draw, only the width.
proc transistor_block {names x y side draw} {
    global transistor frame bus pin_pitch block_inset
    set model [lindex $transistor([lindex $names 0]) 0]
    lassign [expr {$model eq "nfet" ? {0.275 0.155} : {0.32 0.18}}] contact_gap centre
    set ring_bottom 0.8
    set gate_y [expr {$ring_bottom + 0.8}]
    set diffusion [expr {$gate_y + $contact_gap}]
    set tallest 0.0
    foreach name $names {
        lassign $transistor($name) model nets w l fingers
        set tallest [expr {max($tallest, double($w) / $fingers)}]
    }
    set source_y [expr {$diffusion + $tallest + 0.55}]
    set drain_y [expr {$diffusion + $tallest + 1.25}]
    set ring_top [expr {$drain_y + 0.8}]

    # widths first, so that a mirrored block knows its extent
    set u $block_inset
    set slots {}
    foreach name $names {
        lassign $transistor($name) model nets w l fingers
        set pitch [expr {($fingers > 1 && $l < 0.25 ? 0.25 : $l) + 0.29}]
        set half [expr {$fingers * $pitch / 2.0 + 0.145}]
        set gate_x $u
        set centre_x [expr {$gate_x + 0.6 + $half}]
        set source_x [expr {$centre_x + $half + 0.6}]
        set drain_x [expr {$source_x + $pin_pitch}]
        lappend slots [list $name $gate_x $centre_x $source_x $drain_x $pitch]
        set u [expr {$drain_x + $pin_pitch}]
    }
    set ring_right [expr {$u - $pin_pitch + 0.9}]
    set width [expr {$ring_right + 0.3}]
    if {!$draw} {return [list $width {} {}]}

    array set frame [list x $x y $y side $side width $width]
    set pins {}
    set exits {}
    foreach slot $slots {
        lassign $slot name gate_x centre_x source_x drain_x pitch
        lassign $transistor($name) model nets w l fingers
        lassign $nets drain gate source body
        set finger [expr {double($w) / $fingers}]
        set cell [unit_cell $model $finger $l $fingers]
        place_cell $cell [block_x $centre_x] [expr {$y + $diffusion + $finger / 2.0 - $centre}]

        # gate bar
        set last [expr {$centre_x + ($fingers - 1) * $pitch / 2.0}]
        set half_pad [expr {max(0.145, $l / 2.0 - 0.02)}]
        block_rect m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.385}] \
            [expr {$last + $half_pad}] [expr {$gate_y + 0.115}]
        block_via $gate_x [expr {$gate_y - 0.135}] m1 m3
        block_rect m3 [expr {$gate_x - 0.2}] 0 [expr {$gate_x + 0.2}] [expr {$gate_y - 0.135}]
        lappend pins [list $gate [block_x $gate_x]]

        # source and drain bars
        set top [expr {$diffusion + $finger}]
        set xs(source) {}
        set xs(drain) {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set u [expr {$centre_x + ($k - $fingers / 2.0) * $pitch}]
            set terminal [expr {$k % 2 ? "drain" : "source"}]
            set bar [expr {$k % 2 ? $drain_y : $source_y}]
            block_rect m1 [expr {$u - 0.115}] [expr {$top - 0.1}] [expr {$u + 0.115}] [expr {$bar + 0.21}]
            block_rect m1 [expr {$u - 0.16}] [expr {$bar - 0.21}] [expr {$u + 0.16}] [expr {$bar + 0.21}]
            block_via $u $bar m1 m2
            lappend xs($terminal) $u
        }
        block_rect m2 [expr {[lindex $xs(source) 0] - 0.2}] [expr {$source_y - 0.2}] \
            [expr {$source_x + 0.2}] [expr {$source_y + 0.2}]
        block_via $source_x $source_y m2 m3
        block_rect m3 [expr {$source_x - 0.2}] 0 [expr {$source_x + 0.2}] $source_y
        lappend pins [list $source [block_x $source_x]]
        if {$drain in $bus} {
            block_rect m2 [expr {[lindex $xs(drain) 0] - 0.2}] [expr {$drain_y - 0.2}] \
                [expr {$drain_x + 0.2}] [expr {$drain_y + 0.2}]
            block_via $drain_x $drain_y m2 m3
            block_rect m3 [expr {$drain_x - 0.2}] 0 [expr {$drain_x + 0.2}] $drain_y
            lappend pins [list $drain [block_x $drain_x]]
        } else {
            block_rect m2 [expr {$gate_x - 0.2}] [expr {$drain_y - 0.2}] \
                [expr {[lindex $xs(drain) end] + 0.2}] [expr {$drain_y + 0.2}]
            block_via $gate_x $drain_y m2 m4
            block_rect m4 [expr {$gate_x - 0.4}] $drain_y [expr {$gate_x + 0.4}] [expr {$ring_top + 0.6}]
            lappend exits [list $drain [block_x $gate_x] [expr {$y + $ring_top + 0.6}]]
        }
    }

    # guard ring, tied at its lower left
    set left [block_x 0.3]
    set right [block_x $ring_right]
    box values [grid [expr {min($left, $right)}]]um [grid [expr {$y + $ring_bottom}]]um \
        [grid [expr {max($left, $right)}]]um [grid [expr {$y + $ring_top}]]um
    if {$model eq "pfet"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    block_via 0.9 $ring_bottom li m3
    block_rect m3 0.7 0 1.1 $ring_bottom
    lappend pins [list $body [block_x 0.9]]
    return [list $width $pins $exits]
}

# SWITCH CELLS
foreach cell [lsort -unique [lmap {name cell nets} $switches {set cell}]] {
    set path build/gds/$cell.gds
    if {![file exists $path]} {error "layout: $path is missing"}
    gds read $path
    load $cell
    select top cell
    set bounds($cell) [lmap value [box values] {expr {$value / 200.0}}]
}
load lifsha_sampler

proc corridor {side} {
    global spines_left spines_right bus
    set spines [expr {$side > 0 ? $spines_left : $spines_right}]
    return [lmap net $spines {expr {$net in $bus ? $net : [continue]}}]
}

proc block_width {block} {
    global switch bounds spine_pitch
    if {$block eq "spines"} {
        return [expr {[llength [corridor 1]] * $spine_pitch}]
    }
    if {[info exists switch($block)]} {
        lassign $bounds([lindex $switch($block) 0]) x0 y0 x1 y1
        return [expr {$x1 - $x0}]
    }
    return [lindex [transistor_block $block 0 0 1 0] 0]
}

# Places a switch with its pin edge at y, upside down if flipped; returns its pins.
proc switch_block {name x y flipped} {
    global switch bounds
    lassign $switch($name) cell nets
    lassign $bounds($cell) x0 y0 x1 y1
    if {$flipped} {
        place_cell $cell [expr {$x - $x0}] [expr {$y + $y0}] v
    } else {
        place_cell $cell [expr {$x - $x0}] [expr {$y - $y0}]
    }
    identify $name
    set pins {}
    foreach pin {vdd vss in out ph1 ph1b pd pdb} net $nets {
        box values 0 0 0 0
        findlabel $name/$pin
        if {[box values] eq {0 0 0 0}} {error "layout: $cell has no pin $pin"}
        lassign [lmap value [box values] {expr {$value / 200.0}}] px0 py0 px1 py1
        lappend pins [list $net [expr {($px0 + $px1) / 2.0}]]
    }
    return $pins
}

# ROW PLACEMENT
# The gaps of the upper row widen until the bottom-plate switches, whose drains rise
# to the summing-node spines, stand clear of the array.
proc has_exit {block} {
    global transistor bus
    if {[info exists transistor([lindex $block 0])]} {
        foreach name $block {
            if {[lindex $transistor($name) 1 0] ni $bus} {return 1}
        }
    }
    return 0
}

set widths {}
foreach block $upper {lappend widths [block_width $block]}
set total [tcl::mathop::+ {*}$widths]
set gap $block_gap
while 1 {
    set upper_width [expr {$total + $gap * ([llength $upper] - 1)}]
    set x [expr {$axis - $upper_width / 2.0}]
    set clear 1
    foreach block $upper width $widths {
        set inset [expr {$x + $width / 2.0 < $axis ? $block_inset : $width - $block_inset}]
        if {[has_exit $block] && abs($x + $inset - $axis) < $array_half + $spine_margin} {set clear 0}
        set x [expr {$x + $width + $gap}]
    }
    if {$clear} break
    set gap [expr {$gap + 0.05}]
}

set lower_widths {}
foreach block $lower {lappend lower_widths [block_width $block]}
set lower_width [expr {[tcl::mathop::+ {*}$lower_widths] + $block_gap * ([llength $lower] - 1)}]

# bus lines from the top down
set line_y {}
set y 0.0
foreach net $bus {
    set width [net_width $net]
    set y [expr {$y - $width / 2.0}]
    dict set line_y $net $y
    set y [expr {$y - $width / 2.0 - $line_space}]
}
set bus_bottom [expr {$y + $line_space}]
set upper_y 1.2
set lower_y [expr {$bus_bottom - 1.2}]

# the rows and the bus hang under the array
set upper_height 0.0
foreach block $upper {
    if {[info exists switch($block)]} {
        lassign $bounds([lindex $switch($block) 0]) x0 y0 x1 y1
        set upper_height [expr {max($upper_height, $y1 - $y0)}]
    }
}
set shift [expr {$array_bottom - $row_gap - $upper_height - $upper_y}]
foreach net $bus {dict set line_y $net [expr {[dict get $line_y $net] + $shift}]}
set upper_y [expr {$upper_y + $shift}]
set lower_y [expr {$lower_y + $shift}]

set drops {}
set rises {}
set x [grid [expr {$axis - $upper_width / 2.0}]]
foreach block $upper width $widths {
    set side [expr {$x + $width / 2.0 < $axis ? 1 : -1}]
    if {$block eq "spines"} {
        set nets [corridor $side]
        for {set i 0} {$i < [llength $nets]} {incr i} {
            set offset [expr {($i + 0.5) * $spine_pitch}]
            set spine_x([lindex $nets $i],[expr {-$side}]) \
                [grid [expr {$side > 0 ? $x + $width - $offset : $x + $offset}]]
        }
    } elseif {[info exists switch($block)]} {
        set drops [concat $drops [switch_block $block $x $upper_y 0]]
    } else {
        lassign [transistor_block $block $x $upper_y $side 1] width pins block_exits
        set drops [concat $drops $pins]
        foreach exit $block_exits {
            lassign $exit net exit_x exit_top
            set exit_at($net) [list $exit_x $exit_top]
        }
    }
    set x [expr {$x + $width + $gap}]
}
set x [grid [expr {$axis - $lower_width / 2.0}]]
foreach block $lower width $lower_widths {
    set rises [concat $rises [switch_block $block $x $lower_y 1]]
    set x [expr {$x + $width + $block_gap}]
}

# SPINES
# The summing-node spines stand on their switches' exits.
foreach {sign spines} [list -1 $spines_left 1 $spines_right] {
    foreach net $spines {
        if {[info exists exit_at($net)]} {
            set spine_x($net,$sign) [lindex $exit_at($net) 0]
        }
        if {![info exists spine_x($net,$sign)]} {error "layout: the spine of $net has no place"}
    }
}

# channel tracks to their spines
for {set k 0} {$k <= $rows} {incr k} {
    foreach net [lindex $channels $k] {
        set ty $track($k,$net)
        set xs {}
        if {[info exists reach($k,$net)]} {set xs $reach($k,$net)}
        set ends {}
        foreach sign {-1 1} {
            if {[info exists spine_x($net,$sign)]} {
                lappend ends $spine_x($net,$sign)
                lappend spine_y($net,$sign) $ty
                via_stack $spine_x($net,$sign) $ty m3 m4
            }
        }
        if {$net eq "vss"} {set xs [concat $xs $ring_columns]}
        # summing tracks run the width of the array, mirrored about its axis
        if {$net in {sp sn}} {
            set sign [expr {[info exists spine_x($net,-1)] ? 1 : -1}]
            lappend xs [expr {$axis + $sign * (($columns - 1) / 2.0 * $column_pitch + $size / 2.0)}]
        }
        set xs [lsort -real [concat $xs $ends]]
        if {[llength $xs] == 0} continue
        paint_rect m3 [expr {[lindex $xs 0] - 0.28}] [expr {$ty - $track_width / 2.0}] \
            [expr {[lindex $xs end] + 0.28}] [expr {$ty + $track_width / 2.0}]
    }
}

# spine bodies
foreach key [array names spine_x] {
    lassign [split $key ,] net sign
    if {![info exists spine_y($key)]} continue
    set ys [lsort -real $spine_y($key)]
    set top [expr {[lindex $ys end] + 0.4}]
    if {[info exists exit_at($net)]} {
        set bottom [expr {[lindex $exit_at($net) 1] - 0.2}]
    } else {
        set bottom [dict get $line_y $net]
        lappend drops [list $net $spine_x($key) spine]
    }
    set half [expr {$spine_width / 2.0}]
    paint_rect m4 [expr {$spine_x($key) - $half}] $bottom [expr {$spine_x($key) + $half}] $top
}

# BUS
# Pins of the upper row drop on fourth metal, those of the lower row rise on second
# metal, so that the two never meet.
set upper_left [expr {$axis - $upper_width / 2.0}]
foreach drop $drops {
    lassign $drop net x kind
    set ly [dict get $line_y $net]
    if {$kind ne "spine"} {
        paint_rect m3 [expr {$x - 0.28}] [expr {$upper_y + 0.3}] [expr {$x + 0.28}] [expr {$upper_y - 0.8}]
        via_stack $x [expr {$upper_y - 0.5}] m3 m4
        paint_rect m4 [expr {$x - 0.28}] [expr {$upper_y - 0.5}] [expr {$x + 0.28}] $ly
    }
    via_stack $x $ly m3 m4
    lappend line_x($net) $x
}
foreach rise $rises {
    lassign $rise net x
    set ly [dict get $line_y $net]
    paint_rect m3 [expr {$x - 0.28}] [expr {$lower_y - 0.3}] [expr {$x + 0.28}] [expr {$lower_y + 0.8}]
    via_stack $x [expr {$lower_y + 0.5}] m2 m3
    paint_rect m2 [expr {$x - 0.2}] [expr {$lower_y + 0.5}] [expr {$x + 0.2}] $ly
    via_stack $x $ly m2 m3
    lappend line_x($net) $x
}
foreach net $bus {
    set ly [dict get $line_y $net]
    set half [expr {[net_width $net] / 2.0}]
    if {![info exists line_x($net)]} {
        # a port that nothing uses still gets its pin
        set line_x($net) [list $upper_left [expr {$upper_left + 2.0}]]
    }
    set xs [lsort -real $line_x($net)]
    paint_rect m3 [expr {[lindex $xs 0] - 0.4}] [expr {$ly - $half}] \
        [expr {[lindex $xs end] + 0.4}] [expr {$ly + $half}]
}

# PORTS
set index 0
foreach net $ports {
    incr index
    if {[dict exists $line_y $net]} {
        set xs [lsort -real $line_x($net)]
        set ly [dict get $line_y $net]
        set half [expr {[net_width $net] / 2.0}]
        box values [grid [lindex $xs 0]]um [grid [expr {$ly - $half}]]um \
            [grid [expr {[lindex $xs 0] + 0.4}]]um [grid [expr {$ly + $half}]]um
        label $net c m3
    } else {
        set key [expr {[info exists spine_x($net,-1)] ? "$net,-1" : "$net,1"}]
        set ys [lsort -real $spine_y($key)]
        set half [expr {$spine_width / 2.0}]
        box values [grid [expr {$spine_x($key) - $half}]]um [grid [expr {[lindex $ys end] - 0.2}]]um \
            [grid [expr {$spine_x($key) + $half}]]um [grid [expr {[lindex $ys end] + 0.4}]]um
        label $net c m4
    }
    port make $index
}

select top cell
puts "layout: lifsha_sampler [format %.2f [expr {[box width] / 200.0}]] by\
    [format %.2f [expr {[box height] / 200.0}]] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
