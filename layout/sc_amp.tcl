# ------------------------------------------------------------------------------------------
# sc_amp.tcl  drawing of the switched-capacitor amplifier
# ------------------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/sc_amp.tcl
# Every coordinate is in um. x = 0 is the symmetry axis: the active side (SP, TP[c]) is
# drawn at x < 0 and the dark side (SN, TN[c]) is its mirror image.

set out_dir build/layout
file mkdir $out_dir

# ==========================================================================================
# Drawing helpers
# ==========================================================================================

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# one cut between metal n and metal n+1, with pads on both (0.4 um where a pad stands
# alone, for the minimum area)
proc via {n x y {pad 0.3}} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y 0.4}
}

# M4 riser from an M3 bar or track at y1 to another at y2
proc riser {x y1 y2} {
    via 3 $x $y1
    via 3 $x $y2
    vwire metal4 $x $y1 $y2
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc place {cell x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# ==========================================================================================
# Devices
# ==========================================================================================
# A MOS is the kit's generator cell with its gates joined on top, and a tap strip under it
# (substrate tie, or well tie in its own piece of NWell). The generator's guard ring is not
# used because its implant sits too close to the gate ends for the kit's maximal deck
# (pSD.i1, pSD.j1). Three M3 bars are drawn over the device: D on the even diffusion
# stripes, S on the odd ones, G on the gate contacts. dev(NAME,*) keeps the bar heights,
# the bar ends and the tie point on the strip.

proc mos {name type x y w l nf {mirror 0}} {
    global dev
    set cov [expr {int(100 - 30.0 / $w)}]
    if {$w < 0.8} {set cov 60}
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf \
        conn_gates 1 topc 1 botc 0 guard 0 viasrc $cov viadrn $cov]
    place $cell $x $y

    set p [expr {$l + 0.38}]
    if {$w >= 2} {
        set yd [expr {$y + $w / 4.0}]
        set ys [expr {$y - $w / 4.0}]
    } else {
        set yd [expr {$y - 0.095}]
        set ys $yd
    }
    set yg [expr {$y + $w / 2.0 + 0.125}]

    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x + ($i - $nf / 2.0) * $p}]}
    # a mirrored single-finger device takes its drain on the right-hand stripe
    set order [expr {$mirror && $nf % 2 ? {D 1 S 0} : {D 0 S 1}}]
    foreach {term first} $order {
        set ybar [expr {$term eq "D" ? $yd : $ys}]
        set lo {}
        set hi {}
        for {set i $first} {$i <= $nf} {incr i 2} {
            set xi [lindex $xs $i]
            rect via2 [expr {$xi - 0.1}] [expr {$ybar - 0.1}] [expr {$xi + 0.1}] [expr {$ybar + 0.1}]
            # short stripes of narrow devices get an M2 patch for the minimum area
            if {$w < 2} {rect metal2 [expr {$xi - 0.15}] [expr {$ybar - 0.35}] [expr {$xi + 0.15}] [expr {$ybar + 0.15}]}
            if {$lo eq ""} {set lo $xi}
            set hi $xi
        }
        hwire metal3 $ybar [expr {$lo - 0.1}] [expr {$hi + 0.1}]
        set dev($name,y$term) $ybar
        set dev($name,l$term) [expr {$lo - 0.25}]
        set dev($name,r$term) [expr {$hi + 0.25}]
    }

    set g0 [expr {$x - ($nf - 1) * $p / 2.0}]
    set g1 [expr {$x + ($nf - 1) * $p / 2.0}]
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$g0 + $j * $p}]
        rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    }
    hwire metal3 $yg [expr {$g0 - 0.1}] [expr {$g1 + 0.1}]
    set dev($name,yG) $yg
    set dev($name,lG) [expr {$g0 - 0.25}]
    set dev($name,rG) [expr {$g1 + 0.25}]

    # tap strip 0.5 um under the diffusion
    set half [expr {max($nf * $p / 2.0 + 0.15, 0.5)}]
    set top [expr {$y - $w / 2.0 - 0.095 - 0.6}]
    set tap [expr {$type eq "pmos" ? "hvntap" : "hvptap"}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x - $half - 0.8}] [expr {$top - 0.36 - 0.9}] [expr {$x + $half + 0.8}] $y
    }
    rect $tap [expr {$x - $half - 0.1}] [expr {$top - 0.46}] [expr {$x + $half + 0.1}] [expr {$top + 0.1}]
    rect ${tap}c [expr {$x - $half}] [expr {$top - 0.36}] [expr {$x + $half}] $top

    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,ringy) [expr {$top - 0.18}]
}

