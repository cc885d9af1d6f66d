# ------------------------------------------------------------------------------------------
# bias.tcl  drawing of the constant-gm bias and reference ladder
# ------------------------------------------------------------------------------------------
# Run from the project root by make build/layout/bias.gds. Every coordinate is in um; x = 0
# is the ladder's centre line and y = 0 its middle.

set out_dir build/layout/bias
file mkdir $out_dir
# a run that stops early must leave no GDS behind for make to take as built
file delete -force build/layout/bias.gds

source layout/draw.tcl

cellname create bias
load bias
box values 0 0 0 0

# ==========================================================================================
# Tracks and risers
# ==========================================================================================
# Horizontal M3 tracks are drawn at the end over the span of the points that reach them.
# Every M4 line is kept with its net, and the script stops before writing anything if two
# nets come closer than the M4 space.

set m4_lines {}

proc m4 {net x y1 y2} {
    global m4_lines
    lappend m4_lines [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    vwire metal4 $x $y1 $y2
}

proc drop {net x y1 y2} {
    via 3 $x $y1
    via 3 $x $y2
    m4 $net $x $y1 $y2
}

proc m4_clashes {} {
    global m4_lines
    set clashes {}
    foreach a $m4_lines {
        lassign $a net x y1 y2
        foreach b $m4_lines {
            lassign $b other xb v1 v2
            if {$net ne $other && abs($x - $xb) < 0.51 && $v1 < $y2 + 0.36 && $y1 < $v2 + 0.36} {
                lappend clashes "$net at x = $x against $other at x = $xb"
            }
        }
    }
    return $clashes
}

proc track {name y {width 0.3}} {
    global track_y track_x track_w
    set track_y($name) $y
    set track_x($name) {}
    set track_w($name) $width
}

proc reach {name x} {
    global track_x
    lappend track_x($name) $x
}

proc ty {name} {
    global track_y
    return $track_y($name)
}

proc to_track {name net x y} {
    drop $net $x $y [ty $name]
    reach $name $x
}

proc draw_tracks {} {
    global track_y track_x track_w
    foreach name [array names track_y] {
        set xs [lsort -real $track_x($name)]
        hwire metal3 $track_y($name) [lindex $xs 0] [lindex $xs end] $track_w($name)
    }
}

# ==========================================================================================
# Ladder
# ==========================================================================================
# 50 rppd units of 1 x 18 um at a 2 um pitch, with a dummy on VSS at each end. Unit k lies
# between ladder nodes k and k + 1 (node 0 is VSS, 18 VCM, 34 VAB, 35 VRST, 50 VDDA). The
# units below VCM, those from VCM to VAB and those above VRST each have their centroid on
# the centre line, so that a linear gradient leaves the three taps' ratios unchanged to
# first order, and unit 34 sits next to the line. Slot of each unit, in pitches:
#   units  0 .. 17   -9.5 .. -1.5, 1.5 .. 9.5
#   units 18 .. 33   10.5 .. 17.5, -17.5 .. -10.5
#   units 34, 35     -0.5, 0.5
#   units 36 .. 49   18.5 .. 24.5, -18.5 .. -24.5
# Even nodes join above the row and odd nodes below it, neighbours with M2 at their heads
# and the five nodes that jump on M3 tracks.

set pitch 2.0
set head 9.24
set ladder_unit [magic::gencell_makecell sg13g2::rppd w 1 l 18 bar 0 guard 0]

set slots {}
for {set k 0} {$k < 9} {incr k} {lappend slots [expr {-9.5 + $k}]}
for {set k 9} {$k < 18} {incr k} {lappend slots [expr {1.5 + $k - 9}]}
for {set k 18} {$k < 26} {incr k} {lappend slots [expr {10.5 + $k - 18}]}
for {set k 26} {$k < 34} {incr k} {lappend slots [expr {-17.5 + $k - 26}]}
lappend slots -0.5 0.5
for {set k 36} {$k < 43} {incr k} {lappend slots [expr {18.5 + $k - 36}]}
for {set k 43} {$k < 50} {incr k} {lappend slots [expr {-18.5 - ($k - 43)}]}

proc ux {k} {global slots pitch; expr {[lindex $slots $k] * $pitch}}
proc side {node} {global head; expr {$node % 2 == 0 ? $head : -$head}}

for {set k 0} {$k < 50} {incr k} {place $ladder_unit [ux $k] 0}
set dummy_x [expr {25.5 * $pitch}]
foreach s {-1 1} {place $ladder_unit [expr {$s * $dummy_x}] 0}

track VAB      10.6
track T36      10.6
track VDDA_top 10.6
track T26      11.4
track VCM      12.2
track VSS_top  13.2 0.6
track T9      -10.6
track T43     -11.4
array set jump {9 T9 26 T26 34 VAB 36 T36 43 T43}

for {set node 1} {$node < 50} {incr node} {
    set xa [ux [expr {$node - 1}]]
    set xb [ux $node]
    set y [side $node]
    if {[info exists jump($node)]} {
        foreach x [list $xa $xb] {
            via 2 $x $y 0.4
            to_track $jump($node) $jump($node) $x $y
        }
    } else {
        hwire metal2 $y $xa $xb 0.37
    }
}

# ends and dummies
set x [ux 0]
via 2 $x $head 0.4
to_track VSS_top VSS $x $head
set x [ux 49]
via 2 $x $head 0.4
to_track VDDA_top VDDA $x $head
foreach s {-1 1} {
    set x [expr {$s * $dummy_x}]
    via 2 $x $head 0.4
    via 2 $x -$head 0.4
    via 3 $x $head
    to_track VSS_top VSS $x -$head
}

# ==========================================================================================
# Decoupling capacitors
# ==========================================================================================
# Three 36 um cap_cmim stand above the row over their taps: VAB on the left, VRST on the
# centre line, VCM on the right. A top plate leaves on a TopMetal1 tab for an M5 island
# 0.61 um outside the bottom plate, and each bottom plate reaches VSS through an M5 tab.

set cap_side 36
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
set cap_pitch [expr {2 * $cap_half + 2.0}]

proc decap {x y xi yi} {
    global cap cap_half
    place $cap $x $y
    if {abs($yi - $y) > abs($xi - $x)} {
        set inner [expr {$yi < $y ? $y - $cap_half + 1.6 : $y + $cap_half - 1.6}]
        set outer [expr {$yi < $y ? $yi - 0.63 : $yi + 0.63}]
        rect metal6 [expr {$xi - 0.82}] $inner [expr {$xi + 0.82}] $outer
    } else {
        set inner [expr {$xi < $x ? $x - $cap_half + 1.6 : $x + $cap_half - 1.6}]
        set outer [expr {$xi < $x ? $xi - 0.63 : $xi + 0.63}]
        rect metal6 $inner [expr {$yi - 0.82}] $outer [expr {$yi + 0.82}]
    }
    rect metal5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.31}]
    rect via5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.31}]
    via 4 $xi $yi 0.4
}

