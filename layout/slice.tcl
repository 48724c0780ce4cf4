load slice
snap internal

# coordinates in um; rect, place and net_label add oy, the origin of the half being drawn
set oy 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um [expr {$y1 + $::oy}]] [um $x2] [um [expr {$y2 + $::oy}]]
    paint $layer
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um [expr {$y + $::oy}]]
    identify $name
}

# metal1 is widened to the via width because the device strips are only 0.23 um
proc via1 {x y {h 0.26}} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - $h / 2.0 - 0.03}] [expr {$x + 0.13}] [expr {$y + $h / 2.0 + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $h / 2.0}] [expr {$x + 0.13}] [expr {$y + $h / 2.0}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.14}] [expr {$x + 0.23}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal metal2 track centred on y
proc track {x1 x2 y {h 0.5}} {
    rect metal2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# vertical metal3 line centred on x
proc vline {x y1 y2 {w 0.6}} {
    rect metal3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc net_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um [expr {$y1 + $::oy}]] [um $x2] [um [expr {$y2 + $::oy}]]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    net_label $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# tap strip contacted up to metal1 (psubdiff or nsubdiff)
proc tap {diff x1 x2 y1 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect ${diff}cont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$yc - 0.165}] [expr {$x2 - 0.12}] [expr {$yc + 0.165}]
    rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect metal1 $x1 $y1 $x2 $y2
}

# vss line down to an edge tap strip; the pad fills the strip so that it merges
# with the next slice's pad instead of leaving a 0.1 um gap
proc vss_drop {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
}

# device cells are generated unplaced so that place can put each origin exactly;
# guard 0 everywhere because the slice carries its own tap strips
set lib sky130::sky130_fd_pr__
set mix   [magic::gencell_makecell ${lib}nfet_01v8_lvt w 5 l 0.15 nf 2 guard 0]
set psel  [magic::gencell_makecell ${lib}nfet_01v8_lvt w 5 l 0.15 nf 6 guard 0]
set invn  [magic::gencell_makecell ${lib}nfet_01v8 w 3.25 l 0.28 nf 2 guard 0 botc 0]
set invnd [magic::gencell_makecell ${lib}nfet_01v8 w 3.25 l 0.28 nf 1 guard 0 botc 0]
set invp  [magic::gencell_makecell ${lib}pfet_01v8_lvt w 2.25 l 0.35 nf 2 guard 0 topc 0]
set invpd [magic::gencell_makecell ${lib}pfet_01v8_lvt w 2.25 l 0.35 nf 1 guard 0 topc 0]
# trim devices folded to four 5 um fingers so they fit under the mim cap
set trim  [magic::gencell_makecell ${lib}pfet_01v8_lvt w 5 l 1 nf 4 guard 0 botc 0]
set load  [magic::gencell_makecell ${lib}pfet_01v8_lvt w 4 l 1 nf 1 guard 0 topc 0]
set cmfb  [magic::gencell_makecell ${lib}nfet_01v8_lvt w 2 l 1 nf 1 guard 0 botc 0]
set rfres [magic::gencell_makecell ${lib}res_high_po_1p41 l 5.75 nx 2 guard 0]
# tail resistor drawn as two 8 um halves in series to keep it inside the lower tier
set tlres [magic::gencell_makecell ${lib}res_high_po_0p35 l 8 nx 2 guard 0]
set mim   [magic::gencell_makecell ${lib}cap_mim_m3_1 w 8 l 8]
# header folded to fifteen 4 um fingers so it fits between the pmos row and the n-tap
set hdr   [magic::gencell_makecell ${lib}pfet_01v8 w 4 l 0.15 nf 15 guard 0]
# enable inverter gates are joined by a poly strip, contacted only below the nmos
set enn   [magic::gencell_makecell ${lib}nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0]
set enp   [magic::gencell_makecell ${lib}pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 0]
set hold  [magic::gencell_makecell ${lib}nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]

# each input has a half of its own with its lnta and mixer rows;
# two switch rows, each with a sel track pair above and below, set the height of a half
set half 17.4
set height [expr {2 * $half}]
set width 76.6

