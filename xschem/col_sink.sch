v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
col_sink.sch  cascoded column current sink
----------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
T {cascode ten times the VBNC contract device, so its
low V_GS lifts MID and keeps the mirror saturated
(37 mV past V_DSAT at slow_cold, 54 mV at tt)} 120 -40 0 0 0.25 0.25 {}
T {mirror, 1.5 times the w=2u l=1u
VBN reference: about 12 uA at tt} 120 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCAS w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MMIR w=3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=COL}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=VBN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VBNC}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
