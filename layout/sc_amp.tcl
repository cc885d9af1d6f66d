# ------------------------------------------------------------------------------------------
# sc_amp.tcl  drawing of the switched-capacitor amplifier
# ------------------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/sc_amp.tcl
# Every coordinate is in um. x = 0 is the symmetry axis: the active side (SP, TP[c], OUTN,
# AON) is drawn at x < 0 and the dark side (SN, TN[c], OUTP, AOP) is its mirror image.
# Every net that is not a twin is drawn symmetric about the axis.

set out_dir build/layout
file mkdir $out_dir

source layout/draw.tcl

# ==========================================================================================
# Devices
# ==========================================================================================
# A MOS is the kit's generator cell with its gates joined on top, and a tap strip under it
# (substrate tie, or well tie in its own piece of NWell). The generator's guard ring is not
# used because its implant sits too close to the gate ends for the kit's maximal deck
# (pSD.i1, pSD.j1). Three M3 bars are drawn over the device: D on the even diffusion
# stripes, S on the odd ones, G on the gate contacts. dev(NAME,*) keeps the bar heights,
# the stripe and gate positions, the half width and the tie point on the strip.
# w is the width of one finger; LVS adds the fingers up, so an even finger count is used
# wherever the schematic allows, which puts D on both outer stripes and makes the device
# its own mirror image.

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
        set stripes {}
        for {set i $first} {$i <= $nf} {incr i 2} {
            set xi [lindex $xs $i]
            rect via2 [expr {$xi - 0.1}] [expr {$ybar - 0.1}] [expr {$xi + 0.1}] [expr {$ybar + 0.1}]
            # short stripes of narrow devices get an M2 patch for the minimum area
            if {$w < 2} {rect metal2 [expr {$xi - 0.15}] [expr {$ybar - 0.35}] [expr {$xi + 0.15}] [expr {$ybar + 0.15}]}
            lappend stripes $xi
        }
        hwire metal3 $ybar [expr {[lindex $stripes 0] - 0.1}] [expr {[lindex $stripes end] + 0.1}]
        set dev($name,y$term) $ybar
        set dev($name,x$term) $stripes
    }

    set g0 [expr {$x - ($nf - 1) * $p / 2.0}]
    set g1 [expr {$x + ($nf - 1) * $p / 2.0}]
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$g0 + $j * $p}]
        rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
        lappend gates $xg
    }
    hwire metal3 $yg [expr {$g0 - 0.1}] [expr {$g1 + 0.1}]
    set dev($name,yG) $yg
    set dev($name,xG) $gates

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
    set dev($name,hw) [expr {$nf * $p / 2.0 + 0.77}]
    set dev($name,ringy) [expr {$top - 0.18}]
}

# half width of a device before it is drawn, for placing rows
proc mos_hw {l nf} {expr {$nf * ($l + 0.38) / 2.0 + 0.77}}

# stripe or gate k of a device counted from the axis side, so that mirrored devices take
# mirrored points
proc pin {name term k} {
    global dev
    set list $dev($name,x$term)
    if {$dev($name,x) < 0} {set list [lreverse $list]}
    return [lindex $list $k]
}

# tap strip up to an M3 pad at x
proc ringtie {name x} {
    global dev
    stack 1 3 $x $dev($name,ringy)
    return $dev($name,ringy)
}

# ==========================================================================================
# Tracks
# ==========================================================================================
# Horizontal M3 tracks: each net's track spans every point that reaches it. A twin pair
# that crosses the axis changes places there: a runs on the upper track left of the axis
# and on the lower one right of it, b the other way round, so each net is the mirror image
# of its twin apart from the crossing. a crosses on M4, b jogs on M3 at x = 0.

set twist 0.8

proc track {net y {width 0.3}} {
    global track_y track_x track_w
    set track_y($net) $y
    set track_x($net) {}
    set track_w($net) $width
}

proc twin_track {a b upper lower} {
    global track_y track_x track_w twins
    set track_y($a) [list $upper $lower]
    set track_y($b) [list $lower $upper]
    foreach net [list $a $b] {
        set track_x($net) {}
        set track_w($net) 0.3
    }
    lappend twins $a $b
}

# y of the net's track at x
proc ty {net x} {
    global track_y
    set y $track_y($net)
    if {[llength $y] == 1} {return $y}
    return [lindex $y [expr {$x < 0 ? 0 : 1}]]
}

proc reach {net x} {
    global track_x
    lappend track_x($net) $x
}

# riser from (x, y) to the net's track
proc to_track {net x y} {
    riser $x $y [ty $net $x]
    reach $net $x
}

