# ------------------------------------------------------------------------------------------
# pixel.tcl  drawing of the three-transistor a-Se pixel
# ------------------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/pixel.tcl
# Every coordinate is in um, from the cell's lower left corner. The cell tiles at its pitch
# in both directions: the row lines (M3), the tap strip and the NWell strip run edge to edge
# in x and COL (M2) edge to edge in y, so abutted copies join.

set out_dir build/layout/pixel
file mkdir $out_dir

source layout/draw.tcl

# ==========================================================================================
# Pitch, rows and lines
# ==========================================================================================
# The pitch is the smallest at which abutted copies pass DRC: in x the clamp's ThickGateOx
# must overlap the next cell's select device (it would otherwise leave a gap under 0.86 um),
# and in y the reset device's ThickGateOx must stay 0.86 um from the tap strip below.

set width       7.35
set height      6.2

# NWell strip of the reset device at the bottom, the NMOS row 0.62 um above it (hv N+
# Activ to NWell) and the substrate tap strip at the top
set well_top    1.8
set nmos_bottom [expr {$well_top + 0.62}]
set nmos_top    [expr {$nmos_bottom + 2.0}]
set tap_y       5.19

#   line    y
set lines {
    RSTB    0.30
    VRST    0.93
    SEL     3.20
    VDDA    3.80
    VAB     4.64
    VSS     5.19
}
foreach {net y} $lines {set line($net) $y}
set col_x 0.25

# ==========================================================================================
# Devices
# ==========================================================================================
# The kit's generator cell, placed by its Activ: centre x, and the top edge of the Activ.
# gate is the side of the gate contact. dev(NAME,*) keeps the stripe and gate positions,
# the Activ edges and the gate contact's y. The generator's guard ring is not used: the tap
# strip and the NWell strip tie the bulks. The stripes' M2 is shortened (viasrc, viadrn)
# so that it clears the gate bar's M2, as in the amplifier.

proc mos {name type x top w l nf gate} {
    global dev
    set topc [expr {$gate eq "top"}]
    set cov [expr {$w < 0.8 ? 60 : int(100 - 30.0 / $w)}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf \
        conn_gates 1 topc $topc botc [expr {!$topc}] guard 0 viasrc $cov viadrn $cov]
    set centre [expr {$top - $w / 2.0}]
    place $cell $x [expr {$topc ? $centre + 0.095 : $centre - 0.095}]

    set p [expr {$l + 0.38}]
    set dev($name,stripes) {}
    for {set i 0} {$i <= $nf} {incr i} {lappend dev($name,stripes) [expr {$x + ($i - $nf / 2.0) * $p}]}
    set dev($name,gates) {}
    for {set j 0} {$j < $nf} {incr j} {lappend dev($name,gates) [expr {$x + ($j - ($nf - 1) / 2.0) * $p}]}
    set dev($name,top) $top
    set dev($name,bottom) [expr {$top - $w}]
    set dev($name,gy) [expr {$topc ? $top + 0.22 : $top - $w - 0.22}]
}

proc stripe {name i} {global dev; lindex $dev($name,stripes) $i}
proc gate {name} {global dev; lindex $dev($name,gates) 0}