# tap strip up to an M3 pad at x
proc ringtie {name x} {
    global dev
    stack 1 3 $x $dev($name,ringy)
    return $dev($name,ringy)
}

# riser from a device bar (D, S or G) at x to a track at y
proc tap {name term x y} {
    global dev
    riser $x $dev($name,y$term) $y
}


# horizontal M3 tracks: each net's track spans every point that reaches it
proc track {net y} {
    global track_y track_x
    set track_y($net) $y
    set track_x($net) {}
}

proc reach {net x} {
    global track_x
    lappend track_x($net) $x
}

# riser from (x, y) to the net's track
proc to_track {net x y} {
    global track_y
    riser $x $y $track_y($net)
    reach $net $x
}

# plain M4 down or up to the track, with no cut at the start
proc m4_to_track {net x y} {
    global track_y
    vwire metal4 $x $y $track_y($net)
    via 3 $x $track_y($net)
    reach $net $x
}

proc draw_tracks {} {
    global track_y track_x
    foreach net [array names track_y] {
        set xs [lsort -real $track_x($net)]
        if {[llength $xs] == 0} continue
        set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 1.0)}]
        hwire metal3 $track_y($net) [lindex $xs 0] $x2
    }
}

# one NWell under a row of PMOS that share their bulk
proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# ==========================================================================================
# Top cell
# ==========================================================================================

cellname create sc_amp
load sc_amp
box values 0 0 0 0

# ==========================================================================================
# Capacitor array
# ==========================================================================================
# 13 x 4 units of 100 fF at an 11.5 um pitch. Rows 0 and 1 hold Cf_p at (0, 0), Cf_n at
# (0, 1), and Cs_p[c] at (-a, 0) and (+a, 1) with Cs_n[c] at the mirror places (+a, 0) and
# (-a, 1), a = c + 2. The rest is dummy: the ring, and the column a = 1 on each side of Cf.
# Those two dummy columns keep the Cf bottom-plate risers, which stand in the gaps beside
# the axis and are not mirror images of each other, away from every top plate, and give
# column 0 the same neighbours as column 3 (one dummy column and one Cs column).
# Each 2.2 um gap holds three lanes: the lane next to a unit carries its top plate down on
# M3, the middle lane its bottom plate on M4.

set pitch 11.5
set half_plate 4.65
set unit [magic::gencell_makecell sg13g2::cap_cmim w 8.1 l 8.1]
proc ux {k} {global pitch; expr {$k * $pitch}}
proc uy {r} {global pitch; expr {20.15 + $r * $pitch}}

set array_top [expr {[uy 2] + $half_plate}]
set col_base [expr {$array_top + 1.5}]
foreach net {COLD COL0 COL1 COL2 COL3} i {0 1 2 3 4} {
    track $net [expr {$col_base + 0.8 * $i}]
}
# A grounded shield runs between the top-plate pairs of different columns, because a
# plate that still floats picks up the swing of one already transferred. One more shield
# above TP0 gives TP0 the same neighbour as TN0 has below it, because a twin pair whose
# plates see different capacitance to fixed nodes turns the summing nodes' common-mode
# move during a transfer into a differential error (design notes, item 6.7).
set tp_base 2.5
set shields {SHIELDT SHIELD0 SHIELD1 SHIELD2 SHIELD3 SHIELD4}
foreach net {SHIELDT TP0 TN0 SHIELD0 TP1 TN1 SHIELD1 TP2 TN2 SHIELD2 TP3 TN3 SHIELD3 SP SN
        SHIELD4 OUTN OUTP} i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {
    track $net [expr {$tp_base - 0.8 * $i}]
}

# active units: k r top bottom
set units {}
for {set a 2} {$a <= 5} {incr a} {
    set c [expr {$a - 2}]
    lappend units -$a 0 TP$c COL$c   $a 1 TP$c COL$c
    lappend units  $a 0 TN$c COLD   -$a 1 TN$c COLD
}
lappend units 0 0 SP OUTN   0 1 SN OUTP

for {set k -6} {$k <= 6} {incr k} {
    for {set r -1} {$r <= 2} {incr r} {place $unit [ux $k] [uy $r]}
}