proc plate_tie {x edge yc} {
    rect metal5 [expr {$x - 0.31}] [expr {min($edge, $yc - 0.31)}] [expr {$x + 0.31}] [expr {max($edge, $yc + 0.31)}]
    via 4 $x $yc 0.4
}

set plate_bottom 15.4
set cap_y [expr {$plate_bottom + $cap_half}]
set island_y [expr {$plate_bottom - 0.61}]

# VRST straight up from its join below the row
decap 0 $cap_y 0 $island_y
via 2 0 -$head 0.4
via 3 0 -$head
m4 VRST 0 -$head $island_y

# VAB and VCM along their tracks to 24 um from the line, inside their plates' span
decap [expr {-$cap_pitch}] $cap_y -24 $island_y
reach VAB -24
via 3 -24 [ty VAB]
m4 VAB -24 [ty VAB] $island_y

set x [expr {([ux 17] + [ux 18]) / 2.0}]
via 2 $x $head 0.4
to_track VCM VCM $x $head
decap $cap_pitch $cap_y 24 $island_y
reach VCM 24
via 3 24 [ty VCM]
m4 VCM 24 [ty VCM] $island_y

foreach x [list [expr {-$cap_pitch}] 0 $cap_pitch] {
    set xt [expr {$x + 10.0}]
    plate_tie $xt $plate_bottom $island_y
    via 3 $xt [ty VSS_top]
    m4 VSS $xt [ty VSS_top] $island_y
    reach VSS_top $xt
}

