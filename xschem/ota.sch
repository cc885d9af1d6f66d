v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ota.sch  folded-cascode OTA, hv PMOS input
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
T {INP rising drives OUTP up and OUTN down.} -400 -560 0 0 0.3 0.3 {}
T {CMC rising adds sink current and lowers the output common mode.} -400 -520 0 0 0.3 0.3 {}
T {About 410 uA at tt and 530 uA at fast_hot, where the constant-gm current is 30 % higher.} -400 -480 0 0 0.3 0.3 {}
T {The cascode gate comes from its own diode rather than VBNC, which held the fold node at 0.22 V} -400 -440 0 0 0.3 0.3 {}
T {and left the CMC sinks at the edge of triode. VBNC stays a port but drives nothing here.} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MT l=1u w=208u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 150 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=VDDA}
T {tail, 26 VBP units for the gm of the pair} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=M1 l=0.4u w=96u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 400 120 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 150 0 0 {name=l7 lab=FN}
C {lab_pin.sym} 440 120 0 0 {name=l8 lab=TAIL}
T {input pair, 0.4u for low gate load on the summing node} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 120 0 0 {name=M2 l=0.4u w=96u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 820 120 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 150 0 0 {name=l11 lab=FP}
C {lab_pin.sym} 860 120 0 0 {name=l12 lab=TAIL}
T {well on its own source} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=MSN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 90 0 0 {name=l13 lab=FN}
C {lab_pin.sym} 1240 120 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1280 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 120 0 0 {name=l16 lab=VSS}
T {floor sink, 2 IU from VBN} 1300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 120 0 0 {name=MSP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 90 0 0 {name=l17 lab=FP}
C {lab_pin.sym} 1660 120 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1700 150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 120 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MCMN l=0.5u w=68u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=FN}
C {lab_pin.sym} -20 380 0 0 {name=l22 lab=CMC}
C {lab_pin.sym} 20 410 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 380 0 0 {name=l24 lab=VSS}
T {CMC sink, 136 squares so it saturates at the 0.38 V fold node of slow_cold} 40 420 0 0 0.2 0.2 {}
T {0.5 um quarters its gate load on CMC, so CCP, CCN pass more of a common-mode step} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 380 0 0 {name=MCMP l=0.5u w=68u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l25 lab=FP}
C {lab_pin.sym} 400 380 0 0 {name=l26 lab=CMC}
C {lab_pin.sym} 440 410 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 440 380 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 380 0 0 {name=MNCN l=0.75u w=84u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 820 380 0 0 {name=l30 lab=CASCODE}
C {lab_pin.sym} 860 410 0 0 {name=l31 lab=FN}
C {lab_pin.sym} 860 380 0 0 {name=l32 lab=VSS}
T {cascode, short so its gate leaves the fold pole near 700 MHz at slow_cold} 880 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 380 0 0 {name=MNCP l=0.75u w=84u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 1240 380 0 0 {name=l34 lab=CASCODE}
C {lab_pin.sym} 1280 410 0 0 {name=l35 lab=FP}
C {lab_pin.sym} 1280 380 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 380 0 0 {name=MPCN l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 1660 380 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 1700 410 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 1700 380 0 0 {name=l40 lab=VDDA}
T {cascode, 5 VBPC units} 1720 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPCP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l41 lab=XP}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 20 670 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 20 640 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MPSN l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 400 640 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 440 670 0 0 {name=l47 lab=XN}
C {lab_pin.sym} 440 640 0 0 {name=l48 lab=VDDA}
T {source, 5 VBP units} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MPSP l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 820 640 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 860 670 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 860 640 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MGS l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1240 640 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1280 670 0 0 {name=l55 lab=CASCODE}
C {lab_pin.sym} 1280 640 0 0 {name=l56 lab=VDDA}
T {cascode gate current, one VBP unit} 1300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MGD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l57 lab=CASCODE}
C {lab_pin.sym} 1660 640 0 0 {name=l58 lab=CASCODE}
C {lab_pin.sym} 1700 670 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 640 0 0 {name=l60 lab=VSS}
T {narrow diode, sets the fold node 0.38 to 0.55 V} 1720 680 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -1000 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1000 -280 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1000 -240 0 0 {name=p5 lab=CMC}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=VBP}
C {ipin.sym} -1000 -160 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -1000 -120 0 0 {name=p8 lab=VBN}
C {ipin.sym} -1000 -80 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -1000 -40 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -1000 0 0 0 {name=p11 lab=VSS}
