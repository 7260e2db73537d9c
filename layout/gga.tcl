# ===========================================================================
# gga.tcl - grounded-gate amplifier of the integrator core
# ===========================================================================

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# name  model  W  L  nf  fingers a unit  drain gate source (um, total W);
# a resistor's nf is its segments and its nets are top, bottom and body
set devices {
    MSX   pfet_01v8        32   2     16 8  sx    ibf   vdd
    MSC   pfet_01v8_lvt    16   0.5   4  4  x     vpc   sx
    MBD   pfet_01v8        8    2     4  4  ibg   ibg   vdd
    MPR   pfet_01v8        8    2     4  4  vgh   ibf   vdd
    MBM   pfet_01v8        2    2     1  1  nb    ibf   vdd
    MBC   pfet_01v8        2    2     1  1  vnc   ibf   vdd
    MLM   pfet_01v8        2    2     1  1  vrn   ibf   vdd
    MPB   pfet_01v8        0.5  2     1  1  vpc   vpc   vdd
    CPC   pfet_01v8        4    2     1  1  vdd   vpc   vdd
    SGP   pfet_01v8        2    0.15  1  1  gp    parkb vrp
    MRP   pfet_01v8_lvt    4    0.35  4  4  rpd   vrp   vdd
    MCP   pfet_01v8_lvt    4    0.35  4  4  rpe   vbf   rpd
    MRF   pfet_01v8        2    2     1  1  rph   ibf   vdd
    MDR   pfet_01v8        8    0.5   2  2  vrp   rph   vdd
    CIB   pfet_01v8        30   4     3  3  vdd   ibf   vdd
    CRN   pfet_01v8        40   4     4  4  vdd   vrn   vdd

    MCG   pfet_01v8_lvt    35   0.35  7  7  m     vbf   x

    MSF   pfet_01v8_lvt    2    0.35  1  1  dr    dr    vgh

    MNS   nfet_01v8        32   2     16 8  sn    nbf   vss
    MNC   nfet_01v8_lvt    16   0.5   4  4  gn    vnc   sn
    MSER  nfet_01v8_lvt    8    0.5   4  4  m     vgh   gn
    MSR   nfet_01v8_lvt    2    0.5   1  1  dr    vgh   hn
    MHN   nfet_01v8_lvt    2    0.5   1  1  hn    hn    vss
    MRN   nfet_01v8_lvt    4    0.5   2  2  vrn   vrn   vss
    MME   nfet_01v8        4    2     2  2  rpe   rpe   vss
    MMA   nfet_01v8        2    2     1  1  rph   rpe   vss
    MND   nfet_01v8        2    2     1  1  snd   nb    vss
    MNE   nfet_01v8_lvt    2    0.5   1  1  nb    vnc   snd
    MNB   nfet_01v8        0.5  2     1  1  vnc   vnc   vss
    MNP   nfet_01v8        2    2     1  1  vpc   nbf   vss
    CNC   nfet_01v8        4    2     1  1  vss   vnc   vss
    SGN   nfet_01v8        1    0.15  1  1  vrn   park  gn
    CNB   nfet_01v8        30   4     3  3  vss   nbf   vss
    CRP   nfet_01v8        30   4     3  3  vss   vrp   vss

    RVB   res_high_po_0p35 0.35 100   3  3  vbf   vbcg  vss
    RIB   res_high_po_0p35 0.35 150   3  3  ibf   ibg   vss
    RNB   res_high_po_0p35 0.35 150   3  3  nbf   nb    vss
    RZP   res_high_po_0p35 0.35 100   3  3  vrp   rpz   vss
}

