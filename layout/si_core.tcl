# ===========================================================================
# si_core.tcl - integrator core, four class AB pairs
# ===========================================================================

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# name  model  W  L  nf  fingers a unit  drain gate source (um, total W)
set devices {
    MNac  nfet_01v8_lvt  24   0.5   12 4  x     nac   vss
    MNaf  nfet_01v8_lvt  24   0.5   12 4  x     naf   vss
    MNbc  nfet_01v8_lvt  24   0.5   12 4  x     nbc   vss
    MNbf  nfet_01v8_lvt  24   0.5   12 4  x     nbf   vss
    QNCa1 nfet_01v8_lvt  6    0.5   3  3  oa1   nac   vss
    QNFa1 nfet_01v8_lvt  6    0.5   3  3  oa1   naf   vss
    QNCa2 nfet_01v8_lvt  6    0.5   3  3  oa2   nac   vss
    QNFa2 nfet_01v8_lvt  6    0.5   3  3  oa2   naf   vss
    QNCb1 nfet_01v8_lvt  6    0.5   3  3  ob1   nbc   vss
    QNFb1 nfet_01v8_lvt  6    0.5   3  3  ob1   nbf   vss
    QNCb2 nfet_01v8_lvt  6    0.5   3  3  ob2   nbc   vss
    QNFb2 nfet_01v8_lvt  6    0.5   3  3  ob2   nbf   vss
    ZN    nfet_01v8_lvt  4    0.5   2  2  vss   vss   vss

    MPac  pfet_01v8_lvt  12   0.35  12 4  x     pac   vdd
    MPaf  pfet_01v8_lvt  12   0.35  12 4  x     paf   vdd
    MPbc  pfet_01v8_lvt  12   0.35  12 4  x     pbc   vdd
    MPbf  pfet_01v8_lvt  12   0.35  12 4  x     pbf   vdd
    QPCa1 pfet_01v8_lvt  3    0.35  3  3  oa1   pac   vdd
    QPFa1 pfet_01v8_lvt  3    0.35  3  3  oa1   paf   vdd
    QPCa2 pfet_01v8_lvt  3    0.35  3  3  oa2   pac   vdd
    QPFa2 pfet_01v8_lvt  3    0.35  3  3  oa2   paf   vdd
    QPCb1 pfet_01v8_lvt  3    0.35  3  3  ob1   pbc   vdd
    QPFb1 pfet_01v8_lvt  3    0.35  3  3  ob1   pbf   vdd
    QPCb2 pfet_01v8_lvt  3    0.35  3  3  ob2   pbc   vdd
    QPFb2 pfet_01v8_lvt  3    0.35  3  3  ob2   pbf   vdd
    ZP    pfet_01v8_lvt  2    0.35  2  2  vdd   vdd   vdd

    SNac  nfet_01v8      4    0.15  1  1  gn    ca    nac
    SNaf  nfet_01v8      4    0.15  1  1  gn    fa    naf
    SNbc  nfet_01v8      4    0.15  1  1  gn    cb    nbc
    SNbf  nfet_01v8      4    0.15  1  1  gn    fb    nbf
    DNac  nfet_01v8      2    0.15  1  1  nac   cab   nac
    DNaf  nfet_01v8      2    0.15  1  1  naf   fab   naf
    DNbc  nfet_01v8      2    0.15  1  1  nbc   cbb   nbc
    DNbf  nfet_01v8      2    0.15  1  1  nbf   fbb   nbf
    RNaf  nfet_01v8      0.5  0.15  1  1  vrn   ca    naf
    RNbf  nfet_01v8      0.5  0.15  1  1  vrn   cb    nbf
    KNac  nfet_01v8      1    0.15  1  1  lpnac lp    vss
    KNaf  nfet_01v8      1    0.15  1  1  lpnaf lp    vss
    KNbc  nfet_01v8      1    0.15  1  1  lpnbc lp    vss
    KNbf  nfet_01v8      1    0.15  1  1  lpnbf lp    vss
    TPac  nfet_01v8_lvt  4    0.15  1  1  gp    ca    pac
    TPaf  nfet_01v8_lvt  4    0.15  1  1  gp    fa    paf
    TPbc  nfet_01v8_lvt  4    0.15  1  1  gp    cb    pbc
    TPbf  nfet_01v8_lvt  4    0.15  1  1  gp    fb    pbf
    TDac  nfet_01v8_lvt  2    0.15  1  1  pac   cab   pac
    TDaf  nfet_01v8_lvt  2    0.15  1  1  paf   fab   paf
    TDbc  nfet_01v8_lvt  2    0.15  1  1  pbc   cbb   pbc
    TDbf  nfet_01v8_lvt  2    0.15  1  1  pbf   fbb   pbf

    SPac  pfet_01v8      8    0.15  1  1  pac   cab   gp
    SPaf  pfet_01v8      8    0.15  1  1  paf   fab   gp
    SPbc  pfet_01v8      8    0.15  1  1  pbc   cbb   gp
    SPbf  pfet_01v8      8    0.15  1  1  pbf   fbb   gp
    DPac  pfet_01v8      4    0.15  1  1  pac   ca    pac
    DPaf  pfet_01v8      4    0.15  1  1  paf   fa    paf
    DPbc  pfet_01v8      4    0.15  1  1  pbc   cb    pbc
    DPbf  pfet_01v8      4    0.15  1  1  pbf   fb    pbf
    RPaf  pfet_01v8      1    0.15  1  1  paf   cab   vrp
    RPbf  pfet_01v8      1    0.15  1  1  pbf   cbb   vrp
    KPac  pfet_01v8      2    0.15  1  1  lppac lpb   vdd
    KPaf  pfet_01v8      2    0.15  1  1  lppaf lpb   vdd
    KPbc  pfet_01v8      2    0.15  1  1  lppbc lpb   vdd
    KPbf  pfet_01v8      2    0.15  1  1  lppbf lpb   vdd
}