# plain M4 down or up to the track, with no cut at the start
proc m4_to_track {net x y} {
    set yt [ty $net $x]
    vwire metal4 $x $y $yt
    via 3 $x $yt
    reach $net $x
}

# A shield beside a crossing stops 1.2 um short of the axis on each side. b keeps M3 next
# to the shields up to the axis where a has gone up to M4, which gave b 0.15 fF more to VSS.
proc draw_tracks {} {
    global track_y track_x track_w twins twist split_shields
    foreach net [array names track_y] {
        set xs [lsort -real $track_x($net)]
        if {[llength $xs] == 0} continue
        if {[llength $track_y($net)] > 1} continue
        set x1 [lindex $xs 0]
        set x2 [expr {max([lindex $xs end], $x1 + 1.0)}]
        if {$net in $split_shields} {
            hwire metal3 $track_y($net) $x1 -1.2 $track_w($net)
            hwire metal3 $track_y($net) 1.2 $x2 $track_w($net)
        } else {
            hwire metal3 $track_y($net) $x1 $x2 $track_w($net)
        }
    }
    foreach {a b} $twins {
        lassign $track_y($a) upper lower
        set left [lindex [lsort -real $track_x($a)] 0]
        set right [lindex [lsort -real $track_x($a)] end]
        hwire metal3 $upper [expr {min($left, -$twist)}] -$twist
        hwire metal3 $lower $twist [expr {max($right, $twist)}]
        set middle [expr {($upper + $lower) / 2.0}]
        via 3 -$twist $upper
        via 3 $twist $lower
        vwire metal4 -$twist $upper $middle
        hwire metal4 $middle -$twist $twist
        vwire metal4 $twist $middle $lower

        set left [lindex [lsort -real $track_x($b)] 0]
        set right [lindex [lsort -real $track_x($b)] end]
        hwire metal3 $lower [expr {min($left, 0.0)}] 0.0
        vwire metal3 0.0 $lower $upper
        hwire metal3 $upper 0.0 [expr {max($right, 0.0)}]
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
set twins {}

# ==========================================================================================
# Capacitor array
# ==========================================================================================
# Two rows of 20 half units (5.71 um square, 49.8 fF, half the 8.1 um unit by the kit's
# model of 1.5 fF/um2 and 40 aF/um) at a 9.1 um pitch, in a ring of dummy units. Unit column j = +-1 .. +-11
# sits at x = +-(|j| - 0.5) pitch, so the axis runs through the gap between j = -1 and +1.
#   j = +-1     Cf_p at (-1, 0) and (+1, 1), Cf_n at (+1, 0) and (-1, 1)
#   j = +-2     dummy, so that no top-plate lane runs beside a Cf bottom-plate riser
#   j = +-3..10 column c = (|j| - 3) / 2: Cs_p[c] at (-j, 0) and (+j, 1), Cs_n[c] at the
#               mirror places (+j, 0) and (-j, 1)
# Every Cs and Cf then has its centroid on the axis between the rows, and each twin pair
# takes mirror places. Each 2.19 um gap holds three lanes: the lane next to a unit
# carries its top plate down on M3, the middle lane a shield or a bottom plate on M4.

set pitch 9.1
set unit_side 5.71
set half_plate [expr {$unit_side / 2.0 + 0.6}]
set lane [expr {$half_plate + 0.5}]
set unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side]
proc ux {j} {global pitch; expr {($j < 0 ? -1 : 1) * (abs($j) - 0.5) * $pitch}}
proc uy {r} {global pitch; expr {20.0 + $r * $pitch}}

# column lines above the array
set array_top [expr {[uy 2] + $half_plate}]
set col_base [expr {$array_top + 1.6}]
foreach net {COL0 COLD0 COL1 COLD1 COL2 COLD2 COL3 COLD3} i {0 1 2 3 4 5 6 7} {
    track $net [expr {$col_base + 0.8 * $i}]
}

# top-plate bus below the array: SN and SP first, because the lanes of the Cf units next to
# the axis come straight down onto them on M3. A grounded shield runs between any two
# pairs, because a plate that still floats picks up the swing of one already transferred.
set bus_top 5.8
set drop_y [expr {$bus_top + 0.8}]
set shields {SH0 SH1 SH2 SH3 SH4 SH5}
set split_shields [concat $shields GSH]
set y $bus_top
foreach item {{SN SP} SH0 {TP0 TN0} SH1 {TP1 TN1} SH2 {TP2 TN2} SH3 {TP3 TN3} SH4 {OUTN OUTP} SH5} {
    if {[llength $item] == 2} {
        twin_track {*}$item $y [expr {$y - 0.8}]
        set y [expr {$y - 1.6}]
    } else {
        track $item $y
        set y [expr {$y - 0.8}]
    }
}
set bus_bottom [expr {$y + 0.8}]

proc role {j r} {
    set a [expr {abs($j)}]
    set left [expr {$j < 0}]
    if {$a == 1} {
        set feedback_p [expr {($left && $r == 0) || (!$left && $r == 1)}]
        return [expr {$feedback_p ? {SP OUTN} : {SN OUTP}}]
    }
    if {$a == 2 || $a == 11 || $r < 0 || $r > 1} {return {}}
    set c [expr {($a - 3) / 2}]
    set active [expr {($left && $r == 0) || (!$left && $r == 1)}]
    return [expr {$active ? [list TP$c COL$c] : [list TN$c COLD$c]}]
}

for {set j -11} {$j <= 11} {incr j} {
    if {$j == 0} continue
    for {set r -1} {$r <= 2} {incr r} {place $unit [ux $j] [uy $r]}
}

for {set j -10} {$j <= 10} {incr j} {
    if {$j == 0} continue
    foreach r {0 1} {
        set nets [role $j $r]
        if {$nets eq ""} continue
        lassign $nets top bottom
        set x [ux $j]
        set y [uy $r]
        set s [expr {$j < 0 ? -1 : 1}]

        # top plate: TM1 tab to an island under the unit, then M3 to the lane; row 0 leaves
        # outwards, row 1 inwards
        set island [expr {$y - $half_plate - 0.61}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 1.5}] [expr {$x + 0.82}] [expr {$island - 0.63}]
        rect metal5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
        rect via5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
        via 4 $x $island 0.4
        via 3 $x $island 0.4
        set xl [expr {$r == 0 ? $x + $s * $lane : $x - $s * $lane}]
        hwire metal3 $island $x $xl
        if {abs($j) == 1 && $r == 1} {
            # the lanes beside the axis land on the first pair of the bus
            vwire metal3 $xl $island [ty $top $xl]
            reach $top $xl
        } else {
            vwire metal3 $xl $island $drop_y
            via 3 $xl $drop_y
            to_track $top $xl $drop_y
        }

        # bottom plate on M4: Cf down to the outputs beside the dummy column, Cs up to the
        # column lines, row 0 over its own top-plate lane (which ends below), row 1 straight up
        set edge [expr {$x + $s * ($half_plate - 0.3)}]
        if {abs($j) == 1} {
            set xb [expr {$s * ($pitch + ($r == 0 ? 0.0 : 0.62))}]
            via 4 $edge $y
            hwire metal4 $y $edge $xb
            m4_to_track $bottom $xb $y
        } elseif {$r == 0} {
            via 4 $edge $y
            hwire metal4 $y $edge $xl
            m4_to_track $bottom $xl $y
        } else {
            via 4 $x [expr {$y + $half_plate - 0.3}]
            m4_to_track $bottom $x [expr {$y + $half_plate - 0.3}]
        }
    }
}