# MIM capacitors: name  W  L  top  bottom (um)
set capacitors {
    CVB   20   20   vbf   vss
    CLS   17   17   gp    gn
    CCP   20   20   rph   rpz
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the top, each with its well and the net that biases it. The
# clamp replica MSR sits beside MSER, the pair replica MRN beside the gn
# cascode it copies, and the P replica MRP beside its cascode MCP.
set rows {
    {nwell:vdd {SGP.0 MSX.0 MSC.0 MSX.1 MBD.0 MPR.0 MBM.0 MBC.0 MLM.0 MPB.0
                CPC.0}}
    {nwell:vdd {MRP.0 MCP.0 MRF.0 MDR.0 CIB.0 CRN.0}}
    {nwell:x   {MCG.0}}
    {nwell:vgh {MSF.0}}
    {sub:vss   {SGN.0 MNS.0 MNC.0 MNS.1 MRN.0 MSER.0 MSR.0 MHN.0 MND.0 MNE.0
                MNB.0 MNP.0 MME.0 MMA.0}}
    {sub:vss   {CNB.0 CRP.0 CNC.0}}
    {sub:vss   {RVB.0 RIB.0 RNB.0 RZP.0}}
}
set mimrows {
    {up {CLS CVB CCP}}
}

set ports {x gn gp vrn vrp park parkb vbcg ibg vdd vss}

# Spines from the left, - an empty slot. x, gn and gp sit next to the rows,
# apart from each other, to keep their tracks short.
set spines {vss vdd vrn vrp m sx sn vgh dr hn vbf ibf nbf nb vnc vpc snd rpd
            rpe rph rpz ibg vbcg park parkb gp - gn - x}

# Quiet nets, given extra space from their neighbours
set spaced {x gn gp}

# ---------------------------------------------------------------------------
# Geometry (um)
# ---------------------------------------------------------------------------
set unit_gap    0.4
set track_pitch 0.6
set track_h     0.32
set spine_pitch 1.2
set spine_w     0.4
set ring_w      1.0
set row_gap     1.6
set quiet_gap   1.2

set cell gga
set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um \
        [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

# bounding box (um) of one layer's paint under a window, or {} if none
proc probe {layer x0 y0 x1 y1} {
    select clear
    box ${x0}um ${y0}um ${x1}um ${y1}um
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || [lindex $found 2] <= [lindex $found 0]} {return {}}
    return [lmap v $found {expr {$v * 0.005}}]
}

proc cellbox {inst} {
    select clear
    select cell $inst
    set b [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return $b
}

proc moveto {inst x y} {
    select clear
    select cell $inst
    move to ${x}um ${y}um
    select clear
}

# via stacks; each box is the drawn contact with its metal margins
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ---------------------------------------------------------------------------
# Tables to lookups
# ---------------------------------------------------------------------------
foreach {name model w l nf unit drain gate source} $devices {
    set dev($name) [list $model $w $l $nf $unit $drain $gate $source]
}
foreach {name w l top bottom} $capacitors {
    set cap($name) [list $w $l $top $bottom]
}
set spine_x {}
set i 0
foreach net $spines {
    if {$net ne "-"} {
        dict set spine_x $net [expr {0.6 + $i * $spine_pitch}]
    }
    incr i
}
set x_start [expr {[llength $spines] * $spine_pitch + 3.0}]

# nets of a unit's stripes (even, odd) and its gate
proc unit_nets {unit} {
    global dev
    lassign [split $unit .] name
    lassign $dev($name) model w l nf uf drain gate source
    return [list $source $drain $gate]
}

# tracks of a channel, in order of first use
proc add_track {chan net} {
    global tracks
    if {![info exists tracks($chan)]} {set tracks($chan) {}}
    if {$net ni $tracks($chan)} {lappend tracks($chan) $net}
}

# tracks of a channel downwards from top; returns the last one's y. The
# spaced nets go nearest the devices, so their stubs stay short and the
# other stubs only cross them.
proc place_tracks {chan top near} {
    global tracks track_y track_pitch quiet_gap spaced
    set quiet [lmap net $tracks($chan) {expr {$net in $spaced ? $net : [continue]}}]
    set other [lmap net $tracks($chan) {expr {$net in $spaced ? [continue] : $net}}]
    set tracks($chan) [expr {$near eq "below" ? [concat $other $quiet] : [concat $quiet $other]}]
    set y $top
    set previous ""
    foreach net $tracks($chan) {
        if {$previous ne ""} {
            set y [expr {$y - $track_pitch}]
            if {$net in $spaced || $previous in $spaced} {
                set y [expr {$y - $quiet_gap}]
            }
        }
        set track_y($chan,$net) $y
        set previous $net
    }
    return $y
}

# ---------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------
load $cell
set y [expr {0.0}]
set stubs {}
set groups {}
set straps {}
set previous ""

set r 0
foreach row $rows {
    lassign $row well units
    if {$well ne $previous} {
        if {$previous ne ""} {lappend groups [list $previous $group_top $y $group_right]}
        set y [expr {$y - $ring_w - 3.6}]
        set group_top $y
        set group_right 0
        set previous $well
    } else {
        # tap strip between rows of one group, for latch-up spacing
        lappend straps [list [llength $groups] [expr {$y + $row_gap - 0.2}] [expr {$y + $row_gap - 1.0}]]
        set y [expr {$y - 0.6}]
    }

    # channel above: drains, sources and resistor tops; below: gates and
    # resistor bottoms
    foreach unit $units {
        lassign [unit_nets $unit] even odd gate
        if {![string match res* [lindex $dev([lindex [split $unit .] 0]) 0]]} {
            add_track sd$r $even
        }
        add_track sd$r $odd
        add_track g$r $gate
    }
    set y [expr {[place_tracks sd$r [expr {$y - 0.4}] below] - $track_pitch - 0.2}]

    # first pass: generate and measure
    set x $x_start
    set height 0
    set placed {}
    foreach unit $units {
        lassign [split $unit .] name index
        lassign $dev($name) model w l nf uf
        set inst ${name}_$index
        box 0um 0um 0um 0um
        if {[string match res* $model]} {
            # segment length for the total L, with the generator's loss per bend
            set segment [expr {round(100 * ($l + 1.95 * ($nf - 1)) / $nf) / 100.0}]
            magic::gencell sky130::sky130_fd_pr__$model $inst \
                w $w l $segment nx $nf snake 1 guard 0
        } else {
            magic::gencell sky130::sky130_fd_pr__$model $inst \
                w [expr {$w / double($nf)}] l $l nf $uf guard 0 topc 0 botc 1
        }
        lassign [cellbox $inst] bx0 by0 bx1 by1
        moveto $inst $x 1000
        set height [expr {max($height, $by1 - $by0)}]
        lappend placed $unit $inst $x [expr {$bx1 - $bx0}]
        set x [expr {$x + $bx1 - $bx0 + $unit_gap}]
    }
    set group_right [expr {max($group_right, $x)}]
    set y [expr {$y - $height}]

    # second pass: bottoms aligned, stripes and gate pads found
    foreach {unit inst ux uw} $placed {
        lassign [split $unit .] name
        lassign $dev($name) model w l nf uf
        lassign [unit_nets $unit] even odd gate
        moveto $inst $ux $y
        lassign [cellbox $inst] bx0 by0 bx1 by1
        if {[string match res* $model]} {
            set ends [list [probe xpc $bx0 [expr {$by1 - 3}] $bx1 $by1] \
                          [probe xpc $bx0 $by0 $bx1 [expr {$by0 + 3}]]]
            foreach end $ends chan [list sd$r g$r] net [list $odd $gate] dir {up down} {
                # mcon on an li tongue beyond the poly contact, never on it
                lassign $end cx0 cy0 cx1 cy1
                set cx [expr {($cx0 + $cx1) / 2.0}]
                set cy [expr {$dir eq "up" ? $cy1 + 0.35 : $cy0 - 0.35}]
                rect li $cx0 [expr {$dir eq "up" ? $cy1 - 0.1 : $cy0 + 0.1}] $cx1 [expr {$cy + ($dir eq "up" ? 0.25 : -0.25)}]
                rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
                rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.2}] [expr {$cx + 0.13}] [expr {$cy + 0.2}]
                lappend stubs [list $chan $net $cx $cy $dir]
            }
            continue
        }
        lassign [probe metal1 $bx0 $by0 $bx1 $by1] mx0 my0 mx1 my1
        lassign [probe metal1 $bx0 [expr {$my1 - 0.06}] $bx1 [expr {$my1 - 0.04}]] sx0 - sx1
        set pitch [expr {($sx1 - $sx0 - 0.23) / $uf}]
        set first [expr {$sx0 + 0.115}]
        lassign [probe metal1 [expr {$first - 0.01}] $by0 [expr {$first + 0.01}] $by1] - sy0 - sy1
        set gx [expr {$first + $pitch / 2.0}]
        lassign [probe metal1 [expr {$gx - 0.01}] $by0 [expr {$gx + 0.01}] [expr {$sy0 - 0.01}]] - gy0 - gy1
        for {set k 0} {$k <= $uf} {incr k} {
            set net [expr {$k % 2 ? $odd : $even}]
            lappend stubs [list sd$r $net [expr {$first + $k * $pitch}] $sy1 up]
        }
        if {$uf > 1} {
            rect metal1 [expr {$gx - 0.1}] $gy0 [expr {$gx + ($uf - 1) * $pitch + 0.1}] $gy1
        }
        lappend stubs [list g$r $gate $gx $gy0 down]
    }

    set y [expr {[place_tracks g$r [expr {$y - 0.6}] above] - 0.4}]
    set y [expr {$y - $row_gap}]
    incr r
}
lappend groups [list $previous $group_top $y $group_right]