# vertical lines through both halves
set xvdd 11.35
set xvcm 19.05
set xcart 20.0
set xvss 21.0
set xrxp 25.0
set xrx2p 26.7
set xrxn 28.4
set xrx2n 30.1
set xlo {36.6 39.2 41.8 44.4}
set xloc {47.0 49.6 52.2 54.8}
set xshield {35.3 37.9 40.5 43.1 45.7 48.3 50.9 53.5 56.1}
set xlink {57.2 58.1 59.0 59.9}
set xout {62.95 66.45 69.95 73.45}

# switch rows share their y with the mixer and phase select so the bb tracks run straight;
# slots relative to the row centre: input or output at 0, bb0..bb3 around it
set ya 4.6
set yb 12.8
set slot {-2.0 -1.0 1.0 2.0}

# mixer switch: middle strip to the lnta output, outer strips to one bb slot
proc mixer_switch {cell name x y bb} {
    place $cell $name $x $y
    via1 $x $y 0.4
    set ybb [expr {$y + [lindex $::slot $bb]}]
    via1 [expr {$x - 0.48}] $ybb 0.4
    via1 [expr {$x + 0.48}] $ybb 0.4
    # gate pads alternate top and bottom at l = 0.15; both go up to the lo line
    rect metal1 [expr {$x + 0.06}] [expr {$y + 2.64}] [expr {$x + 0.42}] [expr {$y + 3.02}]
    via1 [expr {$x + 0.24}] [expr {$y + 2.83}]
    rect metal2 [expr {$x - 0.3}] [expr {$y + 2.62}] [expr {$x + 0.45}] [expr {$y + 3.04}]
    via2 [expr {$x - 0.06}] [expr {$y + 2.83}]
    rect metal1 [expr {$x - 0.42}] [expr {$y - 3.02}] [expr {$x - 0.06}] [expr {$y - 2.64}]
    via1 [expr {$x - 0.24}] [expr {$y - 2.83}]
    rect metal2 [expr {$x - 0.45}] [expr {$y - 3.04}] [expr {$x + 0.3}] [expr {$y - 2.62}]
    via2 [expr {$x + 0.06}] [expr {$y - 2.83}]
}

