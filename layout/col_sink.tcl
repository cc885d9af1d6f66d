# ------------------------------------------------------------------------------------------
# col_sink.tcl  drawing of the cascoded column sink
# ------------------------------------------------------------------------------------------
# Every coordinate is in um. The column leaves on M3 at the top, and the bias lines run
# along the bottom below the grounded tap strip and its VSS track, which lie between them
# and every piece of the column.

set out_dir build/layout/col_sink
file mkdir $out_dir

source layout/draw.tcl

# ==========================================================================================
# Devices
# ==========================================================================================
# A MOS is the kit's generator cell with its gate contacts joined along the bottom, so that
# the gate wiring leaves downwards, away from the drain. y is the bottom edge of the gate
# contact row, so devices of different widths in one row share that row and the tap strip
# under it. dev(NAME,*) keeps the stripe positions and the gate point.

proc mos {name x y w l nf} {
    global dev
    set cov [expr {int(100 - 30.0 / $w)}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf \
        conn_gates 1 topc 0 botc 1 guard 0 viasrc $cov viadrn $cov]
    set yc [expr {$y + $w / 2.0 + 0.275}]
    place $cell $x $yc

    set p [expr {$l + 0.38}]
    set dev($name,xs) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,xs) [expr {$x + ($i - $nf / 2.0) * $p}]
    }
    set dev($name,yg) [expr {$yc - $w / 2.0 - 0.125}]
    set dev($name,xg) [expr {$x + ($nf % 2 ? 0.0 : -$p / 2.0)}]
    set dev($name,x) $x
    set dev($name,diff) [list [expr {$yc - $w / 2.0 + 0.095}] [expr {$yc + $w / 2.0 + 0.095}]]
}

proc mos_hw {l nf} {expr {$nf * ($l + 0.38) / 2.0 + 0.77}}

# M3 bar at ybar over the stripes of one parity (0 even, 1 odd)
proc bar {name parity ybar} {
    global dev
    set xs {}
    set i 0
    foreach xi $dev($name,xs) {
        if {$i % 2 == $parity} {
            rect via2 [expr {$xi - 0.1}] [expr {$ybar - 0.1}] [expr {$xi + 0.1}] [expr {$ybar + 0.1}]
            lappend xs $xi
        }
        incr i
    }
    hwire metal3 $ybar [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}]
    return $xs
}

# ==========================================================================================
# Top cell
# ==========================================================================================

cellname create col_sink
load col_sink
box values 0 0 0 0

# ==========================================================================================
# Row
# ==========================================================================================
# Mirror on the left, cascode on the right, both on one gate row at y = 0. The cascode's
# drain takes its two inner stripes, so the column carries the smaller junction, and one
# of its outer source stripes is the stripe nearest the mirror's drain.

set wc     5.0
set lc     0.5
set nfc    4
set wm     3.0
set lm     1.0
set xm [mos_hw $lm 1]
set xc [expr {2 * $xm + 0.2 + [mos_hw $lc $nfc]}]
mos MMIR $xm 0 $wm $lm 1
mos MCAS $xc 0 $wc $lc $nfc
set right [expr {$xc + [mos_hw $lc $nfc]}]

# middle node: mirror drain (right stripe) to the cascode sources, low in the row
set y_mid 1.0
set mid_stripe [lindex $dev(MMIR,xs) 1]
set source_stripes [bar MCAS 0 $y_mid]
rect via2 [expr {$mid_stripe - 0.1}] [expr {$y_mid - 0.1}] [expr {$mid_stripe + 0.1}] [expr {$y_mid + 0.1}]
hwire metal3 $y_mid [expr {$mid_stripe - 0.1}] [lindex $source_stripes 0]

# column: cascode drains, high in the row, up to the port
set y_drain 3.8
set y_top [expr {[lindex $dev(MCAS,diff) 1] + 1.0}]
set drain_stripes [bar MCAS 1 $y_drain]
foreach xi $drain_stripes {vwire metal3 $xi $y_drain $y_top}
hwire metal3 $y_top [lindex $drain_stripes 0] [lindex $drain_stripes end]

# ==========================================================================================
# Tap strip and tracks
# ==========================================================================================
# One substrate tap strip under the gate row, with the VSS track over it on M3. The bias
# tracks lie below it, and each gate comes down to its track on M2 under the VSS track.

set tap_top -0.9
rect hvptap -0.1 [expr {$tap_top - 0.56}] [expr {$right + 0.1}] $tap_top
rect hvptapc 0.0 [expr {$tap_top - 0.46}] $right [expr {$tap_top - 0.1}]
set y_vss [expr {$tap_top - 0.28}]
hwire metal3 $y_vss 0.0 $right 0.6
foreach x [list 0.6 [expr {$right / 2.0}] [expr {$right - 0.6}]] {
    stack 1 3 $x $y_vss
}

# mirror source: left stripe down to the VSS track
set source_x [lindex $dev(MMIR,xs) 0]
rect via2 [expr {$source_x - 0.1}] 1.1 [expr {$source_x + 0.1}] 1.3
vwire metal3 $source_x 1.2 $y_vss

set y_vbn [expr {$y_vss - 1.2}]
set y_vbnc [expr {$y_vbn - 0.8}]
hwire metal3 $y_vbn 0.0 $right
hwire metal3 $y_vbnc 0.0 $right

# each drop leaves the gate bar under a gate, where the generator's bar already has a tab,
# and stops at the bar's centre, so that it makes no notch beside the tabs
foreach {name y_track} [list MMIR $y_vbn MCAS $y_vbnc] {
    set x $dev($name,xg)
    rect metal2 [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] $dev($name,yg)
    via 2 $x $y_track
}

# ==========================================================================================
# Ports
# ==========================================================================================

port_label COL metal3 [lindex $drain_stripes 0] $y_top
port_label VSS metal3 0.3 $y_vss
port_label VBN metal3 0.3 $y_vbn
port_label VBNC metal3 0.3 $y_vbnc

# ==========================================================================================
# Output
# ==========================================================================================

select top cell
cd $out_dir
gds write ../col_sink.gds
writeall force
quit -noprompt