# ---------------------------------------------------------------------------
# Guard rings, one around each well group, and tap strips between its rows
# ---------------------------------------------------------------------------
set rx0 [expr {$x_start - $ring_w - 1.0}]
set bridges {}
set g 0
foreach group $groups {
    lassign $group well top bottom right
    lassign [split $well :] kind rail
    set rx1 [expr {$right + 0.6}]
    set ry1 [expr {$top + $ring_w}]
    set ry0 [expr {$bottom - $ring_w}]
    if {$kind eq "nwell"} {
        set diff nsd; set contact nsc
        rect nwell [expr {$rx0 - 0.4}] [expr {$ry0 - 0.4}] [expr {$rx1 + $ring_w + 0.4}] [expr {$ry1 + 0.4}]
    } else {
        set diff psd; set contact psc
    }
    foreach {a0 b0 a1 b1} [list $rx0 $ry0 [expr {$rx1 + $ring_w}] [expr {$ry0 + $ring_w}] \
                                $rx0 [expr {$ry1 - $ring_w}] [expr {$rx1 + $ring_w}] $ry1 \
                                $rx0 $ry0 [expr {$rx0 + $ring_w}] $ry1 \
                                $rx1 $ry0 [expr {$rx1 + $ring_w}] $ry1] {
        rect $diff $a0 $b0 $a1 $b1
        rect li [expr {$a0 + 0.1}] [expr {$b0 + 0.1}] [expr {$a1 - 0.1}] [expr {$b1 - 0.1}]
        rect metal1 [expr {$a0 + 0.1}] [expr {$b0 + 0.1}] [expr {$a1 - 0.1}] [expr {$b1 - 0.1}]
    }
    foreach {a0 b0 a1 b1} [list $rx0 $ry0 [expr {$rx1 + $ring_w}] [expr {$ry0 + $ring_w}] \
                                $rx0 [expr {$ry1 - $ring_w}] [expr {$rx1 + $ring_w}] $ry1] {
        rect $contact [expr {$a0 + 0.3}] [expr {$b0 + 0.3}] [expr {$a1 - 0.3}] [expr {$b0 + 0.47}]
        rect mcon [expr {$a0 + 0.3}] [expr {$b0 + 0.6}] [expr {$a1 - 0.3}] [expr {$b0 + 0.77}]
    }
    foreach {a0 b0 a1 b1} [list $rx0 $ry0 [expr {$rx0 + $ring_w}] $ry1 \
                                $rx1 $ry0 [expr {$rx1 + $ring_w}] $ry1] {
        rect $contact [expr {$a0 + 0.3}] [expr {$b0 + 1.1}] [expr {$a0 + 0.47}] [expr {$b1 - 1.1}]
        rect mcon [expr {$a0 + 0.6}] [expr {$b0 + 1.1}] [expr {$a0 + 0.77}] [expr {$b1 - 1.1}]
    }
    foreach strap $straps {
        lassign $strap strap_group b1 b0
        if {$strap_group != $g} continue
        rect $diff $rx0 $b0 [expr {$rx1 + $ring_w}] $b1
        rect li [expr {$rx0 + 0.1}] [expr {$b0 + 0.1}] [expr {$rx1 + $ring_w - 0.1}] [expr {$b1 - 0.1}]
        rect $contact [expr {$rx0 + 1.1}] [expr {$b0 + 0.3}] [expr {$rx1 - 0.1}] [expr {$b0 + 0.47}]
    }
    lappend bridges [list $rail [expr {$rx0 + 0.5}] [expr {$ry0 + 0.5}]]
    lappend bridges [list $rail [expr {$rx0 + 0.5}] [expr {$ry1 - 0.5}]]
    incr g
}