set drop_y 3.2
foreach {k r top bottom} $units {
    set x [ux $k]
    set y [uy $r]
    set out [expr {$k < 0 ? -1 : ($k > 0 ? 1 : -1)}]

    # top plate: TM1 tab to an island under the unit, then M3 to the lane
    set island [expr {$y - $half_plate - 0.61}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 2.5}] [expr {$x + 0.82}] [expr {$island - 0.63}]
    rect metal5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    via 4 $x $island 0.4
    via 3 $x $island 0.4
    if {$r == 0} {
        set lane [expr {$x + $out * 5.15}]
    } else {
        set lane [expr {$x - $out * 5.15}]
        if {$k == 0} {set lane 5.15}
    }
    hwire metal3 $island $x $lane
    vwire metal3 $lane $island $drop_y
    via 3 $lane $drop_y
    to_track $top $lane $drop_y

    # bottom plate on M4
    if {$k == 0} {
        set side [expr {$r == 0 ? -1 : 1}]
        via 4 [expr {$x + $side * 4.35}] $y
        hwire metal4 $y [expr {$x + $side * 4.35}] [expr {$x + $side * 5.75}]
        m4_to_track $bottom [expr {$x + $side * 5.75}] $y
    } elseif {$r == 0} {
        # over its own top-plate lane, which ends below, and away from the next unit's
        via 4 [expr {$x + $out * 4.35}] $y
        hwire metal4 $y [expr {$x + $out * 4.35}] [expr {$x + $out * 5.15}]
        m4_to_track $bottom [expr {$x + $out * 5.15}] $y
    } else {
        via 4 $x [expr {$y + 4.35}]
        m4_to_track $bottom $x [expr {$y + 4.35}]
    }
}

# shields between the top-plate lanes of two columns that share a gap, tied down to the
# dummy row's M5 strap; the gaps next to the axis hold SP or SN, which do not float
foreach k {-5 -4 -3 2 3 4} {
    set x [expr {[ux $k] + 5.75}]
    vwire metal3 $x [expr {[uy 1] - $half_plate - 1.1}] [expr {$drop_y + 0.9}]
    via 3 $x [uy -1] 0.4
    via 4 $x [uy -1] 0.4
}