# ==========================================================================================
# Devices
# ==========================================================================================
# A MOS is the kit's generator cell with one finger, its gate contact on top and a tap strip
# 0.6 um under the diffusion (in its own piece of NWell for a PMOS), as in the amplifier.
# M3 bars stand over the drain stripe (left), the source stripe (right) and the gate
# contact; from 2 um wide up, D sits w/4 above the centre and S w/4 below it. dev(NAME,*)
# keeps each bar's x and y, the tap strip's height and the device's NWell box.

proc mos {name type x y w l {conn_gates 1}} {
    global dev
    set cov [expr {$w < 0.8 ? 60 : int(100 - 30.0 / $w)}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 \
        conn_gates $conn_gates topc 1 botc 0 guard 0 viasrc $cov viadrn $cov]
    place $cell $x $y

    set p [expr {$l + 0.38}]
    set yd [expr {$w >= 2 ? $y + $w / 4.0 : $y - 0.095}]
    set ys [expr {$w >= 2 ? $y - $w / 4.0 : $y - 0.095}]
    set yg [expr {$y + $w / 2.0 + 0.125}]
    foreach {term xt yt} [list D [expr {$x - $p / 2.0}] $yd S [expr {$x + $p / 2.0}] $ys G $x $yg] {
        rect via2 [expr {$xt - 0.1}] [expr {$yt - 0.1}] [expr {$xt + 0.1}] [expr {$yt + 0.1}]
        hwire metal3 $yt [expr {$xt - 0.1}] [expr {$xt + 0.1}]
        set dev($name,x$term) $xt
        set dev($name,y$term) $yt
        if {$term eq "G"} continue

        # minimum-area patches on narrow stripes; under 0.5 um the M2 one keeps 0.21 um
        # from the gate contact's M2
        if {$w < 0.5} {
            rect metal2 [expr {$xt - 0.15}] [expr {$yt - 0.45}] [expr {$xt + 0.15}] [expr {$yt + 0.05}]
            rect metal1 [expr {$xt - 0.15}] [expr {$yt - 0.35}] [expr {$xt + 0.15}] [expr {$yt + 0.105}]
        } elseif {$w < 2} {
            rect metal2 [expr {$xt - 0.15}] [expr {$yt - 0.35}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
        }
    }

    set half [expr {max($p / 2.0 + 0.15, 0.5)}]
    set top [expr {$y - $w / 2.0 - 0.095 - 0.6}]
    set tap [expr {$type eq "pmos" ? "hvntap" : "hvptap"}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x - $half - 0.8}] [expr {$top - 1.26}] [expr {$x + $half + 0.8}] $y
    }
    rect $tap [expr {$x - $half - 0.1}] [expr {$top - 0.46}] [expr {$x + $half + 0.1}] [expr {$top + 0.1}]
    rect ${tap}c [expr {$x - $half}] [expr {$top - 0.36}] [expr {$x + $half}] $top

    set dev($name,x) $x
    set dev($name,ringy) [expr {$top - 0.18}]
    set dev($name,well) [list [expr {$x - $half - 0.8}] [expr {$top - 1.26}] \
        [expr {$x + $half + 0.8}] [expr {$y + $w / 2.0 + 0.525}]]
}

proc mos_hw {l} {expr {($l + 0.38) / 2.0 + 0.77}}
proc xd {name} {global dev; return $dev($name,xD)}
proc xs {name} {global dev; return $dev($name,xS)}