# ---------------------------------------------------------------------------
# MIM rows below the devices, plates taken out to their own channel
# ---------------------------------------------------------------------------
set y [expr {$y - $ring_w - 2.0}]
set r 0
foreach mimrow $mimrows {
    lassign $mimrow side names
    set chan m$r
    foreach name $names {
        lassign $cap($name) w l top bottom
        add_track $chan $top
        add_track $chan $bottom
    }
    if {$side eq "up"} {
        set y [expr {[place_tracks $chan $y below] - 1.5}]
    }

    set x $x_start
    set placed {}
    set height 0
    foreach name $names {
        lassign $cap($name) w l
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        moveto $name $x 2000
        lassign [cellbox $name] bx0 by0 bx1 by1
        lassign [probe metal3 [expr {$bx0 - 1}] [expr {$by0 - 1}] [expr {$bx1 + 3}] [expr {$by1 + 1}]] px0 py0 px1 py1
        set height [expr {max($height, $py1 - $py0)}]
        lappend placed $name $x [expr {$bx0 - $px0}] [expr {$by0 - $py0}] [expr {$py1 - $py0}]
        set x [expr {$x + $px1 - $px0 + 2.0}]
    }
    set mim_right($r) $x
    foreach {name ux dx dy h} $placed {
        lassign $cap($name) w l top bottom
        if {$side eq "up"} {
            set by [expr {$y - $h}]
        } else {
            set by [expr {$y - $height}]
        }
        moveto $name [expr {$ux + $dx}] [expr {$by + $dy}]
        lassign [cellbox $name] bx0 by0 bx1 by1
        lassign [probe metal3 [expr {$bx0 - 1}] [expr {$by0 - 1}] [expr {$bx1 + 3}] [expr {$by1 + 1}]] px0 py0 px1 py1
        lassign [probe mimcc $px0 $py0 $px1 $py1] tx0 ty0 tx1 ty1
        set top_x [expr {$tx0 + 0.6}]
        set bottom_x [expr {$px1 - 1.2}]
        if {$side eq "up"} {
            lappend stubs [list $chan $top $top_x $ty1 up4]
            lappend stubs [list $chan $bottom $bottom_x $py1 up3]
        } else {
            lappend stubs [list $chan $top $top_x $ty0 down4]
            lappend stubs [list $chan $bottom $bottom_x $py0 down3]
        }
    }
    set y [expr {$y - $height}]
    if {$side eq "down"} {
        set y [place_tracks $chan [expr {$y - 1.5}] above]
    }
    set y [expr {$y - 3.0}]
    incr r
}