# shields in the gaps that hold two top-plate lanes, and on the axis between SN and SP,
# tied down to the dummy row's M5 strap
set gap_shields {0.0}
for {set a 3} {$a < 10} {incr a} {
    lappend gap_shields [expr {-$a * $pitch}] [expr {$a * $pitch}]
}
foreach x $gap_shields {
    vwire metal3 $x [expr {[uy 1] - $half_plate - 1.1}] [expr {[uy -1] - 0.2}]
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
set inset [expr {$half_plate - 0.65}]
for {set j -11} {$j < 11} {incr j} {
    if {$j == 0} continue
    set next [expr {$j == -1 ? 1 : $j + 1}]
    foreach r {-1 2} {strap [expr {[ux $j] + $inset}] [uy $r] [expr {[ux $next] - $inset}] [uy $r]}
}
foreach j {-11 -2 2 11} {
    for {set r -1} {$r < 2} {incr r} {
        strap [ux $j] [expr {[uy $r] + $inset}] [ux $j] [expr {[uy [expr {$r + 1}]] - $inset}]
    }
}
set dummy_tie {}
foreach side {-1 1} {
    set x [expr {[ux [expr {11 * $side}]] + $side * ($half_plate - 0.3)}]
    via 4 $x [uy -1] 0.4
    lappend dummy_tie $x [uy -1]
}

# ==========================================================================================
# Switches and clock lines
# ==========================================================================================
# One row of tgates under the bus: PHIR in the dummy column next to Cf, then CS[c] under
# unit columns 4, 7, 8 and 10, which leaves room between CS0 and CS1 for the output risers
# and the supply joins. The dark-side twin of each switch is its mirror image and shares
# its lines.

set switch_y [expr {$bus_bottom - 4.0}]

# A grounded shield runs between any two CS or CSB lines, so that every switch line has
# fixed neighbours on both sides, and every CS pair runs the whole width, so that each pair
# has the same length, load and neighbours. The supplies are 2 um wide for the OTA's
# current. PHIR and PHIRB come last, nearest the OTA, which they leave for beside the axis.
set clock_shields {CSH0 CSH1 CSH2 CSH3 CSH4 CSH5 CSH6 CSH7}
set supply_width 2.0
track VSS [expr {$switch_y - 4.5}] $supply_width
track VDDA [expr {$switch_y - 7.0}] $supply_width
set i 0
foreach net {CS0 CSH0 CSB0 CSH1 CS1 CSH2 CSB1 CSH3 CS2 CSH4 CSB2 CSH5 CS3 CSH6 CSB3 CSH7
        PHI1 PHI1B PHI2 PHI2B PHIR PHIRB} {
    track $net [expr {$switch_y - 8.8 - 0.55 * $i}]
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
    tgate rs$side [ux [expr {2 * $o}]] $o $twin $out PHIR PHIRB
    for {set c 0} {$c < 4} {incr c} {
        set plate [expr {$o < 0 ? "TP$c" : "TN$c"}]
        tgate sw$side$c [ux [expr {$o * [lindex {4 7 8 10} $c]}]] $o $plate $twin CS$c CSB$c
    }
}

foreach {x y} $dummy_tie {
    m4_to_track VSS $x $y
}
foreach net {CS0 CSB0 CS1 CSB1 CS2 CSB2 CS3 CSB3} {
    foreach {x y} $dummy_tie {reach $net $x}
}

# PHI1, PHI1B, PHI2 and PHI2B reach no device inside, so their tracks are stubs, centred
# on the axis and crossed by the SP and SN risers like every other clock line
foreach net {PHI1 PHI1B PHI2 PHI2B} {
    reach $net -6.5
    reach $net 6.5
}

# ==========================================================================================
# OTA
# ==========================================================================================
# Sizes follow xschem/ota.sch: finger width, length and finger count of each device (the
# totals are what LVS compares). The cascode gate's source and diode (MGS, MGD) are drawn
# as two mirrored halves.
#   device         w      l     nf
set ota_size {
    input          8.0    0.4   2
    tail          13.0    1.0   16
    pmos_casc     10.0    0.5   2
    pmos_src      20.0    1.0   2
    gate_src       4.0    1.0   1
    nmos_bias      2.0    1.0   2
    nmos_casc     14.0    0.75  6
    nmos_cm       17.0    0.5   4
    gate_diode     0.5    2.0   1
}
foreach {device w l nf} $ota_size {set size($device) [list $w $l $nf]}
set input_blocks 6

# The OTA draws about 410 uA at tt and 530 uA at fast_hot. Each supply enters its OTA and
# CMFB tracks from both ends, and every supply track and join is 2 um wide, so one end
# alone would carry 0.27 mA/um at fast_hot and the two together 0.13 mA/um. The tail and
# the common-mode sinks, which carry most of the current, reach their supply track through
# two risers on each side.

# Rows under the clock lines: the input pair in its own well (TAIL), the PMOS tail, loads
# and cascodes, and the NMOS folding devices. Each side of the fold is the mirror of the
# other. The PHIR and PHIRB pair crosses the OTA on M5 at x = -1.6 and +1.6, so the input
# and NMOS rows leave the axis free to 1.8 um either side, and the crossings of the twin
# tracks (within 0.95 um of the axis) lie between the two lines.

# grounded shield between the clock lines and the gate tracks
set y [expr {[ty PHIRB 0] - 0.95}]
track GSH $y 0.6
# SP_gate takes the M3 jog at the crossing: its blocks include the outermost one, which
# gives SP about 0.07 fF more to VSS than SN, and the jog's extra M3 on SP's side offsets
# part of that
twin_track SN_gate SP_gate [expr {$y - 1.0}] [expr {$y - 1.8}]

# input pair: two-finger blocks, interleaved A B B A A B | B A A B B A about the axis with
# a dummy at each end, so that both devices are common centroid and see the well's edges
# alike (the outermost A block sits 4.4 um from the well's end and the outermost B block
# 7.7 um, and the blocks of each device 13.7 and 14.8 um on average)
lassign $size(input) wi li nfi
set block_pitch [expr {2 * [mos_hw $li $nfi] + 0.2}]
set yi [expr {$y - 1.8 - 0.6 - $wi / 2.0 - 0.125 - 0.6}]
set well_top [expr {$yi + $wi / 2.0 + 1.0}]
set below_input [expr {$yi - $wi / 2.0 - 2.3}]
twin_track FN FP $below_input [expr {$below_input - 0.8}]
track TAIL [expr {$below_input - 1.6}]
set pattern {A B B A A B}
set axis_clear 1.8
for {set k 1} {$k <= $input_blocks + 1} {incr k} {
    foreach s {-1 1} {
        set x [expr {$s * (($k - 0.5) * $block_pitch + $axis_clear)}]
        set name in[expr {$s < 0 ? "L" : "R"}]$k
        mos $name pmos $x $yi $wi $li $nfi
        set xo [expr {$x + $s * ($li + 0.38)}]
        via 3 $x [ringtie $name $x]
        if {$k > $input_blocks} {
            # end dummy: gate, drain and source on TAIL
            riser $x $dev($name,yG) [ty TAIL $x]
            via 3 $x $dev($name,yS)
            riser $xo $dev($name,yD) [ty TAIL $xo]
            reach TAIL $x
            reach TAIL $xo
            continue
        }
        riser $x $dev($name,yS) [ty TAIL $x]
        reach TAIL $x
        set which [lindex $pattern [expr {$input_blocks - $k}]]
        set gate [expr {$which eq "A" ? "SP_gate" : "SN_gate"}]
        set drain [expr {$which eq "A" ? "FN" : "FP"}]
        to_track $gate $x $dev($name,yG)
        to_track $drain $xo $dev($name,yD)
    }
}
set input_edge [expr {($input_blocks + 1) * $block_pitch + $axis_clear}]

# both gate tracks run to the outermost block, so each has the same length over the substrate
foreach net {SP_gate SN_gate} {
    foreach s {-1 1} {reach $net [expr {$s * (($input_blocks - 0.5) * $block_pitch + $axis_clear)}]}
}
well [expr {-$input_edge - 1.0}] [expr {$yi - $wi / 2.0 - 2.1}] [expr {$input_edge + 1.0}] $well_top

# SP and SN come down from the bus beside the switch rows, clear of the axis
foreach {net gate o} {SP SP_gate -1 SN SN_gate 1} {
    set x [expr {$o * 5.0}]
    riser $x [ty $net $x] [ty $gate $x]
    reach $net $x
    reach $gate $x
}

# PMOS row: tail on the axis, cascode and source devices on each side
set y [expr {[ty TAIL 0] - 0.8}]
track VDDA_ota [expr {$y - 1.15}] $supply_width
track VBP [expr {$y - 2.95}]
track VBPC [expr {$y - 3.75}]
track XN [expr {$y - 4.55}]
track XP [expr {$y - 4.55}]
lassign $size(tail) wt lt nft
lassign $size(pmos_casc) wc lc nfc
lassign $size(pmos_src) ws ls nfs
set tallest [expr {max($wt, $wc, $ws)}]
set yp [expr {$y - 5.35 - $tallest / 2.0 - 0.125}]
mos MT pmos 0 $yp $wt $lt $nft
foreach s {-1 1} {
    to_track TAIL [expr {$s * (0.5 * $block_pitch + $axis_clear)}] $dev(MT,yD)
    to_track VDDA_ota [expr {$s * 5.0}] $dev(MT,yS)
    to_track VDDA_ota [expr {$s * 9.0}] $dev(MT,yS)
    to_track VBP [expr {$s * 7.0}] $dev(MT,yG)
}
set xc [expr {$dev(MT,hw) + 0.2 + [mos_hw $lc $nfc]}]
set xs [expr {$xc + [mos_hw $lc $nfc] + 0.2 + [mos_hw $ls $nfs]}]
lassign $size(gate_src) wg lg nfg
set xgs [expr {$xs + [mos_hw $ls $nfs] + 0.2 + [mos_hw $lg $nfg]}]
set pmos_edge [expr {$xgs + [mos_hw $lg $nfg]}]
foreach {side s x_node out} {N -1 XN AON P 1 XP AOP} {
    mos MPC$side pmos [expr {$s * $xc}] $yp $wc $lc $nfc
    mos MPS$side pmos [expr {$s * $xs}] $yp $ws $ls $nfs
    set riser_out($side) [pin MPC$side D end]
    to_track $x_node [pin MPC$side S 0] $dev(MPC$side,yS)
    to_track VBPC [expr {$s * ($xc - 0.62)}] $dev(MPC$side,yG)
    to_track $x_node [pin MPS$side D end] $dev(MPS$side,yD)
    to_track VDDA_ota [pin MPS$side S 0] $dev(MPS$side,yS)
    to_track VBP [pin MPS$side G 0] $dev(MPS$side,yG)
    to_track VDDA_ota [pin MPS$side D 0] [ringtie MPS$side [pin MPS$side D 0]]

    # cascode gate source, its drain down to the CASCODE track
    mos MGS$side pmos [expr {$s * $xgs}] $yp $wg $lg $nfg [expr {$s > 0}]
    set riser_gate($side) [expr {$s * ($xgs + 0.69)}]
    to_track VDDA_ota [expr {$s * ($xgs - 0.69)}] $dev(MGS$side,yS)
    to_track VBP [expr {$s * $xgs}] $dev(MGS$side,yG)
}
foreach s {-1 1} {
    set x [expr {$s * ($dev(MT,hw) - 1.0)}]
    to_track VDDA_ota $x [ringtie MT $x]
}
set pmos_bottom [expr {$dev(MPSN,ringy) - 1.1}]
well [expr {-$pmos_edge - 0.9}] $pmos_bottom [expr {$pmos_edge + 0.9}] [expr {$yp + $tallest / 2.0 + 0.3}]

# NMOS row: bias sink, cascode and common-mode devices on each side
set y [expr {$pmos_bottom - 1.0}]
track FNN $y
track FPN $y
track AON [expr {$y - 0.8}]
track AOP [expr {$y - 0.8}]
track CASCODE [expr {$y - 1.6}]
track VBN [expr {$y - 2.4}]
track CMI [expr {$y - 3.2}]

# VBNC drives nothing in this OTA and stays a port, so its track is a stub on the axis
track VBNC [expr {$y - 4.0}]
reach VBNC -1.0
reach VBNC 1.0
lassign $size(nmos_bias) wb lb nfb
lassign $size(nmos_casc) wn ln nfn
lassign $size(nmos_cm) wm lm nfm
set tallest [expr {max($wb, $wn, $wm)}]
set yn [expr {$y - 4.8 - $tallest / 2.0 - 0.125}]
set xb [expr {1.9 + [mos_hw $lb $nfb]}]
set xn [expr {$xb + [mos_hw $lb $nfb] + 0.2 + [mos_hw $ln $nfn]}]
set xm [expr {$xn + [mos_hw $ln $nfn] + 0.2 + [mos_hw $lm $nfm]}]
lassign $size(gate_diode) wd ld nfd
set xd [expr {$xm + [mos_hw $lm $nfm] + 0.2 + [mos_hw $ld $nfd]}]
set nmos_edge [expr {$xd + [mos_hw $ld $nfd]}]
track VSS_ota [expr {$yn - $tallest / 2.0 - 2.4}] $supply_width
foreach {side s fold out} {N -1 FNN AON P 1 FPN AOP} {
    mos MS$side nmos [expr {$s * $xb}] $yn $wb $lb $nfb
    mos MNC$side nmos [expr {$s * $xn}] $yn $wn $ln $nfn
    mos MCM$side nmos [expr {$s * $xm}] $yn $wm $lm $nfm
    to_track $fold [pin MS$side D end] $dev(MS$side,yD)
    to_track VSS_ota [pin MS$side S 0] $dev(MS$side,yS)
    to_track VBN [pin MS$side G 0] $dev(MS$side,yG)
    to_track $out [pin MNC$side D 0] $dev(MNC$side,yD)
    to_track $fold [pin MNC$side S 0] $dev(MNC$side,yS)
    to_track CASCODE [pin MNC$side G end] $dev(MNC$side,yG)
    to_track $fold [pin MCM$side D 0] $dev(MCM$side,yD)
    to_track VSS_ota [pin MCM$side S 0] $dev(MCM$side,yS)
    to_track VSS_ota [pin MCM$side S 1] $dev(MCM$side,yS)
    to_track CMI [pin MCM$side G end] $dev(MCM$side,yG)
    set x [pin MCM$side D end]
    to_track VSS_ota $x [ringtie MCM$side $x]
    set x [pin MNC$side D end]
    to_track VSS_ota $x [ringtie MNC$side $x]

    # output from the PMOS cascode down to the output track
    to_track $out $riser_out($side) $dev(MPC$side,yD)

    # cascode gate diode
    set x [expr {$s * $xd}]
    mos MGD$side nmos $x $yn $wd $ld $nfd [expr {$s > 0}]
    set pitch_d [expr {$ld + 0.38}]
    to_track CASCODE $x $dev(MGD$side,yG)
    to_track CASCODE [expr {$x + $s * $pitch_d / 2.0}] $dev(MGD$side,yD)
    to_track VSS_ota [expr {$x - $s * $pitch_d / 2.0}] $dev(MGD$side,yS)
    to_track CASCODE $riser_gate($side) $dev(MGS$side,yD)
}

# fold nodes from the input pair's tracks down to the NMOS row, outside the input and
# PMOS rows
set fold_x [expr {max($pmos_edge, $input_edge) + 1.5}]
foreach {upper lower s} {FN FNN -1 FP FPN 1} {
    set x [expr {$s * $fold_x}]
    riser $x [ty $upper $x] [ty $lower $x]
    reach $upper $x
    reach $lower $x
}

# ==========================================================================================
# Common-mode feedback
# ==========================================================================================
# Sense pair and reference pair in one well (CT) with the tail split into two mirrored
# halves, the diode loads mirrored below, and the PHIR and PHIRB switches one on each side
# of the axis where the PHIR/PHIRB pair lands. The two sense capacitors are mirrored, each
# on its own output.

set y [expr {[ty VSS_ota 0] - 2.0}]
track OUTN_cm $y
track OUTP_cm $y
track VCM [expr {$y - 0.8}]
track VBCM [expr {$y - 1.6}]
track CT [expr {$y - 2.4}]
track VDDA_cm [expr {$y - 4.2}] $supply_width
set yc1 [expr {$y - 5.2 - 1.0 - 0.125 - 1.0}]

foreach {name x gate mirror} {M2 -9.15 OUTN_cm 0  M3 -3.05 VCM 0  M4 3.05 VCM 1  M1 9.15 OUTP_cm 1} {
    mos C$name pmos $x $yc1 2 4 1 $mirror
    set o [expr {$mirror ? -1 : 1}]
    to_track $gate $x $dev(C$name,yG)
    to_track CT [expr {$x + $o * 2.19}] $dev(C$name,yS)
}
well -12.3 [expr {$yc1 - 2.8}] 12.3 [expr {$yc1 + 1.7}]
foreach {name x} {CM3 -0.86 CM4 0.86} {
    ringtie $name $x
    vwire metal3 $x $dev($name,ringy) $dev($name,yS)
}

foreach {s mirror} {-1 0 1 1} {
    set name CMT[expr {$s < 0 ? "L" : "R"}]
    set x [expr {$s * 18.0}]
    mos $name pmos $x $yc1 2 1 2 $mirror
    to_track CT [pin $name D 0] $dev($name,yD)
    to_track CT [pin $name D 1] $dev($name,yD)
    to_track VDDA_cm [pin $name S 0] $dev($name,yS)
    to_track VBCM [expr {$x - 0.69}] $dev($name,yG)
    ringtie $name [pin $name S 0]
    vwire metal3 [pin $name S 0] $dev($name,ringy) $dev($name,yS)
}

set y [expr {$yc1 - 3.2}]
track DX $y
track DY [expr {$y - 0.8}]
foreach {name x} {CM2 -9.15 CM3 -3.05 CM4 3.05 CM1 9.15} {
    set drain [expr {$name eq "CM1" || $name eq "CM2" ? "DX" : "DY"}]
    set o [expr {$x > 0 ? -1 : 1}]
    to_track $drain [expr {$x - $o * 2.19}] $dev($name,yD)
}

set yc2 [expr {$y - 0.8 - 1.8}]
foreach {name x w l drain gate source mirror} {
    MLX -9   2   0.5  DX DX    VSS_cm 0
    MR  -3   0.6 0.45 DY PHIR  CMC    0
    MPK  3   1   0.45 DY PHIRB DX     1
    MLY  9   2   0.5  DY DX    VSS_cm 1
} {
    mos C$name nmos $x $yc2 $w $l 1 $mirror
    set p [expr {$l + 0.38}]
    set o [expr {$mirror ? -1 : 1}]
    set gate_landing($name) [list $x $dev(C$name,yG)]
    # the gate rises 0.6 um toward the axis, clear of the drain's riser
    if {$gate eq "DX"} {
        set xg [expr {$x + $o * 0.6}]
        hwire metal3 $dev(C$name,yG) $x $xg
        to_track DX $xg $dev(C$name,yG)
    }
    set drain_x [expr {$x - $o * $p / 2.0}]
    set source_x [expr {$x + $o * $p / 2.0}]
    to_track $drain $drain_x $dev(C$name,yD)
    if {$source eq "DX"} {
        to_track DX $source_x $dev(C$name,yS)
    } else {
        set source_at($name) $source_x
    }
}
track VSS_cm [expr {$yc2 - 3.0}] $supply_width
track CMC [expr {$yc2 - 4.8}]
foreach name {MLX MLY} {
    to_track VSS_cm $source_at($name) $dev(C$name,yS)
    ringtie C$name $source_at($name)
}
to_track CMC $source_at(MR) $dev(CMR,yS)

# PHIR and PHIRB leave the bundle as a mirrored pair on M5 straddling the axis and come
# down onto their switches' gates. On M4 they would lie over SP_gate's crossing.
foreach {net name s} {PHIR MR -1 PHIRB MPK 1} {
    lassign $gate_landing($name) xg yg
    set x [expr {$s * 1.6}]
    via 3 $x [ty $net $x]
    via 4 $x [ty $net $x] 0.4
    reach $net $x
    vwire metal5 $x [ty $net $x] $yg
    stack 3 5 $x $yg
    hwire metal3 $yg $x $xg
}

# sense capacitors: top plate CMC, bottom plate on the output
set ycap [expr {$yc1 - 1.5}]
foreach {o bottom} {-1 OUTN_cm 1 OUTP_cm} {
    set x [expr {$o * 27.0}]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 8.1 l 8.1]
    place $cap $x $ycap
    set island [expr {$ycap - 4.65 - 0.61}]
    rect metal6 [expr {$x - 0.82}] [expr {$ycap - 2.5}] [expr {$x + 0.82}] [expr {$island - 0.63}]
    rect metal5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    via 4 $x $island 0.4
    via 3 $x $island 0.4
    to_track CMC $x $island
    via 4 $x [expr {$ycap + 4.35}]
    m4_to_track $bottom $x [expr {$ycap + 4.35}]
}