# MIM capacitors: name  W  L  top  bottom (um)
set capacitors {
    CNac 13   13   nac   vss
    LNac 17.9 17.9 nac   lpnac
    CPac 9.8  9.8  pac   vdd
    LPac 13   13   pac   lppac
    CNaf 13   13   naf   vss
    LNaf 17.9 17.9 naf   lpnaf
    CPaf 9.8  9.8  paf   vdd
    LPaf 13   13   paf   lppaf
    CNbc 13   13   nbc   vss
    LNbc 17.9 17.9 nbc   lpnbc
    CPbc 9.8  9.8  pbc   vdd
    LPbc 13   13   pbc   lppbc
    CNbf 13   13   nbf   vss
    LNbf 17.9 17.9 nbf   lpnbf
    CPbf 9.8  9.8  pbf   vdd
    LPbf 13   13   pbf   lppbf
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the top, each with its well and the net that biases it and a
# list of units (device.index). The memory rows interleave A with B and
# coarse with fine, with the 1:4 copies between them and a dummy at each end.
set rows {
    {nwell:vdd {SPac.0 DPac.0 SPaf.0 DPaf.0 SPbc.0 DPbc.0 SPbf.0 DPbf.0
                RPaf.0 RPbf.0 KPac.0 KPaf.0 KPbc.0 KPbf.0}}
    {nwell:vdd {ZP.0 MPac.0 MPaf.0 MPbc.0 MPbf.0 QPCa1.0 QPFa1.0 QPCb1.0
                QPFb1.0 MPbf.1 MPbc.1 MPaf.1 MPac.1 QPCa2.0 QPFa2.0 QPCb2.0
                QPFb2.0 MPac.2 MPaf.2 MPbc.2 MPbf.2 ZP.1}}
    {sub:vss   {ZN.0 MNac.0 MNaf.0 MNbc.0 MNbf.0 QNCa1.0 QNFa1.0 QNCb1.0
                QNFb1.0 MNbf.1 MNbc.1 MNaf.1 MNac.1 QNCa2.0 QNFa2.0 QNCb2.0
                QNFb2.0 MNac.2 MNaf.2 MNbc.2 MNbf.2 ZN.1}}
    {sub:vss   {TPac.0 TDac.0 TPaf.0 TDaf.0 TPbc.0 TDbc.0 TPbf.0 TDbf.0
                SNac.0 DNac.0 SNaf.0 DNaf.0 SNbc.0 DNbc.0 SNbf.0 DNbf.0
                RNaf.0 RNbf.0 KNac.0 KNaf.0 KNbc.0 KNbf.0}}
}
set mimrows {
    {up   {CNac LNac CPac LPac CNaf LNaf CPaf LPaf}}
    {down {CNbc LNbc CPbc LPbc CNbf LNbf CPbf LPbf}}
}

set ports {x gn gp vrn vrp ca cab fa fab cb cbb fb fbb oa1 oa2 ob1 ob2 lp lpb
           vdd vss}

# Spines from the left. A rail# entry is a shield of that rail between
# two storage gates, and - an empty slot. x has no slot here because it is
# taken out at the middle of the memory rows.
set spines {vss vdd ca cab fa fab cb cbb fb fbb lp lpb vrn vrp oa1 oa2 ob1 ob2
            lpnac lpnaf lpnbc lpnbf lppac lppaf lppbc lppbf
            vss# nac vss# naf vss# nbc vss# nbf vss# vdd# pac vdd# paf vdd#
            pbc vdd# pbf vdd# - gp - - gn}

# Quiet nets: storage gates get a rail of their own supply on each side,
# and x, gn and gp get extra space from their neighbours
set rail {nac vss naf vss nbc vss nbf vss pac vdd paf vdd pbc vdd pbf vdd}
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

set cell si_core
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
set shields {}
set i 0
foreach net $spines {
    set sx [expr {0.6 + $i * $spine_pitch}]
    if {[string match *# $net]} {
        lappend shields [string trimright $net #] $sx $i
    } elseif {$net ne "-"} {
        dict set spine_x $net $sx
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

# a rail track on each side of every storage gate of a channel
proc shield_tracks {chan} {
    global tracks rail
    set out {}
    foreach net $tracks($chan) {
        if {[dict exists $rail $net]} {
            set supply [dict get $rail $net]
            if {[lindex [split [lindex $out end] #] 0] ne $supply} {
                lappend out $supply#[llength $out]
            }
            lappend out $net $supply#[expr {[llength $out] + 1}]
        } else {
            lappend out $net
        }
    }
    set tracks($chan) $out
}

# tracks of a channel downwards from top; returns the last one's y. The
# spaced nets go nearest the devices, so their stubs stay short and the
# other stubs only cross them.
proc place_tracks {chan top near} {
    global tracks track_y track_pitch quiet_gap spaced
    shield_tracks $chan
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
    if {![info exists track_end($chan,$net)]} {
        set track_begin($chan,$net) [expr {$sx - 0.3}]
        set track_end($chan,$net) [expr {$sx + 0.3}]
    }
    set track_begin($chan,$net) [expr {min($track_begin($chan,$net), $sx - 0.3)}]
    set track_end($chan,$net) [expr {max($track_end($chan,$net), $sx + 0.3)}]
}

# ---------------------------------------------------------------------------
# Tracks to the spines
# ---------------------------------------------------------------------------
# x is taken out at the middle of the P memory row and drops straight to
# the N memory row, so its tracks end at the outer drains
lassign [list $track_begin(sd1,x) $track_end(sd1,x)] x0 x1
dict set spine_x x [expr {round(($x0 + $x1) / 2.0 / 0.01) * 0.01}]

foreach key [array names track_y] {
    lassign [split $key ,] chan net
    set ty $track_y($key)
    if {[string match *#* $net]} {
        set net [lindex [split $net #] 0]
        set sx [dict get $spine_x $net]
        set i [lsearch $tracks($chan) [lindex [split $key ,] 1]]
        set x1 {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set neighbour $chan,[lindex $tracks($chan) $j]
            if {[info exists track_end($neighbour)]} {lappend x1 $track_end($neighbour)}
        }
        if {$x1 eq ""} continue
        set x0 [expr {$sx - 0.3}]
        set x1 [tcl::mathfunc::max {*}$x1]
    } elseif {[info exists track_end($key)]} {
        set sx [dict get $spine_x $net]
        set x0 [expr {min($sx - 0.3, $track_begin($key))}]
        set x1 [expr {max($sx + 0.3, $track_end($key))}]
    } else {
        continue
    }
    rect metal2 $x0 [expr {$ty - $h}] $x1 [expr {$ty + $h}]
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

# shields between the storage gate spines, as long as their neighbours and
# tied to every rail track they cross
foreach {net sx i} $shields {
    set ys {}
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        set neighbour [lindex $spines $j]
        if {[info exists spine_y($neighbour)]} {lappend ys {*}$spine_y($neighbour)}
    }
    if {$ys eq ""} continue
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
    set taps [lmap y $spine_y($net) {expr {$y >= $y0 && $y <= $y1 ? $y : [continue]}}]
    if {$taps eq ""} {error "shield at $sx um crosses no $net track"}
    rect metal3 [expr {$sx - $spine_w / 2}] $y0 [expr {$sx + $spine_w / 2}] $y1
    foreach y $taps {via2 $sx $y}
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

# Device cells take the name of this cell. The generator names them by a
# short hash of their parameters, which gives gga's cells of other sizes the
# same names, and both scripts write into one folder.
foreach child [cellname list children $cell] {
    cellname rename $child ${cell}_$child
}

file mkdir $outdir
cd $outdir
writeall force
quit -noprompt
