v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sc_cmfb.sch  switched-capacitor common-mode feedback
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
T {In PHIR the error amplifier drives CMC, so CMC has a DC value in the} -400 -560 0 0 0.3 0.3 {}
T {operating point and in reset, and CCP, CCN are refreshed to the level shift.} -400 -520 0 0 0.3 0.3 {}
T {Outside PHIR the charge on CCP, CCN holds CMC, so PHI2 and PHI2B are not used.} -400 -480 0 0 0.3 0.3 {}
T {Its gm stays below the admittance of CCP, CCN at the loop crossover, so the capacitors set the dynamics.} -400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CCP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l1 lab=CMC}
C {lab_pin.sym} 0 190 0 0 {name=l2 lab=OUTP}
T {sense, 100 fF, top plate on CMC} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 160 0 0 {name=CCN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} 420 190 0 0 {name=l4 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=MT l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 820 160 0 0 {name=l6 lab=VBCM}
C {lab_pin.sym} 860 190 0 0 {name=l7 lab=CT}
C {lab_pin.sym} 860 160 0 0 {name=l8 lab=VDDA}
T {tail, one VBCM unit} 880 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l9 lab=CT}
C {lab_pin.sym} 1240 160 0 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 1280 190 0 0 {name=l11 lab=DX}
C {lab_pin.sym} 1280 160 0 0 {name=l12 lab=CT}
T {long for low gm, set with the tail so the integral path} 1300 200 0 0 0.2 0.2 {}
T {clears its overshoot tail within 80 ns of a column step} 1300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l13 lab=CT}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=DX}
C {lab_pin.sym} 20 420 0 0 {name=l16 lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 420 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l17 lab=CT}
C {lab_pin.sym} 400 420 0 0 {name=l18 lab=VCM}
C {lab_pin.sym} 440 450 0 0 {name=l19 lab=DY}
C {lab_pin.sym} 440 420 0 0 {name=l20 lab=CT}
T {reference side} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l21 lab=CT}
C {lab_pin.sym} 820 420 0 0 {name=l22 lab=VCM}
C {lab_pin.sym} 860 450 0 0 {name=l23 lab=DY}
C {lab_pin.sym} 860 420 0 0 {name=l24 lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=MLX l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l25 lab=DX}
C {lab_pin.sym} 1240 420 0 0 {name=l26 lab=DX}
C {lab_pin.sym} 1280 450 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1280 420 0 0 {name=l28 lab=VSS}
T {mirror load at the 0.5 um of the OTA CMC sinks, so DX stays within 25 mV} 1300 460 0 0 0.2 0.2 {}
T {of CMC and the pair keeps the output common mode within 3 mV of VCM} 1300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=MLY l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l29 lab=DY}
C {lab_pin.sym} -20 680 0 0 {name=l30 lab=DX}
C {lab_pin.sym} 20 710 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 680 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 680 0 0 {name=MR l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 0 {name=l33 lab=DY}
C {lab_pin.sym} 400 680 0 0 {name=l34 lab=PHIR}
C {lab_pin.sym} 440 710 0 0 {name=l35 lab=CMC}
C {lab_pin.sym} 440 680 0 0 {name=l36 lab=VSS}
T {small, to keep injection on CMC to a few mV} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 680 0 0 {name=MPK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 0 {name=l37 lab=DY}
C {lab_pin.sym} 820 680 0 0 {name=l38 lab=PHIRB}
C {lab_pin.sym} 860 710 0 0 {name=l39 lab=DX}
C {lab_pin.sym} 860 680 0 0 {name=l40 lab=VSS}
T {parks DY near its PHIR level} 880 720 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=VCM}
C {ipin.sym} -1000 -280 0 0 {name=p4 lab=VBCM}
C {opin.sym} -1000 -240 0 0 {name=p5 lab=CMC}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=PHIR}
C {ipin.sym} -1000 -160 0 0 {name=p7 lab=PHIRB}
C {ipin.sym} -1000 -120 0 0 {name=p8 lab=PHI2}
C {ipin.sym} -1000 -80 0 0 {name=p9 lab=PHI2B}
C {iopin.sym} -1000 -40 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -1000 0 0 0 {name=p11 lab=VSS}