# per input: name suffix, origin, rx lines, lo lines, bb rotation and first left-edge port.
# The second mixer's lo pins take lo3_c first, which moves each of its switches one bb slot on.
foreach n {"" 2} y0 [list 0 $half] xin [list [list $xrxp $xrxn] [list $xrx2p $xrx2n]] \
        xphase [list $xlo $xloc] shift {0 1} port {3 9} {
    set oy $y0
    lassign $xin xinp xinn

    # taps; the edge strips merge with the other half or the neighbouring slice
    tap psubdiff 0 $width 0 0.5
    tap psubdiff 0 $width [expr {$half - 0.5}] $half
    tap nsubdiff 1.0 32.0 15.9 16.3
    rect nwell 0.6 7.1 13.1 16.5
    # notched over the cmfb column to leave room for its tracks below the loads
    rect nwell 13.1 9.3 21.2 16.5
    rect nwell 21.2 7.1 32.5 16.5

    # lower tier: feedback and tail resistors, rotated to run along x
    set xres 6.85
    place $tlres x${n}r3 $xres 1.6 90
    place $rfres x${n}r12 $xres 4.35 90

    # tail halves joined at the left heads, vss at the lower right head
    rect metal1 0.8 1.06 2.905 2.14
    rect metal1 11.6 0.3 12.0 1.2
    rect metal1 12.3 1.89 12.6 2.9
    via1 12.45 2.65

    # feedback pins at the left heads
    track 0 3.8 3.405
    via1 3.5 3.405
    track 0 3.8 5.295
    via1 3.5 5.295

    # cmfb pair and reference pair
    set xma1 14.3
    set xma2 16.2
    set xmb1 18.1
    set xmb2 20.0
    set ycm 2.2
    place $cmfb x${n}ma1 $xma1 $ycm
    place $cmfb x${n}ma2 $xma2 $ycm
    place $cmfb x${n}mb1 $xmb1 $ycm
    place $cmfb x${n}mb2 $xmb2 $ycm

    # tail, sense and cm_out tracks over the cmfb devices
    track 12.3 19.6 2.65 0.36
    track 14.7 17.0 2.05 0.36
    track 17.3 20.9 1.45 0.36
    foreach x [list $xma1 $xma2 $xmb1 $xmb2] {
        via1 [expr {$x - 0.645}] 2.65
    }
    via1 [expr {$xma1 + 0.645}] 2.05
    via1 [expr {$xma2 + 0.645}] 2.05
    via1 [expr {$xmb1 + 0.645}] 1.45
    via1 [expr {$xmb2 + 0.645}] 1.45

    # cmfb gates: xma1 on out_p, xma2 on out_n, xmb pair on vcm
    rect metal1 [expr {$xma1 - 0.15}] 3.205 [expr {$xma1 + 0.15}] 3.6
    via1 $xma1 3.405
    rect metal1 [expr {$xma2 - 0.15}] 3.205 [expr {$xma2 + 0.15}] 5.0
    via1 $xma2 4.8
    rect metal1 [expr {$xmb1 - 0.45}] 3.205 [expr {$xmb2 + 0.45}] 3.435
    rect metal1 18.9 3.205 19.2 4.35
    via1 19.05 4.1
    rect metal2 18.75 3.85 19.35 4.35
    via2 19.05 4.1

    # inverters: dummy, A, B, B, A, dummy at one pitch in both rows;
    # the rows face each other across a gate channel holding the in_p and in_n tracks
    set yn 4.0
    set yp 8.9
    # pmos fingers of 2.25 um keep their gate edge where the 2.625 um ones had it
    set ypmos [expr {$yp - 0.1875}]
    set xinv {22.0 23.9 25.8 27.7 29.6 31.5}
    set role {d a b b a d}
    foreach x $xinv r $role {
        set i [lsearch -exact $xinv $x]
        if {$r eq "d"} {
            place $invnd x${n}mnd$i $x $yn
            place $invpd x${n}mpd$i $x $ypmos
            # dummy: gate and both sides on the rail
            rect metal1 [expr {$x - 0.4}] [expr {$yn + 1.4}] [expr {$x + 0.4}] [expr {$yn + 1.86}]
            rect metal1 [expr {$x - 0.435}] [expr {$yp - 1.57}] [expr {$x + 0.435}] [expr {$yp - 1.07}]
            foreach dx {-0.285 0.285} { via1 [expr {$x + $dx}] 2.6 }
            foreach dx {-0.32 0.32} { via1 [expr {$x + $dx}] 9.6 }
            continue
        }
        place $invn x${n}mn$r$i $x $yn
        place $invp x${n}mp$r$i $x $ypmos
        foreach dx {-0.57 0.57} { via1 [expr {$x + $dx}] 2.6 }
        foreach dx {-0.64 0.64} { via1 [expr {$x + $dx}] 9.6 }
        rect metal1 [expr {$x - 0.43}] [expr {$yn + 1.63}] [expr {$x + 0.43}] [expr {$yn + 1.86}]
        rect metal1 [expr {$x - 0.475}] [expr {$yp - 1.57}] [expr {$x + 0.475}] [expr {$yp - 1.34}]
        # a: drains on the out_p tracks, gate on in_p; b: out_n and in_n
        if {$r eq "a"} {
            lassign {3.4 8.75 6.2} ydrain_n ydrain_p ygate
        } else {
            lassign {4.8 7.95 6.9} ydrain_n ydrain_p ygate
        }
        via1 $x $ydrain_n
        via1 $x $ydrain_p
        rect metal1 [expr {$x - 0.43}] [expr {$yn + 1.63}] [expr {$x - 0.17}] [expr {$ygate + 0.23}]
        via1 [expr {$x - 0.3}] $ygate
        rect metal1 [expr {$x + 0.19}] [expr {$ygate - 0.17}] [expr {$x + 0.45}] [expr {$yp - 1.34}]
        via1 [expr {$x + 0.32}] $ygate
    }

    # inverter tracks; out_p and out_n also reach the resistors, trim and cmfb gates;
    # the pmos sources at 9.6 are vdd_switched
    track 20.8 32.0 2.6
    track 10.3 34.25 3.4
    track 10.3 33.25 4.8
    track 21.5 32.0 6.2 0.4
    track 21.5 32.0 6.9 0.4
    track 8.2 33.25 7.95
    track 2.3 34.25 8.75
    track 1.0 32.0 9.6
    via1 10.6 3.4
    via1 10.6 4.8

    # upper tier: trim pair under the mim cap
    set xt1 3.8
    set xt2 9.7
    set yt 10.2
    place $trim x${n}mt1 $xt1 $yt
    place $trim x${n}mt2 $xt2 $yt
    foreach dx {-2.58 0 2.58} {
        via1 [expr {$xt1 + $dx}] 9.6
        via1 [expr {$xt2 + $dx}] 9.6
    }
    foreach dx {-1.29 1.29} {
        via1 [expr {$xt1 + $dx}] 8.75
        via1 [expr {$xt2 + $dx}] 7.95
    }
    rect metal1 1.415 12.725 12.085 13.3
    track 0 12.085 13.05 0.4
    foreach x [list $xt1 $xt2] {
        foreach dx {-1.935 -0.645 0.645 1.935} { via1 [expr {$x + $dx}] 13.05 }
    }

    # cmfb loads: xml1 diode-connected, both gates on sense, sources joined to vdd_switched
    set xl1 15.0
    set xl2 17.2
    set yl 11.8
    place $load x${n}ml1 $xl1 $yl
    place $load x${n}ml2 $xl2 $yl
    rect metal1 [expr {$xl1 - 0.45}] 9.545 [expr {$xl2 + 0.45}] 9.8
    rect metal1 [expr {$xl1 + 0.53}] 9.75 [expr {$xl1 + 0.76}] 10.0
    via1 [expr {$xl1 + 0.645}] 10.25
    rect metal2 15.45 10.0 16.3 10.5
    via2 16.05 10.25
    track 10.5 17.0 12.5 0.4
    via1 [expr {$xl1 - 0.645}] 12.5
    via1 [expr {$xl2 - 0.645}] 12.5
    rect metal2 12.7 9.6 13.1 12.5
    track 0 18.0 13.6 0.4
    via1 [expr {$xl2 + 0.645}] 13.6

    # sense and cm_out links between tiers
    vline 16.05 1.87 10.5 0.5
    via2 16.05 2.05
    vline 17.55 1.27 13.8 0.5
    via2 17.55 1.45
    via2 17.55 13.6

    # mim cap from cm_out (top plate) to vdd (bottom plate, merged into the vdd line);
    # the cm_out drop stays 1.34 um clear of the plate (capm.11)
    place $mim x${n}c1 7.45 12.5
    rect metal4 0.65 13.35 3.1 13.85
    rect metal3 0.3 13.3 1.1 13.9
    via2 0.5 13.6
    via3 0.85 13.6

    # vdd runs over the mim bottom plate right of the capm, so its via2 stay 0.1 um clear (capm.8).
    # A metal2 track along the n-tap takes it to the header.
    via1 $xvdd 16.1
    rect metal2 [expr {$xvdd - 0.25}] 15.4 [expr {$xvdd + 0.25}] 16.3
    via2 $xvdd 15.6
    via2 $xvdd 16.1
    track $xvdd 30.0 16.1 0.4

    # supply header: even strips on vdd, odd strips on vdd_switched
    set xh 26.5
    set yh 13.05
    place $hdr x${n}mh $xh $yh
    track 22.7 30.3 14.05
    track 22.7 30.3 12.05
    for {set k 0} {$k < 16} {incr k} {
        via1 [expr {$xh - 3.6 + 0.48 * $k}] [expr {$k % 2 ? 12.05 : 14.05}]
    }
    # stubs up to vdd and down to vdd_switched
    foreach dx {-2.64 0.24 3.12} {
        rect metal2 [expr {$xh + $dx - 0.25}] 14.05 [expr {$xh + $dx + 0.25}] 16.1
        rect metal2 [expr {$xh - $dx - 0.25}] 9.6 [expr {$xh - $dx + 0.25}] 12.05
    }

    # enable inverter under the cartesian line, its output up the left of the header
    # to both rows of gate pads
    set xen $xcart
    place $enn x${n}men $xen 6.445
    place $enp x${n}mep $xen 10.8
    rect poly [expr {$xen - 0.075}] 7.1 [expr {$xen + 0.075}] 9.9
    rect metal1 [expr {$xen + 0.105}] 6.6 [expr {$xen + 0.335}] 15.485
    rect metal1 [expr {$xen + 0.105}] 10.615 [expr {$xh + 3.505}] 10.845
    rect metal1 [expr {$xen + 0.105}] 15.255 [expr {$xh + 3.025}] 15.485
    rect metal1 [expr {$xen - 0.335}] 11.7 [expr {$xen - 0.105}] 16.0
    via1 [expr {$xen - 0.22}] 6.6
    track [expr {$xen - 0.45}] [expr {$xvss + 0.25}] 6.6 0.4
    via2 $xvss 6.6
    if {$n eq ""} {
        # first input always on: gate to vdd at the pmos source
        rect metal1 19.2 5.71 [expr {$xen + 0.145}] 5.94
        rect metal1 19.2 5.71 19.45 9.9
        rect metal1 19.2 9.65 [expr {$xen - 0.105}] 9.9
    } else {
        # second input on while cartesian is high
        via1 $xen 5.77
        rect metal2 [expr {$xen - 0.25}] 5.57 [expr {$xen + 0.25}] 5.97
        via2 $xen 5.77
    }

    # cm_out hold beside the enable nmos: drain to the cm_out line, source on the vss track,
    # gate over to header_gate on metal2 to pass the first input's enable tie
    set xhold 18.3
    place $hold x${n}mn_hold $xhold 6.6
    via1 [expr {$xhold + 0.22}] 6.6
    track [expr {$xhold + 0.05}] [expr {$xen - 0.4}] 6.6 0.4
    rect metal1 17.42 6.0 [expr {$xhold - 0.105}] 6.3
    via1 17.55 6.15
    rect metal2 17.32 5.96 17.78 6.34
    via2 17.55 6.15
    via1 $xhold 7.3
    via1 [expr {$xen + 0.22}] 7.3
    rect metal2 [expr {$xhold - 0.25}] 7.1 [expr {$xen + 0.4}] 7.5

    # lnta taps on the vertical lines
    via2 $xvss 2.6
    via2 $xinp 6.2
    via2 $xinn 6.9
    vss_drop $xvss 0.25
    vss_drop $xvss [expr {$half - 0.25}]

    # lnta outputs to the mixer rows
    set xend [expr {[lindex $xphase end] + 0.7}]
    vline 33.0 4.55 13.1 0.5
    vline 34.0 3.15 9.0 0.5
    via2 33.0 4.8
    via2 33.0 7.95
    via2 33.0 $yb
    via2 34.0 3.4
    via2 34.0 8.75
    via2 34.0 $ya
    track 33.75 $xend $ya 0.6
    track 32.75 $xend $yb 0.6

    # bb tracks from the mixer to the last phase-select column
    foreach y [list $ya $yb] {
        foreach s $slot { track [expr {[lindex $xphase 0] - 0.8}] 74.7 [expr {$y + $s}] 0.6 }
    }

    # mixer switches under their lo lines
    foreach k {0 1 2 3} x $xphase {
        mixer_switch $mix x${n}m[expr {$k + 1}] $x $ya [expr {($k + $shift) % 4}]
        mixer_switch $mix x${n}m[expr {$k + 5}] $x $yb [expr {($k + $shift + 2) % 4}]
    }

    # lnta outputs named for the start-up bench's probes; the names stay off the vertical
    # lines because Magic makes no port where a pin's box covers a second label
    net_label lnta${n}_p metal2 31.2 3.3 31.4 3.5
    net_label lnta${n}_n metal2 31.2 4.7 31.4 4.9

    # loop-break pins on the left edge
    pin fb${n}_p metal2 0 3.155 0.5 3.655 $port
    pin fb${n}_n metal2 0 5.045 0.5 5.545 [expr {$port + 1}]
    pin cm${n}_out metal2 0 13.4 0.5 13.8 [expr {$port + 2}]
    pin cm${n}_ctl metal2 0 12.85 0.5 13.25 [expr {$port + 3}]
}
set oy 0