# via 2 onto a generator M2 stripe or gate bar, whose own M2 encloses the cut
proc drop {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# M1 from a stripe's end to a bar, as wide as the stripe's narrowed end
proc stripe_m1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

cellname create pixel
load pixel
box values 0 0 0 0

# Select and follower share the SOURCE node, so they sit side by side with their outer
# stripes on it. The clamp is drawn as two 2 um fingers with E on the middle stripe, which
# takes E's junction from 1.36 to 0.76 um2 against one 4 um finger; the follower is split
# the same way so that both are 2 um tall. The reset device sits in the well strip under
# the gap between follower and clamp, so its drain reaches the node bar straight up.
#   name    type  x      top                  w    l     nf  gate
mos MSEL   nmos  0.975  $nmos_top            1.0  0.45  1   bottom
mos MSF    nmos  2.92   $nmos_top            2.0  0.5   2   bottom
mos MCLAMP nmos  5.78   $nmos_top            2.0  1.0   2   top
mos MRST   pmos  4.515  [expr {$well_top - 0.62}] 0.5 0.45 1 bottom

# ==========================================================================================
# Well and taps
# ==========================================================================================

rect nwell   0 0 $width $well_top
rect hvptap  0 [expr {$tap_y - 0.28}] $width [expr {$tap_y + 0.28}]
rect hvptapc 0.1 [expr {$tap_y - 0.18}] [expr {$width - 0.1}] [expr {$tap_y + 0.18}]

set well_tie_x 2.6
set well_tie_y [expr {$well_top - 0.62 - 0.25}]
rect hvntap  [expr {$well_tie_x - 0.3}] [expr {$well_tie_y - 0.18}] [expr {$well_tie_x + 0.3}] [expr {$well_tie_y + 0.18}]
rect hvntapc [expr {$well_tie_x - 0.2}] [expr {$well_tie_y - 0.08}] [expr {$well_tie_x + 0.2}] [expr {$well_tie_y + 0.08}]

# ==========================================================================================
# Pixel node
# ==========================================================================================
# One M1 bar under the NMOS row joins the follower's gate bar, the clamp's middle stripe
# and the reset drain. The stack rises at the clamp's stripe to an M5 island beside the
# MIM, whose TopMetal1 top plate reaches it with a tab.

set node_y $dev(MSF,gy)
set node_x [stripe MCLAMP 1]
set reset_drain [stripe MRST 0]
hwire metal1 $node_y [stripe MSF 1] $node_x 0.21
stripe_m1 $node_x $node_y [expr {$nmos_bottom + 0.1}]
stripe_m1 $reset_drain [expr {$dev(MRST,top) - 0.1}] $node_y

stack 1 5 $node_x $node_y
rect metal2 [expr {$node_x - 0.1}] $node_y [expr {$node_x + 0.1}] [expr {$nmos_bottom + 0.2}]
rect metal5 [expr {$node_x - 0.31}] [expr {$node_y - 0.31}] [expr {$node_x + 0.31}] [expr {$node_y + 0.31}]
rect via5   [expr {$node_x - 0.31}] [expr {$node_y - 0.31}] [expr {$node_x + 0.31}] [expr {$node_y + 0.31}]

# MIM: bottom plate (M5) on VSS, 0.25 um clear of the island; top plate (TopMetal1) on E,
# with the tab starting 0.56 um inside the top plate's edge
set cap_side 3.92
set cap_x [expr {$node_x - 3.12}]
set cap_y 3.0
set mim [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
place $mim $cap_x $cap_y
rect metal6 [expr {$cap_x + $cap_side / 2.0 - 0.76}] [expr {$node_y - 0.82}] \
    [expr {$node_x + 0.63}] [expr {$node_y + 0.82}]

# ==========================================================================================
# Row lines and column
# ==========================================================================================

foreach {net y} $lines {rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]}
rect metal2 [expr {$col_x - 0.1}] 0 [expr {$col_x + 0.1}] $height

# select: gate on SEL; each short stripe gets an M2 patch over its whole length, which on
# COL's side closes the notch to the line and on SOURCE's side gives the minimum area
drop [gate MSEL] $line(SEL)
foreach i {0 1} {
    set x [stripe MSEL $i]
    set x0 [expr {$i == 0 ? $col_x - 0.1 : $x - 0.1}]
    rect metal2 $x0 [expr {$dev(MSEL,bottom) + 0.09}] [expr {$x + 0.1}] [expr {$dev(MSEL,top) - 0.05}]
}

# SOURCE bar over the row's top edge, from the select's stripe to both follower sources
set source_y [expr {$nmos_top + 0.25}]
hwire metal1 $source_y [stripe MSEL 1] [stripe MSF 2] 0.2
foreach {name i} {MSEL 1 MSF 0 MSF 2} {stripe_m1 [stripe $name $i] [expr {$nmos_top - 0.1}] $source_y}

# VDDA: follower drain, clamp drains, and the well tie, whose M1 rises clear of VRST to an
# M4 riser
foreach {name i} {MSF 1 MCLAMP 0 MCLAMP 2} {drop [stripe $name $i] $line(VDDA)}
set riser_y 1.5
rect metal1 [expr {$well_tie_x - 0.2}] $well_tie_y [expr {$well_tie_x + 0.2}] $riser_y
stack 1 3 $well_tie_x $riser_y
riser $well_tie_x $riser_y $line(VDDA)

drop [stripe MCLAMP 1] $line(VAB)

# reset: the gate bar extends down on M2 to RSTB, the source drops on VRST
set reset_gate [gate MRST]
rect metal2 [expr {$reset_gate - 0.115}] [expr {$line(RSTB) - 0.15}] [expr {$reset_gate + 0.115}] $dev(MRST,gy)
drop $reset_gate $line(RSTB)
# both stripes are short, so each gets an M2 patch for the minimum area, clear of the
# gate bar below
foreach i {0 1} {
    set x [stripe MRST $i]
    rect metal2 [expr {$x - 0.1}] 0.77 [expr {$x + 0.1}] 1.5
}
drop [stripe MRST 1] $line(VRST)

# VSS: the tap strip and the MIM's bottom plate, stacked together at two points; the M3
# pads stay within the line's width, clear of VAB. An M5 strap runs from the plate's
# centre line up to each stack, inside the plate at this size, so that the plate stays on
# VSS if the MIM is drawn smaller.
foreach x {1.3 3.5} {
    via 1 $x $line(VSS) 0.4
    via 2 $x $line(VSS)
    via 3 $x $line(VSS)
    via 4 $x $line(VSS) 0.4
    rect metal5 [expr {$x - 0.2}] $cap_y [expr {$x + 0.2}] [expr {$line(VSS) + 0.2}]
}

# ==========================================================================================
# Ports
# ==========================================================================================

foreach {net y} $lines {port_label $net metal3 0.2 $y}
port_label COL metal2 $col_x [expr {$height / 2.0}]
port_label E metal6 [expr {$node_x + 0.4}] [expr {$node_y + 0.6}]

# ==========================================================================================
# Output
# ==========================================================================================

select top cell
cd $out_dir
gds write ../pixel.gds
writeall force
quit -noprompt
