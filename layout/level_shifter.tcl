# ------------------------------------------------------------------------------------------
# level_shifter.tcl  drawing of the VDDD to VDDA level shifter
# ------------------------------------------------------------------------------------------
# Every coordinate is in um. x = 0 is the symmetry axis: the B half (NB, OUT, the pull-down
# on IN) is drawn at x < 0 and the T half (NT, OUTB, the pull-down on INB) is its mirror
# image. The thick-oxide rows sit above the thin-oxide input inverter, which is centred on
# the axis, 1.5 um clear of every thick-oxide diffusion and in its own VDDD well.

set out_dir build/layout/level_shifter
file mkdir $out_dir

source layout/draw.tcl

# ==========================================================================================
# Devices
# ==========================================================================================
# A MOS is the kit's generator cell with its gate contacts joined on one side (g = 1 on top,
# -1 below) and its bulk tied by the row's tap strip on the other. y0 is the diffusion edge
# on the tap side, so a row's devices share one strip. The generator puts the stripes, and
# the gates of thick devices, on M2; via2 and the M3 pads are added here.
# Stripe pads of a device narrower than 2 um sit at one height and get an M2 patch for the
# minimum area; they keep 0.52 um from the gate bar (0.61 um on thin devices, whose pads
# stand upright because their stripes are only 0.51 um apart).

proc mos {name type x y0 w l nf g} {
    global dev
    set cov [expr {$w < 0.8 ? 60 : int(100 - 30.0 / $w)}]
    set topc [expr {$g > 0}]
    set viagate [expr {[string match lv_* $type] ? 0 : 100}]
    set cell [magic::gencell_makecell sg13g2::sg13_$type w $w l $l nf $nf \
        conn_gates 1 topc $topc botc [expr {!$topc}] guard 0 viasrc $cov viadrn $cov \
        viagate $viagate]
    set y [expr {$y0 + $g * (0.095 + $w / 2.0)}]
    place $cell $x $y

    set p [expr {$l + 0.38}]
    set dev($name,xs) {}
    for {set i 0} {$i <= $nf} {incr i} {lappend dev($name,xs) [expr {$x + ($i - $nf / 2.0) * $p}]}
    set dev($name,xg) {}
    for {set j 0} {$j < $nf} {incr j} {lappend dev($name,xg) [expr {$x + ($j - ($nf - 1) / 2.0) * $p}]}
    set yg [expr {$y + $g * ($w / 2.0 + 0.125)}]
    set yc [expr {$y - $g * 0.095}]
    set dev($name,yg) $yg
    set dev($name,g) $g
    set dev($name,thin) [string match lv_* $type]
    if {$w >= 2} {
        set dev($name,near) [expr {$yc + $g * $w / 4.0}]
        set dev($name,far) [expr {$yc - $g * $w / 4.0}]
    } else {
        set clear [expr {$dev($name,thin) ? 0.61 : 0.52}]
        set ybar [expr {abs($yc - $yg) >= $clear ? $yc : $yg - $g * $clear}]
        set dev($name,near) $ybar
        set dev($name,far) $ybar
    }
}

# M3 pad on stripe k at the near or far height, joined into one bar when it covers several
# stripes; returns the pad's y
proc stripe {name ks {height far}} {
    global dev
    set y $dev($name,$height)
    set g $dev($name,g)
    set xs {}
    foreach k $ks {
        set xi [lindex $dev($name,xs) $k]
        rect via2 [expr {$xi - 0.1}] [expr {$y - 0.1}] [expr {$xi + 0.1}] [expr {$y + 0.1}]
        if {$dev($name,near) == $dev($name,far)} {
            rect metal2 [expr {$xi - 0.15}] [expr {$y - $g * 0.35}] [expr {$xi + 0.15}] [expr {$y + $g * 0.15}]
        }
        if {$dev($name,thin)} {
            vwire metal3 $xi [expr {$y - 0.1}] [expr {$y + 0.1}]
        }
        lappend xs $xi
    }
    if {!$dev($name,thin)} {
        hwire metal3 $y [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}]
    }
    return $y
}

# The generator's gate via on a thin device would bring its M2 within 0.18 um of the
# stripes, so the gate is drawn without it and its M1 runs out sideways to a via at x.
proc thin_gate {name x} {
    global dev
    set y $dev($name,yg)
    hwire metal1 $y 0.0 $x 0.21
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return $y
}

