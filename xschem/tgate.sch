v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
tgate.sch  hv transmission gate
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {NMOS sized on 0.4 V overdrive, 620 ohm at 1.5 V in slow_cold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDDA}
T {PMOS of equal width, for nodes above 1.5 V and charge balance} 460 40 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -1000 -360 0 0 {name=p2 lab=B}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -1000 -280 0 0 {name=p4 lab=ENB}
C {iopin.sym} -1000 -240 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -1000 -200 0 0 {name=p6 lab=VSS}
