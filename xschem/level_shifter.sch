v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
level_shifter.sch  VDDD to VDDA level shifter
----------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
T {input inverter on VDDD} -40 280 0 0 0.25 0.25 {}
T {pull-downs see only VDDD on the gate:
wide enough to win against the
cross-coupled PMOS at VDDD 1.08 V,
VDDA 3.6 V, hv and lv mos_sf, 0 C} 360 280 0 0 0.25 0.25 {}
T {weak cross-coupled pull-ups} 360 -100 0 0 0.25 0.25 {}
T {equal output inverters,
so NT and NB carry equal loads} 1160 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MUPB w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=NT}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MDNB w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MUPT w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=NT}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MDNT w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=NT}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOUTP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MOUTN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MOUTBP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=NT}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MOUTBN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=NT}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l40 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