# dummy ring and the two dummy columns beside Cf: both plates strapped together on M5 and
# TM1, and to VSS at both corners
proc strap {x1 y1 x2 y2} {
    set vertical [expr {$x1 == $x2}]
    if {$vertical} {
        rect metal5 [expr {$x1 - 0.5}] $y1 [expr {$x1 + 0.5}] $y2
        rect metal6 [expr {$x1 - 0.82}] [expr {$y1 - 1.0}] [expr {$x1 + 0.82}] [expr {$y2 + 1.0}]
    } else {
        rect metal5 $x1 [expr {$y1 - 0.5}] $x2 [expr {$y1 + 0.5}]
        rect metal6 [expr {$x1 - 1.0}] [expr {$y1 - 0.82}] [expr {$x2 + 1.0}] [expr {$y1 + 0.82}]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect via5 [expr {$xm - 0.31}] [expr {$ym - 0.31}] [expr {$xm + 0.31}] [expr {$ym + 0.31}]
}
for {set k -6} {$k < 6} {incr k} {
    foreach r {-1 2} {strap [expr {[ux $k] + 4.0}] [uy $r] [expr {[ux [expr {$k + 1}]] - 4.0}] [uy $r]}
}
foreach k {-6 -1 1 6} {
    for {set r -1} {$r < 2} {incr r} {
        strap [ux $k] [expr {[uy $r] + 4.0}] [ux $k] [expr {[uy [expr {$r + 1}]] - 4.0}]
    }
}
set dummy_tie {}
foreach side {-1 1} {
    set x [expr {[ux [expr {6 * $side}]] + $side * 4.35}]
    via 4 $x [uy -1] 0.4
    lappend dummy_tie $x [uy -1]
}

# ==========================================================================================
# Switches
# ==========================================================================================
# One row of tgates under the array, one per unit column: PHIR next to the axis, then
# CS[0..3]. The dark-side twin of each switch is its mirror image and shares its lines.

# Clock tracks: a grounded shield between any two CS or CSB lines, so that every switch
# line has fixed neighbours on both sides. Without them CS0 (beside VDDA) and CSB3 (beside
# PHIR) had one moving neighbour fewer than the inner lines when all CS lines open at the
# end of PHI1; the faster edge gave column 0 its own charge injection and a 5 mV offset
# (design notes, item 6.7). The pitch is 0.55 um so that the OTA keeps its place.
set switch_y -15.0
set clock_base -18.5
set clock_shields {CSH0 CSH1 CSH2 CSH3 CSH4 CSH5 CSH6 CSH7}
set i 0
foreach net {VSS VDDA CS0 CSH0 CSB0 CSH1 CS1 CSH2 CSB1 CSH3 CS2 CSH4 CSB2 CSH5 CS3 CSH6 CSB3
        CSH7 PHIR PHIRB PHI2 PHI2B PHI1 PHI1B} {
    track $net [expr {$clock_base - 0.55 * $i}]
    incr i
}

proc tgate {name xc o a b en enb} {
    global switch_y dev
    set y $switch_y
    mos ${name}n nmos [expr {$xc + $o * 2.4}] $y 3 0.45 2
    mos ${name}p pmos [expr {$xc - $o * 2.4}] $y 3 0.4 2
    hwire metal3 $dev(${name}n,yD) [expr {$xc - 3.4}] [expr {$xc + 3.4}]
    hwire metal3 $dev(${name}n,yS) [expr {$xc - 2.6}] [expr {$xc + 2.6}]
    to_track $a [expr {$xc + $o * 0.6}] $dev(${name}n,yD)
    to_track $b [expr {$xc - $o * 0.6}] $dev(${name}n,yS)
    to_track $en [expr {$xc + $o * 2.4}] $dev(${name}n,yG)
    to_track $enb [expr {$xc - $o * 2.4}] $dev(${name}p,yG)
    to_track VSS [expr {$xc + $o * 3.2}] [ringtie ${name}n [expr {$xc + $o * 3.2}]]
    to_track VDDA [expr {$xc - $o * 3.2}] [ringtie ${name}p [expr {$xc - $o * 3.2}]]
}

foreach o {-1 1} side {P N} {
    set twin [expr {$o < 0 ? "SP" : "SN"}]
    set out [expr {$o < 0 ? "OUTN" : "OUTP"}]
    tgate rs$side [ux $o] $o $twin $out PHIR PHIRB
    for {set c 0} {$c < 4} {incr c} {
        set plate [expr {$o < 0 ? "TP$c" : "TN$c"}]
        tgate sw$side$c [ux [expr {$o * ($c + 2)}]] $o $plate $twin CS$c CSB$c
    }
}

foreach {x y} $dummy_tie {
    m4_to_track VSS $x $y
}

# Every column's CS pair runs the whole width, so each pair has the same length, load and
# neighbours and its switches see the same edges; a short track for CS0 and a long one for
# CS3 left each column with its own charge injection.
foreach net {CS0 CSB0 CS1 CSB1 CS2 CSB2 CS3 CSB3} {
    foreach {x y} $dummy_tie {reach $net $x}
}

# shields tied to the dummy ring's VSS straps where those cross them; the clock shields to
# M4 straps that carry the ring's ties on down through the clock tracks
foreach {x y} $dummy_tie {
    vwire metal4 $x $track_y(VSS) $track_y(CSH7)
    foreach net [concat $shields $clock_shields] {
        via 3 $x $track_y($net)
        reach $net $x
    }
}

# ==========================================================================================
# OTA
# ==========================================================================================
# Three rows under the clock lines: the input pair in its own well (TAIL), the PMOS loads
# and tail, and the NMOS folding devices. Each side of the fold is the mirror of the other.
# Risers that pass a row keep to x positions that the row leaves free (±1.0, ±9.85).

foreach net {SP_gate SN_gate} i {0 1} {track $net [expr {-32.0 - 0.8 * $i}]}
foreach net {TAIL VDDA_ota VBP VBPC XN XP} i {0 1 2 3 4 5} {track $net [expr {-45.7 - 0.8 * $i}]}
foreach net {FN FP AON AOP VBNC VBN CMI} i {0 1 2 3 4 5 6} {track $net [expr {-74.3 - 0.8 * $i}]}
track VSS_ota -99.8

# input pair ABBA with end dummies
set yi -39.5
foreach {name x nf} {DL -14.44 2  A1 -9.6 6  B1 -3.2 6  B2 3.2 6  A2 9.6 6  DR 14.44 2} {
    mos $name pmos $x $yi 8 0.4 $nf
}
foreach {name o} {A1 -1 A2 1} {
    to_track SP_gate [expr {$o * 9.6}] $dev($name,yG)
    to_track FN [expr {$o * 9.85}] $dev($name,yD)
    to_track TAIL [expr {$o * 8.6}] $dev($name,yS)
}
foreach {name o} {B1 -1 B2 1} {
    to_track SN_gate [expr {$o * 3.2}] $dev($name,yG)
    to_track FP [expr {$o * 1.0}] $dev($name,yD)
    to_track TAIL [expr {$o * 4.2}] $dev($name,yS)
}
foreach {name o} {DL -1 DR 1} {
    to_track TAIL [expr {$o * 15.2}] $dev($name,yD)
    to_track TAIL [expr {$o * 14.44}] $dev($name,yS)
    to_track TAIL [expr {$o * 13.8}] $dev($name,yG)
}
to_track TAIL -3.2 [ringtie B1 -3.2]
well -16.2 [expr {$yi - 6.0}] 16.2 [expr {$yi + 5.0}]
riser -1.5 $track_y(SP) $track_y(SP_gate)
reach SP -1.5
reach SP_gate -1.5
riser 1.5 $track_y(SN) $track_y(SN_gate)
reach SN 1.5
reach SN_gate 1.5

# PMOS row: tail on the axis, cascode and source devices on each side
set yp -62.0
mos MT pmos 0 $yp 16 1 13
to_track TAIL -5.0 $dev(MT,yD)
to_track VDDA_ota 5.0 $dev(MT,yS)
to_track VBP -7.0 $dev(MT,yG)
to_track VDDA_ota 7.0 [ringtie MT 7.0]
well -17.9 [expr {$yp - 11.8}] 17.9 [expr {$yp + 10.6}]
foreach {side o x_node} {N -1 XN P 1 XP} {
    set out [expr {$o < 0 ? "AON" : "AOP"}]
    mos MPC$side pmos [expr {$o * 11.57}] $yp 10 0.5 2
    mos MPS$side pmos [expr {$o * 15.55}] $yp 20 1 2
    to_track $out [expr {$o * 12.45}] $dev(MPC$side,yD)
    to_track $x_node [expr {$o * 11.57}] $dev(MPC$side,yS)
    to_track VBPC [expr {$o * 10.95}] $dev(MPC$side,yG)
    to_track $x_node [expr {$o * 16.9}] $dev(MPS$side,yD)
    to_track VDDA_ota [expr {$o * 15.55}] $dev(MPS$side,yS)
    to_track VBP [expr {$o * 14.7}] $dev(MPS$side,yG)
}

# NMOS row: common-mode control, cascode and bias devices on each side
set yn -89.5
foreach {side o fold} {N -1 FN P 1 FP} {
    set out [expr {$o < 0 ? "AON" : "AOP"}]
    mos MS$side nmos [expr {$o * 1.55}] $yn 4 1 1 [expr {$o > 0}]
    mos MNC$side nmos [expr {$o * 13.48}] $yn 14 2 8
    mos MCM$side nmos [expr {$o * 30.24}] $yn 17 1 8
    to_track $fold [expr {$o * 2.24}] $dev(MS$side,yD)
    to_track VSS_ota [expr {$o * 0.86}] $dev(MS$side,yS)
    to_track VBN [expr {$o * 1.55}] $dev(MS$side,yG)
    to_track $out [expr {$o * 12.45}] $dev(MNC$side,yD)
    to_track $fold [expr {$o * 14.7}] $dev(MNC$side,yS)
    to_track VBNC [expr {$o * 16.9}] $dev(MNC$side,yG)
    to_track $fold [expr {$o * 27.0}] $dev(MCM$side,yD)
    to_track VSS_ota [expr {$o * 30.24}] $dev(MCM$side,yS)
    to_track CMI [expr {$o * 33.0}] $dev(MCM$side,yG)
}
to_track VSS_ota -1.55 [ringtie MSN -1.55]

# ==========================================================================================
# Common-mode feedback
# ==========================================================================================
# Sense pair and reference pair in one well (CT), diode loads and the PHIR switches below,
# and the two sense capacitors mirrored on each side.

foreach net {OUTP_cm OUTN_cm VCM VBCM CT VDDA_cm} i {0 1 2 3 4 5} {track $net [expr {-101.0 - 0.8 * $i}]}
foreach net {DX_gate PHIR_cm PHIRB_cm} i {0 1 2} {track $net [expr {-111.5 - 0.8 * $i}]}
foreach net {DX DY VSS_cm CMC} i {0 1 2 3} {track $net [expr {-118.5 - 0.8 * $i}]}

set yc1 -108.5
foreach {name x gate} {M1 -9.15 OUTP_cm  M3 -3.05 VCM  M4 3.05 VCM  M2 9.15 OUTN_cm} {
    mos C$name pmos $x $yc1 1 4 1
    to_track $gate $x $dev(C$name,yG)
    to_track CT [expr {$x + 2.19}] $dev(C$name,yS)
    set drain [expr {$name eq "M1" || $name eq "M2" ? "DX_gate" : "DY"}]
    to_track $drain [expr {$x - 2.19}] $dev(C$name,yD)
}
well -12.3 [expr {$yc1 - 2.3}] 12.3 [expr {$yc1 + 1.2}]
ringtie CM3 -0.86
vwire metal3 -0.86 $dev(CM3,ringy) $dev(CM3,yS)

mos CMT pmos -18.0 $yc1 4 1 1
to_track CT -18.69 $dev(CMT,yD)
to_track VDDA_cm -17.31 $dev(CMT,yS)
to_track VBCM -18.0 $dev(CMT,yG)
ringtie CMT -17.31
vwire metal3 -17.31 $dev(CMT,ringy) $dev(CMT,yS)

set yc2 -116.0
foreach {name x w l drain gate source} {
    MLX -9   1   2    DX DX_gate  VSS_cm
    MPK -4   1   0.45 DY PHIRB_cm DX
    MR   4   0.6 0.45 DY PHIR_cm  CMC
    MLY  9   1   2    DY DX_gate  VSS_cm
} {
    mos C$name nmos $x $yc2 $w $l 1
    set p [expr {$l + 0.38}]
    to_track $gate $x $dev(C$name,yG)
    to_track $drain [expr {$x - $p / 2.0}] $dev(C$name,yD)
    to_track $source [expr {$x + $p / 2.0}] $dev(C$name,yS)
}
ringtie CMLX -7.81
vwire metal3 -7.81 $dev(CMLX,ringy) $dev(CMLX,yS)
riser -12.0 $track_y(DX_gate) $track_y(DX)
reach DX_gate -12.0
reach DX -12.0

# sense capacitors: top plate CMC, bottom plate on the output
foreach {o bottom} {-1 OUTP_cm 1 OUTN_cm} {
    set x [expr {$o * 26.0}]
    set y -110.0
    place $unit $x $y
    set island [expr {$y - $half_plate - 0.61}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 2.5}] [expr {$x + 0.82}] [expr {$island - 0.63}]
    rect via5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    via 4 $x $island 0.4
    via 3 $x $island 0.4
    to_track CMC $x $island
    via 4 $x [expr {$y + 4.35}]
    m4_to_track $bottom $x [expr {$y + 4.35}]
}