# ==========================================================================================
# Joins between track groups, and the ports
# ==========================================================================================
# Each supply join is a 2 um M4 strap at both ends of the OTA; the output risers run
# between the two supply straps on one side and a grounded riser on the other, so each has
# the same neighbours as its twin.

set join_x [expr {max($nmos_edge + 2.0, [ux 4] + 4.0)}]
proc join_wide {a b x} {
    global supply_width
    set ya [ty $a $x]
    set yb [ty $b $x]
    rect metal4 [expr {$x - $supply_width / 2.0}] [expr {min($ya, $yb) - 0.9}] \
        [expr {$x + $supply_width / 2.0}] [expr {max($ya, $yb) + 0.9}]
    foreach y [list $ya $yb] {
        rect via3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    reach $a $x
    reach $b $x
}
foreach s {-1 1} {
    set x_vdda [expr {$s * ($join_x + 4.7)}]
    set x_vss [expr {$s * ($join_x + 2.4)}]
    join_wide VDDA VDDA_ota $x_vdda
    join_wide VDDA_ota VDDA_cm $x_vdda
    join_wide VSS VSS_ota $x_vss
    join_wide VSS_ota VSS_cm $x_vss

    set out [expr {$s < 0 ? "OUTN" : "OUTP"}]
    set x [expr {$s * ($join_x + 1.0)}]
    riser $x [ty $out $x] [ty ${out}_cm $x]
    reach $out $x
    reach ${out}_cm $x
    set x [expr {$s * $join_x}]
    vwire metal4 $x [ty SH5 $x] [ty VSS_cm $x]
    foreach net {SH5 VSS VSS_ota VSS_cm} {
        via 3 $x [ty $net $x]
        reach $net $x
    }
}


# shields tied to the dummy ring's VSS straps where those cross them; the clock shields to
# M4 straps that carry the ring's ties on down through the clock tracks to the gate shield
foreach {x y} $dummy_tie {
    vwire metal4 $x [ty VSS $x] [ty GSH $x]
    foreach net [concat $shields $clock_shields GSH] {
        via 3 $x [ty $net $x]
        reach $net $x
    }
}

set ports {
    COL0 COL0 COL1 COL1 COL2 COL2 COL3 COL3 COLD0 COLD0 COLD1 COLD1 COLD2 COLD2 COLD3 COLD3
    OUTP OUTP OUTN OUTN AOP AOP AON AON CMC CMC CMI CMI CS0 CS0 CS1 CS1 CS2 CS2 CS3 CS3
    CSB0 CSB0 CSB1 CSB1 CSB2 CSB2 CSB3 CSB3 PHIR PHIR PHIRB PHIRB PHI1 PHI1 PHI1B PHI1B
    PHI2 PHI2 PHI2B PHI2B VCM VCM VBP VBP VBPC VBPC VBN VBN VBNC VBNC VBCM VBCM VDDA VDDA
    VSS VSS SP SP SN SN TP0 TP0 TP1 TP1 TP2 TP2 TP3 TP3 TN0 TN0 TN1 TN1 TN2 TN2 TN3 TN3
}

draw_tracks
foreach {label net} $ports {
    set x [lindex [lsort -real $track_x($net)] 0]
    port_label $label metal3 $x [ty $net $x]
}

# ==========================================================================================
# Output
# ==========================================================================================

select top cell
cd $out_dir
gds write sc_amp.gds
writeall force
quit -noprompt
