# SIZES
# Cell, switch width and fingers, Cboot side in um.
set cells {
    lifsha_boot        30   6  17
    lifsha_boot_flip   14   2  14
    lifsha_boot_clear   4   1   9
}

# DRIVE
# Nets are the even stripes, the gate and the odd stripes; widths are totals. The
# boosted nets (gate, top, bottom) take the inner stripes, which have less junction.
set drive {
    xtop      pfet  3    0.25  2  {vdd gate top}
    xpass     pfet  10   0.25  4  {top x gate}
    xin       nfet  4    0.15  2  {in gate bottom}
    xhold     nfet  1    0.15  1  {x gate bottom}
    xcasc     nfet  6    0.15  2  {mid vdd gate}
    xoff      nfet  6    0.15  2  {vss ph1b mid}
    xoffpd    nfet  0.5  0.15  1  {vss pd mid}
    xlow      nfet  4    0.15  2  {vss ph1b bottom}
    xlowpd    nfet  0.5  0.15  1  {vss pd bottom}
    xstartpd  nfet  0.5  0.15  1  {bottom pd xs}
    xstart2   nfet  1    0.15  1  {bottom ph1 xs}
    xstart1   nfet  1    0.15  1  {x pdb xs}
    xup1      pfet  1    0.25  1  {vdd ph1 x}
    xup2      pfet  1    0.25  1  {vdd pdb x}
}

# One row of wells from left to right, each with its guard ring and the net that ties it.
set regions {
    nwell  top  {xpass xtop}
    ring   vss  {xsw xin xhold xcasc xoff xoffpd xlow xlowpd xstartpd xstart2 xstart1}
    nwell  vdd  {xup1 xup2}
}

# Pins in port order along the bottom edge, on third metal.
set pins {vdd vss in out ph1 ph1b pd pdb}

# Second-metal tracks below the row, nearest first. Nets on one track must not overlap.
# The capacitor's nets lie above every pin's track, so that its straps and the pins'
# never meet.
set tracks {gate top bottom x {mid xs} pdb pd ph1b ph1 out in vss vdd}

# PITCHES
set column       0.54     ;# finger pitch of the kit's devices at these lengths
set track_pitch  0.6
set track_width  0.4
set pin_pitch    1.5
set pin_width    0.8
set pin_first    1.6
set ring_gap     1.2      ;# between the centre lines of neighbouring rings
set ring_left    1.0
set strap_x      0.5      ;# top-plate strap, left of the capacitor

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts are painted after their pads, so that the contact type wins.
proc via {x y from to} {
    set layers {li m1 m2 m3 m4}
    set pads {0.33 0.36 0.4 0.56 0.56}
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.28 0.32}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        square [lindex $layers $i] $x $y [lindex $pads $i]
    }
    for {set i $first} {$i < $last} {incr i} {
        square [lindex $cuts $i] $x $y [lindex $sizes $i]
    }
}

# The kit's generators draw at the origin of the cell being edited, so each device is
# its own cell until the top cell is flattened.
proc unit {model w l fingers} {
    set name [format "lifsha_boot_%s_w%d_l%d_f%d" $model [expr {round($w * 1000)}] \
        [expr {round($l * 1000)}] $fingers]
    if {$name in [cellname list allcells]} {return $name}
    load $name
    box values 0 0 0 0
    if {$model eq "mim"} {
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    } else {
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_01v8_defaults] \
            [list w $w l $l nf $fingers guard 0 topc 0 botc 1 min_allc 0 min_effl 0.25 viagate 0]]
        sky130::sky130_fd_pr__${model}_01v8_draw $parameters
    }
    return $name
}

# TRANSISTORS
# Gate contacts face the channel below. A first-metal drop one column left of the
# device carries the gate, whose contacts are joined in local interconnect; every
# source and drain stripe drops straight to its track.
proc transistor {parent model w l fingers nets gate_x gate_y} {
    global column drops
    set w [expr {double($w) / $fingers}]
    set cell [unit $model $w $l $fingers]
    lassign [expr {$model eq "nfet" ? {0.275 0.155} : {0.32 0.18}}] contact_gap centre
    set diffusion [expr {$gate_y + $contact_gap}]
    set first [expr {$gate_x + $column}]
    set last [expr {$first + $fingers * $column}]
    load $parent
    set x [expr {($first + $last) / 2.0}]
    set y [expr {$diffusion + $w / 2.0 - $centre}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0

    lassign $nets even gate odd
    rect li [expr {$gate_x}] [expr {$gate_y - 0.085}] [expr {$last - $column / 2.0 + 0.165}] \
        [expr {$gate_y + 0.085}]
    via $gate_x $gate_y li m1
    lappend drops [list $gate $gate_x [expr {$gate_y + 0.18}]]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend drops [list [expr {$k % 2 ? $odd : $even}] [expr {$first + $k * $column}] \
            [expr {$diffusion + 0.1}]]
    }
    return [list $last [expr {$diffusion + $w}]]
}