# lnta lines
vline $xvdd 0 $height 0.8
vline $xvcm 0 $height
# static, so narrower to fit between vcm and vss
vline $xcart 0 $height 0.5
vline $xvss 0 $height 0.8
foreach x [list $xrxp $xrx2p $xrxn $xrx2n] { vline $x 0 $height }

# lo lines with vss shields between phases; 2.6 um pitch leaves 0.6 um to each shield
foreach x [concat $xlo $xloc] { vline $x 0 $height 0.8 }
foreach x $xshield {
    vline $x 0 $height
    foreach y [list 0.25 [expr {$half - 0.25}] [expr {$half + 0.25}] [expr {$height - 0.25}]] {
        vss_drop $x $y
    }
}

# bb links join the four rows
set rows [list $ya $yb [expr {$ya + $half}] [expr {$yb + $half}]]
foreach j {0 1 2 3} x $xlink {
    set s [lindex $slot $j]
    vline $x [expr {$ya + $s - 0.3}] [expr {[lindex $rows end] + $s + 0.3}] 0.5
    foreach y $rows { via2 $x [expr {$y + $s}] }
}

# phase select switch: outer strips to the output, inner strips to bb,
# gate bars on both sides, each tied to its sel track
proc select_switch {cell name x y bb} {
    place $cell $name $x $y
    foreach dx {-1.44 -0.48 0.48 1.44} { via1 [expr {$x + $dx}] $y 0.4 }
    set ybb [expr {$y + [lindex $::slot $bb]}]
    foreach dx {-0.96 0 0.96} { via1 [expr {$x + $dx}] $ybb 0.4 }
    rect metal1 [expr {$x - 0.865}] [expr {$y + 2.66}] [expr {$x + 1.345}] [expr {$y + 3.0}]
    rect metal1 [expr {$x - 1.345}] [expr {$y - 3.0}] [expr {$x + 0.865}] [expr {$y - 2.66}]
    via1 [expr {$x + 0.25}] [expr {$y + 2.83}]
    via1 [expr {$x - 0.25}] [expr {$y - 2.83}]
}