# ---------------------------------------------------------------------------
# Stubs to their tracks
# ---------------------------------------------------------------------------
set h [expr {$track_h / 2.0}]
foreach stub $stubs {
    lassign $stub chan net sx sy dir
    set ty $track_y($chan,$net)
    switch $dir {
        up   {rect metal1 [expr {$sx - 0.13}] [expr {$sy - 0.1}] [expr {$sx + 0.13}] [expr {$ty + 0.16}]}
        down {rect metal1 [expr {$sx - 0.13}] [expr {$sy + 0.1}] [expr {$sx + 0.13}] [expr {$ty - 0.16}]}
        up4 - down4 {
            set s [expr {$dir eq "up4" ? -0.5 : 0.5}]
            set e [expr {$dir eq "up4" ? 0.3 : -0.3}]
            rect metal4 [expr {$sx - 0.3}] [expr {$sy + $s}] [expr {$sx + 0.3}] [expr {$ty + $e}]
            via3 $sx $ty
        }
        up3 - down3 {
            set s [expr {$dir eq "up3" ? -0.5 : 0.5}]
            set e [expr {$dir eq "up3" ? 0.3 : -0.3}]
            rect metal3 [expr {$sx - 0.3}] [expr {$sy + $s}] [expr {$sx + 0.3}] [expr {$ty + $e}]
        }
    }
    if {$dir in {up down}} {
        via1 $sx $ty
    } else {
        via2 $sx $ty
    }
    set end [expr {$sx + 0.3}]
    if {![info exists track_end($chan,$net)] || $track_end($chan,$net) < $end} {
        set track_end($chan,$net) $end
    }
}

# ---------------------------------------------------------------------------
# Tracks to the spines
# ---------------------------------------------------------------------------
foreach key [array names track_end] {
    lassign [split $key ,] chan net
    set ty $track_y($key)
    set sx [dict get $spine_x $net]
    rect metal2 [expr {$sx - 0.3}] [expr {$ty - $h}] $track_end($key) [expr {$ty + $h}]
    via2 $sx $ty
    lappend spine_y($net) $ty
}
foreach bridge $bridges {
    lassign $bridge net bx by
    set sx [dict get $spine_x $net]
    rect metal2 [expr {$sx - 0.3}] [expr {$by - $h}] [expr {$bx + 0.3}] [expr {$by + $h}]
    via1 $bx $by
    via2 $sx $by
    lappend spine_y($net) $by
}
foreach net [array names spine_y] {
    set sx [dict get $spine_x $net]
    set y0 [tcl::mathfunc::min {*}$spine_y($net)]
    set y1 [tcl::mathfunc::max {*}$spine_y($net)]
    rect metal3 [expr {$sx - $spine_w / 2}] [expr {$y0 - 0.6}] [expr {$sx + $spine_w / 2}] [expr {$y1 + 0.6}]

    # every net named, ports in schematic order
    box [expr {$sx - 0.1}]um [expr {$y1 + 0.2}]um [expr {$sx + 0.1}]um [expr {$y1 + 0.4}]um
    label $net c metal3
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
file mkdir $outdir
cd $outdir
writeall force
quit -noprompt