# a terminal's bar carried sideways to x
proc bar_to {name term x} {
    global dev
    hwire metal3 $dev($name,y$term) $dev($name,x$term) $x
}

# M4 at x through a cut at every height in ys, on to a track
proc riser_to {name net x ys} {
    set yt [ty $name]
    set far [lindex $ys 0]
    foreach y $ys {
        via 3 $x $y
        if {abs($y - $yt) > abs($far - $yt)} {set far $y}
    }
    via 3 $x $yt
    m4 $net $x $far $yt
    reach $name $x
}

proc tie {name x} {
    global dev
    stack 1 3 $x $dev($name,ringy)
    return $dev($name,ringy)
}

# one NWell over PMOS that share their bulk
proc well {names} {
    global dev
    lassign $dev([lindex $names 0],well) x1 y1 x2 y2
    foreach name $names {
        lassign $dev($name,well) a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# ==========================================================================================
# Rails, resistors and the track bundle
# ==========================================================================================
# Below the ladder come the VSS and VDDA rails, RXP, RB and RXN drawn straight with their
# supply end on the left, the PMOS row, a bundle of M3 tracks and the NMOS row. Every
# device reaches the bundle on M4, the PMOS row from above and the NMOS row from below.
# The resistors' right ends come down at 51 to 55 um, clear of both rows.

track VSS [expr {[ty T43] - 1.2}] 0.6
track VDDA [expr {[ty VSS] - 1.0}] 0.6

set y [expr {[ty VDDA] - 1.6}]
foreach {name w l right left_net right_net} {
    RXP 0.5 68 55 VDDA YP
    RB  1   53 53 VDDA RS
    RXN 0.5 33 51 VSS  YN
} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    set end [expr {$l / 2.0 + 0.24}]
    set x [expr {$right - $end}]
    place $cell $x $y 90
    set res($name) [list [expr {$x - $end}] $right $y $left_net $right_net]
    set y [expr {$y - 1.6}]
}

set y_p [expr {$y - 5.5}]
set bundle_top [expr {$y_p - 7.2}]
set i 0
foreach name {VDDA_rows RS YP PG VBN VBP VBCM VBPC VBNC SX YN VSS_rows} {
    track $name [expr {$bundle_top - 0.8 * $i}] [expr {$name in {VDDA_rows VSS_rows} ? 0.5 : 0.3}]
    incr i
}
set y_n [expr {[ty VSS_rows] - 3.0}]

foreach name {RXP RB RXN} {
    lassign $res($name) xl xr y left right
    foreach x [list $xl $xr] net [list $left $right] {
        via 2 $x $y 0.4
        to_track $net $net $x $y
    }
}

# ==========================================================================================
# PMOS row
# ==========================================================================================
# MP1 and the four 8 um units of MP2 in one row with a dummy at each end, D B B A B B D, so
# that both devices have their centroid on MP1. MP2 and the dummies sit in two wells on RS,
# MP1 in its own VDDA well between them, 1.8 um from each. The branch mirrors MB7 (VBNC),
# MB2 (VBP), MB4 (VBCM) and MB5 (VBPC) share one VDDA well to the right, which MB5 uses
# without a tie of its own, because its D and S risers leave no room on its tap strip.

set x_core -36.0
set unit_pitch 2.62
set core_gap 4.8
foreach {name dx} [list DPL [expr {-$core_gap - 2 * $unit_pitch}] MP2a [expr {-$core_gap - $unit_pitch}] \
        MP2b -$core_gap MP1 0 MP2c $core_gap MP2d [expr {$core_gap + $unit_pitch}] \
        DPR [expr {$core_gap + 2 * $unit_pitch}]] {
    mos $name pmos [expr {$x_core + $dx}] $y_p 8 0.5
}
well {DPL MP2a MP2b}
well {MP1}
well {MP2c MP2d DPR}
hwire metal3 $dev(MP1,yG) [expr {$dev(MP2a,xG) - 0.1}] [expr {$dev(MP2d,xG) + 0.1}]

foreach name {DPL DPR} {
    set x [xd $name]
    bar_to $name G $x
    bar_to $name S $x
    riser_to RS RS $x [list $dev($name,yG) $dev($name,yD) $dev($name,yS) [tie $name $x]]
}
foreach name {MP2a MP2b MP2c MP2d} {
    riser_to VBN VBN [xd $name] [list $dev($name,yD)]
    riser_to RS RS [xs $name] [list $dev($name,yS) [tie $name [xs $name]]]
}
bar_to MP1 G [xd MP1]
riser_to PG PG [xd MP1] [list $dev(MP1,yG) $dev(MP1,yD)]
riser_to VDDA_rows VDDA [xs MP1] [list $dev(MP1,yS) [tie MP1 [xs MP1]]]

set x [expr {$x_core + $core_gap + 2 * $unit_pitch + [mos_hw 0.5] + 4.0 + [mos_hw 1]}]
foreach name {MB7 MB2 MB4} {
    mos $name pmos $x $y_p 8 1
    set x [expr {$x + 2 * [mos_hw 1] + 0.2}]
}
mos MB5 pmos [expr {$x - [mos_hw 1] + [mos_hw 0.5]}] $y_p 4 0.5
well {MB7 MB2 MB4 MB5}

riser_to VBNC VBNC [xd MB7] [list $dev(MB7,yD)]
riser_to VBP VBP $dev(MB7,xG) [list $dev(MB7,yG)]
foreach {name net} {MB2 VBP MB4 VBCM MB5 VBPC} {
    bar_to $name G [xd $name]
    riser_to $net $net [xd $name] [list $dev($name,yG) $dev($name,yD)]
}
foreach name {MB7 MB2 MB4} {
    riser_to VDDA_rows VDDA [xs $name] [list $dev($name,yS) [tie $name [xs $name]]]
}
riser_to YP YP [xs MB5] [list $dev(MB5,yS)]

# ==========================================================================================
# NMOS row
# ==========================================================================================
# MS2 (0.3 x 40 um) takes the left half of the row in its own VDDA well. Its gate bar is the
# generator's plain one (conn_gates 0), which stops at the poly's ends; the joined one runs
# on over the narrow stripes and comes within 0.16 um of them (M1.b).
# MN1 and MN2 stand side by side between two dummies and keep the schematic's single 2 um
# finger. Split into 1 um fingers for an A B B A row, the model gives the 1 um mirror other
# output conductance: IU fell 10 % and the column sink's current 17 % at tt.

set x_ms2 -32.0
mos MS2 pmos $x_ms2 $y_n 0.3 40 0
riser_to SX SX [xd MS2] [list $dev(MS2,yD)]
riser_to VDDA_rows VDDA [xs MS2] [list $dev(MS2,yS) [tie MS2 [xs MS2]]]
riser_to VSS_rows VSS $x_ms2 [list $dev(MS2,yG)]

set x -5.5
set n_pitch [expr {2 * [mos_hw 1] + 0.2}]
foreach name {DNL MN1 MN2 DNR} {
    mos $name nmos $x $y_n 2 1
    set x [expr {$x + $n_pitch}]
}
foreach name {DNL DNR} {
    set xc $dev($name,x)
    bar_to $name D $xc
    bar_to $name S $xc
    riser_to VSS_rows VSS $xc [list [tie $name $xc] $dev($name,yS) $dev($name,yD) $dev($name,yG)]
}
riser_to PG PG [xd MN1] [list $dev(MN1,yD)]
riser_to VBN VBN $dev(MN1,xG) [list $dev(MN1,yG)]
bar_to MN2 G [xd MN2]
riser_to VBN VBN [xd MN2] [list $dev(MN2,yD) $dev(MN2,yG)]
foreach name {MN1 MN2} {
    riser_to VSS_rows VSS [xs $name] [list [tie $name [xs $name]] $dev($name,yS)]
}

# start-up: MS3 holds SX low once VBN is up, MS1 pulls PG down while SX is high
set x [expr {$x - $n_pitch + 2 * [mos_hw 1] + 0.8}]
mos MS3 nmos $x $y_n 2 1
riser_to SX SX [xd MS3] [list $dev(MS3,yD)]
riser_to VBN VBN $x [list $dev(MS3,yG)]
riser_to VSS_rows VSS [xs MS3] [list [tie MS3 [xs MS3]] $dev(MS3,yS)]

set x [expr {$x + [mos_hw 1] + 0.2 + [mos_hw 0.45]}]
set x_gate [expr {$x + (0.45 + 0.38) / 2.0 + 0.6}]
mos MS1 nmos $x $y_n 1 0.45
bar_to MS1 G $x_gate
riser_to PG PG [xd MS1] [list $dev(MS1,yD)]
riser_to SX SX $x_gate [list $dev(MS1,yG)]
riser_to VSS_rows VSS [xs MS1] [list [tie MS1 [xs MS1]] $dev(MS1,yS)]

# branch sinks on VBN, then the VBNC replica MB8 (no tie: its D and S risers fill its strip)
set x [expr {$x_gate + 2.4}]
foreach {name w net} {MB1 2 VBP MB3 3 VBCM MB6 2 VBPC} {
    set x [expr {$x + [mos_hw 1]}]
    mos $name nmos $x $y_n $w 1
    riser_to $net $net [xd $name] [list $dev($name,yD)]
    riser_to VBN VBN $x [list $dev($name,yG)]
    riser_to VSS_rows VSS [xs $name] [list [tie $name [xs $name]] $dev($name,yS)]
    set x [expr {$x + [mos_hw 1] + 0.2}]
}
set x [expr {$x + [mos_hw 0.5]}]
mos MB8 nmos $x $y_n 2 0.5
bar_to MB8 G [xd MB8]
riser_to VBNC VBNC [xd MB8] [list $dev(MB8,yD) $dev(MB8,yG)]
riser_to YN YN [xs MB8] [list $dev(MB8,yS)]

# ==========================================================================================
# VBNC capacitor and supply straps
# ==========================================================================================
# The fourth capacitor lies over the right-hand ends of the rows, which use no M5, with its
# island left of the plate above the bundle.

set x $cap_pitch
set y [expr {$y_n - 6.0 + $cap_half}]
set xi [expr {$x - $cap_half - 0.61}]
set yi [expr {$bundle_top + 1.2}]
decap $x $y $xi $yi
via 3 $xi [ty VBNC]
m4 VBNC $xi $yi [ty VBNC]
reach VBNC $xi
set xt [expr {$x + 6.0}]
plate_tie $xt [expr {$y + $cap_half}] [ty VSS]
via 3 $xt [ty VSS]
reach VSS $xt

# rails to the bundle, the ladder's supplies to the rails
set x_left [expr {-$cap_pitch - $cap_half + 1.5}]
foreach {from to x} [list VDDA VDDA_rows $x_left VSS VSS_rows [expr {$x_left - 0.8}] \
        VSS VSS_rows [expr {$cap_pitch + $cap_half - 1.3}] \
        VDDA_top VDDA [expr {-$dummy_x - 3.0}] VSS_top VSS [expr {$dummy_x + 3.0}]] {
    set net [expr {[string match VSS* $from] ? "VSS" : "VDDA"}]
    drop $net $x [ty $from] [ty $to]
    reach $from $x
    reach $to $x
}

# ==========================================================================================
# Ports and output
# ==========================================================================================
# PG is labelled too, because the start-up bench holds the core there.

set clashes [m4_clashes]
if {[llength $clashes] > 0} {
    puts "bias.tcl: M4 of two nets too close: [join $clashes {; }]"
    quit -noprompt
}

draw_tracks
foreach name {VDDA VSS VBN VBNC VBP VBPC VBCM VCM VAB PG} {
    port_label $name metal3 [lindex [lsort -real $track_x($name)] 0] [ty $name]
}
port_label VRST metal2 0 -$head

select top cell
cd $out_dir
gds write ../bias.gds
writeall force
quit -noprompt