# row r holds the sel r switches, and the one under output k takes bb (k - r) mod 4
foreach r {0 1 2 3} y $rows {
    foreach k {0 1 2 3} c $xout {
        select_switch $psel xs[expr {4 * $r + $k + 1}] $c $y [expr {($k - $r) % 4}]
        track [expr {$c - 1.65}] [expr {$c + 1.65}] $y 0.6
        via2 [expr {$c - 0.25}] $y
        via2 [expr {$c + 0.25}] $y
    }
}
foreach c $xout { vline $c 0 $height 1.0 }

# sel tracks on both sides of each row, joined at the right end
set xsel 75.9
foreach y $rows {
    track 60.7 [expr {$xsel + 0.25}] [expr {$y - 2.83}] 0.4
    track 60.7 $width [expr {$y + 2.83}] 0.4
    vline $xsel [expr {$y - 3.03}] [expr {$y + 3.03}] 0.5
    via2 $xsel [expr {$y - 2.83}]
    via2 $xsel [expr {$y + 2.83}]
}

# ports in schematic order
pin rx_p metal3 [expr {$xrxp - 0.3}] 0 [expr {$xrxp + 0.3}] $height 1
pin rx_n metal3 [expr {$xrxn - 0.3}] 0 [expr {$xrxn + 0.3}] $height 2
pin rx2_p metal3 [expr {$xrx2p - 0.3}] 0 [expr {$xrx2p + 0.3}] $height 7
pin rx2_n metal3 [expr {$xrx2n - 0.3}] 0 [expr {$xrx2n + 0.3}] $height 8
foreach k {0 1 2 3} x $xlo x2 $xloc {
    pin lo$k metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $height [expr {13 + $k}]
    pin lo${k}_c metal3 [expr {$x2 - 0.4}] 0 [expr {$x2 + 0.4}] $height [expr {17 + $k}]
}
foreach r {0 1 2 3} y $rows {
    pin sel$r metal2 [expr {$width - 0.5}] [expr {$y + 2.63}] $width [expr {$y + 3.03}] [expr {21 + $r}]
}
foreach name {i_p q_p i_n q_n} c $xout index {25 26 27 28} {
    pin $name metal3 [expr {$c - 0.5}] 0 [expr {$c + 0.5}] $height $index
}
pin cartesian metal3 [expr {$xcart - 0.25}] 0 [expr {$xcart + 0.25}] $height 29
pin vcm metal3 [expr {$xvcm - 0.3}] 0 [expr {$xvcm + 0.3}] $height 30
pin vdd metal3 [expr {$xvdd - 0.4}] 0 [expr {$xvdd + 0.4}] $height 31
pin vss metal3 [expr {$xvss - 0.4}] 0 [expr {$xvss + 0.4}] $height 32

# abutment box
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"

file mkdir build/gds
gds write build/gds/slice.gds
quit -noprompt