# gate bar over every gate contact, reaching out to x where a riser lands
proc gate_bar {name {reach ""}} {
    global dev
    set y $dev($name,yg)
    set xs $dev($name,xg)
    foreach xg $xs {
        rect via2 [expr {$xg - 0.1}] [expr {$y - 0.1}] [expr {$xg + 0.1}] [expr {$y + 0.1}]
    }
    if {$reach ne ""} {lappend xs $reach}
    set xs [lsort -real $xs]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}]
    return $y
}

# ==========================================================================================
# Top cell
# ==========================================================================================

cellname create level_shifter
load level_shifter
box values 0 0 0 0

# ==========================================================================================
# Thick-oxide rows
# ==========================================================================================
# Each half has an inner column (cross-coupled pull-up over its pull-down) and an outer
# column (output inverter) at 3.4 and 6.4 um from the axis. The NMOS row keeps its gates on
# top and the PMOS row its gates below, so that every gate faces the tracks between them.
# The pull-downs put their drain on the middle stripe, which keeps NB and NT small.

set x_inner    3.4
set x_outer    6.4
set x_port     7.3
set pmos_top   6.4
set y_upper    4.6
set y_lower    3.8
set y_out      3.0
set y_vss     -0.78
set y_vdda     7.18

foreach {side s} {B -1 T 1} {
    set xi [expr {$s * $x_inner}]
    set xo [expr {$s * $x_outer}]
    mos MDN$side hv_nmos $xi 0 2 0.45 2 1
    mos MOUT${side}N hv_nmos $xo 0 0.5 0.45 1 1
    mos MUP$side hv_pmos $xi $pmos_top 0.5 0.45 1 -1
    mos MOUT${side}P hv_pmos $xo $pmos_top 1 0.45 1 -1

    # stripe indices counted from the axis side
    set in0 [expr {$s < 0 ? 1 : 0}]
    set out0 [expr {$s < 0 ? 0 : 1}]

    # pull-down: source stripes to VSS, drain up to the node's track and the pull-up drain
    set y [stripe MDN$side {0 2} far]
    set x_vss [expr {$s * ($x_inner - 0.83)}]
    vwire metal3 $x_vss $y $y_vss
    set y_drain [stripe MDN$side 1 near]
    set x_node [expr {$s * ($x_inner + 0.2)}]
    set y_top [stripe MUP$side $out0]
    hwire metal3 $y_top $x_node [lindex $dev(MUP$side,xs) $out0]
    riser $x_node $y_drain $y_top
    via 3 $x_node $y_upper

    # pull-down gate from the input below, on the outer side
    set x_gate [expr {$s * ($x_inner + 0.83)}]
    gate_bar MDN$side $x_gate
    set gate_at($side) $x_gate

    # pull-up: source up to VDDA, gate down to the other node's track
    set y [stripe MUP$side $in0]
    vwire metal3 [lindex $dev(MUP$side,xs) $in0] $y $y_vdda
    set x_cross [expr {$s * ($x_inner - 0.55)}]
    gate_bar MUP$side $x_cross
    riser $x_cross $dev(MUP$side,yg) $y_lower

    # output inverter: drains joined on M4 at the outer stripe, gates on the node's riser
    set x_drain [lindex $dev(MOUT${side}P,xs) $out0]
    set y_p [stripe MOUT${side}P $out0]
    set y_n [stripe MOUT${side}N $out0]
    riser $x_drain $y_n $y_p
    via 3 $x_drain $y_out
    hwire metal3 $y_out $x_drain [expr {$s * $x_port}]
    set y [stripe MOUT${side}P $in0]
    vwire metal3 [lindex $dev(MOUT${side}P,xs) $in0] $y $y_vdda
    set y [stripe MOUT${side}N $in0]
    vwire metal3 [lindex $dev(MOUT${side}N,xs) $in0] $y $y_vss
    set x_gates [expr {$s * ($x_outer - 0.5)}]
    gate_bar MOUT${side}P $x_gates
    gate_bar MOUT${side}N $x_gates
    riser $x_gates $dev(MOUT${side}N,yg) $dev(MOUT${side}P,yg)
    via 3 $x_gates $y_upper

    # the node's own track on the upper level, out from the crossing
    hwire metal3 $y_upper [expr {$s * ($s < 0 ? 0.8 : 0.0)}] $x_gates
}

