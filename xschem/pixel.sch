v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pixel.sch  3T a-Se pixel with over-range clamp
----------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
T {PMOS hard reset to VRST,
minimum size for a small drain
and a small reset kick} -40 80 0 0 0.25 0.25 {}
T {follower 4/0.5: the dark column
carries four Cs, and PHI1 settled
to 0.24 % at 80 ns with 2/1. Same
gate area, so 1/f noise, matching
and the 2 fF on the node stay} 360 80 0 0 0.25 0.25 {}
T {select, 2 V overdrive
at 12 uA} 760 80 0 0 0.25 0.25 {}
T {over-range clamp driven from its source:
conducts once E is about a threshold
below VAB. Drain on VDDA so the VAB
ladder carries no clamp current. w=4u
holds 2 Me- near weak inversion and
adds 2.5 fF} 1160 80 0 0 0.25 0.25 {}
T {23.7 fF MIM, the devices add
about 5.5 fF: 29.2 fF at tt} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MRST w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VRST}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=E}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSF w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=E}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=SOURCE}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSEL w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=SOURCE}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=COL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MCLAMP w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VAB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=E}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CPIX model=cap_cmim w=3.92e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=E}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=E}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=COL}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=SEL}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=VRST}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=VAB}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