# CELL
proc boot_cell {cell width fingers side} {
    global drive regions pins tracks column track_pitch track_width pin_pitch pin_width
    global pin_first ring_gap ring_left strap_x drops
    set drops {}
    foreach {name model w l count nets} $drive {
        set device($name) [list $model $w $l $count $nets]
    }
    set device(xsw) [list nfet $width 0.15 $fingers {in gate out}]

    load ${cell}_draft
    set lowest [expr {$pin_width + 0.4}]
    set count [llength $tracks]
    for {set i 0} {$i < $count} {incr i} {
        foreach net [lindex $tracks $i] {
            set track($net) [expr {$lowest + ($count - 1 - $i) * $track_pitch}]
        }
    }
    set ring_bottom [expr {$lowest + ($count - 1) * $track_pitch + 0.8}]
    set gate_y [expr {$ring_bottom + 0.45}]

    # devices, well by well
    set x $ring_left
    set ring_top 0.0
    foreach {kind tie names} $regions {
        set gate_x [expr {$x + $column}]
        set high 0.0
        foreach name $names {
            lassign $device($name) model w l count nets
            lassign [transistor ${cell}_draft $model $w $l $count $nets $gate_x $gate_y] last top_edge
            set high [expr {max($high, $top_edge)}]
            set gate_x [expr {$last + $column}]
        }
        set high [expr {$high + 0.5}]
        box values [grid $x]um [grid $ring_bottom]um [grid $gate_x]um [grid $high]um
        if {$kind eq "nwell"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
        set corners [expr {$kind eq "nwell" ? [list $x] : [list $x $gate_x]}]
        foreach corner $corners {
            via $corner $ring_bottom li m1
            lappend drops [list $tie $corner $ring_bottom]
        }
        set ring_top [expr {max($ring_top, $high)}]
        set x [expr {$gate_x + $ring_gap}]
    }

    # BOOTSTRAP CAPACITOR
    # The top plate leaves at its lower left corner on fourth metal, to a third-metal
    # strap; the bottom plate's own third metal runs down over the row. Both end on
    # their tracks. The kit centres the plate and its contact column together, which
    # puts the plate 0.73 um left of the origin. Other third metal keeps 1.34 um from
    # the plate (capm.11).
    set capacitor [unit mim $side $side 1]
    load ${cell}_draft
    set cap_left [expr {$strap_x + 1.7}]
    set cap_bottom [expr {$ring_top + 1.2}]
    set cap_x [expr {$cap_left + 0.73 + $side / 2.0}]
    set cap_y [expr {$cap_bottom + $side / 2.0}]
    box values [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
    getcell $capacitor child 0 0
    set contact_y [expr {$cap_bottom + 0.7}]
    rect m4 [expr {$strap_x - 0.28}] [expr {$contact_y - 0.5}] [expr {$cap_left + 1.0}] \
        [expr {$contact_y + 0.5}]
    via $strap_x $contact_y m3 m4
    rect m3 [expr {$strap_x - 0.3}] $track(top) [expr {$strap_x + 0.3}] $contact_y
    via $strap_x $track(top) m2 m3
    set plate_x [expr {$cap_left + 1.0}]
    rect m3 [expr {$plate_x - 0.4}] $track(bottom) [expr {$plate_x + 0.4}] $cap_bottom
    via $plate_x $track(bottom) m2 m3
    set reach(top) [list $strap_x]
    set reach(bottom) [list $plate_x]

    # PINS
    set x $pin_first
    foreach net $pins {
        rect m3 [expr {$x - $pin_width / 2.0}] 0 [expr {$x + $pin_width / 2.0}] \
            [expr {$track($net) + 0.3}]
        via [expr {$x - 0.2}] $track($net) m2 m3
        via [expr {$x + 0.2}] $track($net) m2 m3
        set pin_x($net) $x
        lappend reach($net) [expr {$x - 0.2}] [expr {$x + 0.2}]
        set x [expr {$x + $pin_pitch}]
    }

    # TRACKS
    foreach drop $drops {
        lassign $drop net x y
        set y_track $track($net)
        rect m1 [expr {$x - 0.115}] $y_track [expr {$x + 0.115}] $y
        via $x $y_track m1 m2
        lappend reach($net) $x
    }
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - $track_width / 2.0}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + $track_width / 2.0}]
        set span($net) [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach row $tracks {
        if {[llength $row] < 2} continue
        set spans [lsort -real -index 0 [lmap net $row {set span($net)}]]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 0.9} {
                error "layout: the nets $row overlap on their shared track"
            }
        }
    }

    # FLATTEN
    # A flat cell keeps the generators' cell names out of the levels that place it.
    select top cell
    flatten $cell
    load $cell

    # LABELS
    set index 0
    foreach net $pins {
        incr index
        box values [grid [expr {$pin_x($net) - $pin_width / 2.0}]]um 0um \
            [grid [expr {$pin_x($net) + $pin_width / 2.0}]]um [grid $pin_width]um
        label $net c m3
        port make $index
    }
    foreach net {gate top bottom x xs mid} {
        set x [expr {([lindex $span($net) 0] + [lindex $span($net) 1]) / 2.0}]
        box values [grid [expr {$x - 0.1}]]um [grid [expr {$track($net) - 0.1}]]um \
            [grid [expr {$x + 0.1}]]um [grid [expr {$track($net) + 0.1}]]um
        label $net c m2
    }

    select top cell
    puts "layout: $cell [format %.2f [expr {[box width] / 200.0}]] by\
        [format %.2f [expr {[box height] / 200.0}]] um"
    file mkdir build/gds
    gds write build/gds/$cell.gds
}

foreach {cell width fingers side} $cells {
    boot_cell $cell $width $fingers $side
}
quit -noprompt