# ==========================================================================================
# Crossing
# ==========================================================================================
# NB runs on the upper track left of the axis and on the lower one right of it, NT the other
# way round, so each node is the mirror image of the other apart from the crossing. NB
# crosses on M4, NT jogs on M3 at x = 0.

via 3 -0.8 $y_upper
via 3 0.8 $y_lower
vwire metal4 -0.8 $y_upper [expr {($y_upper + $y_lower) / 2.0}]
hwire metal4 [expr {($y_upper + $y_lower) / 2.0}] -0.8 0.8
vwire metal4 0.8 [expr {($y_upper + $y_lower) / 2.0}] $y_lower
hwire metal3 $y_lower 0.8 [expr {$x_inner - 0.55}]
vwire metal3 0.0 $y_lower $y_upper
hwire metal3 $y_lower [expr {-$x_inner + 0.55}] 0.0

# ==========================================================================================
# Tap strips and supply tracks
# ==========================================================================================
# One substrate strip under the NMOS row and one well strip over the PMOS row, each under
# its M3 supply track. The VDDA well reaches 0.8 um past the tallest PMOS and the strip.

proc strip {tap x1 y1 x2 y2} {
    rect $tap [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect ${tap}c $x1 $y1 $x2 $y2
}

set half_row 6.9
strip hvptap -$half_row [expr {$y_vss - 0.18}] $half_row [expr {$y_vss + 0.18}]
strip hvntap -$half_row [expr {$y_vdda - 0.18}] $half_row [expr {$y_vdda + 0.18}]
hwire metal3 $y_vss -$half_row $half_row 0.6
hwire metal3 $y_vdda -$half_row $half_row 0.6
foreach x {-6.0 -3.0 0.0 3.0 6.0} {
    stack 1 3 $x $y_vss
    stack 1 3 $x $y_vdda
}
rect nwell -7.8 [expr {$pmos_top - 1.0 - 0.8}] 7.8 [expr {$y_vdda + 0.28 + 0.8}]

# ==========================================================================================
# Thin-oxide input inverter
# ==========================================================================================
# NMOS over PMOS on the axis with their gates facing, the PMOS in a VDDD well of its own.
# Sources on the left stripes, drains (INB) on the right ones. IN leaves to the left and
# INB to the right, each up to its pull-down's gate on M4.

mos MINN lv_nmos 0 -2.6 0.5 0.13 1 -1
mos MINP lv_pmos 0 -5.14 1 0.13 1 1
set y_n [stripe MINN 0]
vwire metal3 [lindex $dev(MINN,xs) 0] $y_n $y_vss
set y_p [stripe MINP 0]
set y_vddd -5.92
vwire metal3 [lindex $dev(MINP,xs) 0] $y_p $y_vddd

set x_in -0.8
set y_gn [thin_gate MINN $x_in]
set y_gp [thin_gate MINP $x_in]
rect metal2 [expr {$x_in - 0.2}] [expr {$y_gp - 0.2}] [expr {$x_in + 0.2}] [expr {$y_gn + 0.2}]
set y_in [expr {($y_gn + $y_gp) / 2.0}]
via 2 $x_in $y_in
hwire metal3 $y_in $x_in $gate_at(B)
riser $gate_at(B) $y_in $dev(MDNB,yg)

set y_dn [stripe MINN 1]
set y_dp [stripe MINP 1]
set x_drain [lindex $dev(MINN,xs) 1]
riser $x_drain $y_dp $y_dn
hwire metal3 $y_dn $x_drain $gate_at(T)
riser $gate_at(T) $y_dn $dev(MDNT,yg)

strip ntap -0.9 [expr {$y_vddd - 0.18}] 0.9 [expr {$y_vddd + 0.18}]
hwire metal3 $y_vddd -0.9 0.9 0.6
foreach x {-0.6 0.6} {stack 1 3 $x $y_vddd}
rect nwell -1.5 [expr {$y_vddd - 0.28 - 0.3}] 1.5 -3.6

# ==========================================================================================
# Ports
# ==========================================================================================

port_label IN metal3 $gate_at(B) $y_in
port_label OUT metal3 -$x_port $y_out
port_label OUTB metal3 $x_port $y_out
port_label VDDD metal3 -0.6 $y_vddd
port_label VDDA metal3 -$half_row $y_vdda
port_label VSS metal3 -$half_row $y_vss

# ==========================================================================================
# Output
# ==========================================================================================

select top cell
cd $out_dir
gds write ../level_shifter.gds
writeall force
quit -noprompt