# ==========================================================================================
# Joins between track groups, and the ports
# ==========================================================================================

proc join_tracks {a b x} {
    global track_y
    riser $x $track_y($a) $track_y($b)
    reach $a $x
    reach $b $x
}
join_tracks VDDA VDDA_ota -38.3
join_tracks VDDA_ota VDDA_cm -38.3
join_tracks VSS VSS_ota -39.5
join_tracks VSS_ota VSS_cm -39.5
join_tracks OUTN OUTN_cm -40.25
join_tracks OUTP OUTP_cm 40.25
join_tracks PHIR PHIR_cm -41.5
join_tracks PHIRB PHIRB_cm 41.5

# PHI1, PHI1B, PHI2 and PHI2B reach no device inside, so their tracks are stubs
foreach net {PHI1 PHI1B PHI2 PHI2B} {
    reach $net -62.0
    reach $net -58.0
}

set ports {
    COL0 COL0 COL1 COL1 COL2 COL2 COL3 COL3 COLD COLD OUTP OUTP OUTN OUTN AOP AOP AON AON
    CMC CMC CMI CMI CS0 CS0 CS1 CS1 CS2 CS2 CS3 CS3 CSB0 CSB0 CSB1 CSB1 CSB2 CSB2
    CSB3 CSB3 PHIR PHIR PHIRB PHIRB PHI1 PHI1 PHI1B PHI1B PHI2 PHI2 PHI2B PHI2B
    VCM VCM VBP VBP VBPC VBPC VBN VBN VBNC VBNC VBCM VBCM VDDA VDDA VSS VSS
    SP SP SN SN TP0 TP0 TP1 TP1 TP2 TP2 TP3 TP3 TN0 TN0 TN1 TN1 TN2 TN2 TN3 TN3
}

draw_tracks
foreach {label net} $ports {
    set x [lindex [lsort -real $track_x($net)] 0]
    port_label $label metal3 $x $track_y($net)
}

# ==========================================================================================
# Output
# ==========================================================================================

select top cell
cd $out_dir
gds write sc_amp.gds
writeall force
quit -noprompt
