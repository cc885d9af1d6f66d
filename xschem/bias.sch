v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch  constant-gm bias and reference ladder
--------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
T {VBN: gate of an hv NMOS w=2u l=1u diode carrying IU (10 uA at tt).} -400 -560 0 0 0.3 0.3 {}
T {VBNC: gate that holds a VBN mirror drain near 0.2 V under an hv NMOS w=2u l=0.5u cascode at IU.} -400 -520 0 0 0.3 0.3 {}
T {VBP: gate of an hv PMOS w=8u l=1u carrying IU from VDDA (the OTA tail and sources).} -400 -480 0 0 0.3 0.3 {}
T {VBPC: gate that holds a VBP source drain 0.37 V below VDDA under an hv PMOS w=4u l=0.5u at IU.} -400 -440 0 0 0.3 0.3 {}
T {VBCM: gate of an hv PMOS w=8u l=1u carrying 1.5 IU, for the tail of the CMFB error amplifier.} -400 -400 0 0 0.3 0.3 {}
T {Ladder taps from VSS: VCM after unit 18 (0.36), VAB after 34 (0.68), VRST after 35 (0.70).} -400 -360 0 0 0.3 0.3 {}
T {VAB sits one unit under VRST: the pixel clamp needs its gate as high as the ladder allows.} -400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MP1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 280 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 310 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 280 0 0 {name=l4 lab=VDDA}
T {core unit, PMOS like the OTA pair} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 280 0 0 {name=MP2 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l5 lab=RS}
C {lab_pin.sym} 400 280 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 440 310 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 440 280 0 0 {name=l8 lab=RS}
T {four units, own well} 460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 280 0 0 {name=RB w=1u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 250 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 840 310 0 0 {name=l10 lab=RS}
T {sets IU to 10 uA at tt} 880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 280 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 1240 280 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 1280 310 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1280 280 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 280 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 1660 280 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 1700 310 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1700 280 0 0 {name=l18 lab=VSS}
T {VBN diode of the column-sink contract} 1720 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 280 0 0 {name=MS2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 2080 280 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2120 310 0 0 {name=l21 lab=SX}
C {lab_pin.sym} 2120 280 0 0 {name=l22 lab=VDDA}
T {start-up pull-up, well below IU} 2140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 280 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 250 0 0 {name=l23 lab=SX}
C {lab_pin.sym} 2500 280 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 2540 310 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2540 280 0 0 {name=l26 lab=VSS}
T {holds SX low once the core runs} 2560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 280 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 250 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 2920 280 0 0 {name=l28 lab=SX}
C {lab_pin.sym} 2960 310 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2960 280 0 0 {name=l30 lab=VSS}
T {pulls PG down while the core is off} 2980 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} -20 540 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 540 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 400 540 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 440 570 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 440 540 0 0 {name=l38 lab=VDDA}
T {VBP unit} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 540 0 0 {name=MB3 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l39 lab=VBCM}
C {lab_pin.sym} 820 540 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 860 570 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 860 540 0 0 {name=l42 lab=VSS}
T {1.5 IU, so the CMFB integrator unwinds within 80 ns of a column step} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 540 0 0 {name=MB4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1240 540 0 0 {name=l44 lab=VBCM}
C {lab_pin.sym} 1280 570 0 0 {name=l45 lab=VBCM}
C {lab_pin.sym} 1280 540 0 0 {name=l46 lab=VDDA}
T {VBCM unit, apart from VBP against kickback} 1300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 540 0 0 {name=RXP w=0.5u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 510 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 1680 570 0 0 {name=l48 lab=YP}
T {IU times RXP, about 0.37 V} 1720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 540 0 0 {name=MB5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l49 lab=YP}
C {lab_pin.sym} 2080 540 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 2120 570 0 0 {name=l51 lab=VBPC}
C {lab_pin.sym} 2120 540 0 0 {name=l52 lab=VDDA}
T {PMOS cascode replica} 2140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 540 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 510 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 2500 540 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 2540 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2540 540 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 540 0 0 {name=MB7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 510 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 2920 540 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2960 570 0 0 {name=l59 lab=VBNC}
C {lab_pin.sym} 2960 540 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=VBNC}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=YN}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
T {cascode replica of the contract} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=RXN w=0.5u l=33u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l65 lab=YN}
C {lab_pin.sym} 420 830 0 0 {name=l66 lab=VSS}
T {IU times RXN tracks the overdrive, 0.18 to 0.25 V} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RL0 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l67 lab=T1}
C {lab_pin.sym} 840 830 0 0 {name=l68 lab=VSS}
T {ladder unit, 4.7 kohm, 2 % of VDDA} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 800 0 0 {name=RL1 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l69 lab=T2}
C {lab_pin.sym} 1260 830 0 0 {name=l70 lab=T1}
C {sg13g2_pr/rppd.sym} 1680 800 0 0 {name=RL2 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l71 lab=T3}
C {lab_pin.sym} 1680 830 0 0 {name=l72 lab=T2}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RL3 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 0 {name=l73 lab=T4}
C {lab_pin.sym} 2100 830 0 0 {name=l74 lab=T3}
C {sg13g2_pr/rppd.sym} 2520 800 0 0 {name=RL4 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 770 0 0 {name=l75 lab=T5}
C {lab_pin.sym} 2520 830 0 0 {name=l76 lab=T4}
C {sg13g2_pr/rppd.sym} 2940 800 0 0 {name=RL5 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 770 0 0 {name=l77 lab=T6}
C {lab_pin.sym} 2940 830 0 0 {name=l78 lab=T5}
C {sg13g2_pr/rppd.sym} 0 1060 0 0 {name=RL6 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l79 lab=T7}
C {lab_pin.sym} 0 1090 0 0 {name=l80 lab=T6}
C {sg13g2_pr/rppd.sym} 420 1060 0 0 {name=RL7 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1030 0 0 {name=l81 lab=T8}
C {lab_pin.sym} 420 1090 0 0 {name=l82 lab=T7}
C {sg13g2_pr/rppd.sym} 840 1060 0 0 {name=RL8 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1030 0 0 {name=l83 lab=T9}
C {lab_pin.sym} 840 1090 0 0 {name=l84 lab=T8}
C {sg13g2_pr/rppd.sym} 1260 1060 0 0 {name=RL9 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1030 0 0 {name=l85 lab=T10}
C {lab_pin.sym} 1260 1090 0 0 {name=l86 lab=T9}
C {sg13g2_pr/rppd.sym} 1680 1060 0 0 {name=RL10 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1030 0 0 {name=l87 lab=T11}
C {lab_pin.sym} 1680 1090 0 0 {name=l88 lab=T10}
C {sg13g2_pr/rppd.sym} 2100 1060 0 0 {name=RL11 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1030 0 0 {name=l89 lab=T12}
C {lab_pin.sym} 2100 1090 0 0 {name=l90 lab=T11}
C {sg13g2_pr/rppd.sym} 2520 1060 0 0 {name=RL12 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1030 0 0 {name=l91 lab=T13}
C {lab_pin.sym} 2520 1090 0 0 {name=l92 lab=T12}
C {sg13g2_pr/rppd.sym} 2940 1060 0 0 {name=RL13 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1030 0 0 {name=l93 lab=T14}
C {lab_pin.sym} 2940 1090 0 0 {name=l94 lab=T13}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RL14 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l95 lab=T15}
C {lab_pin.sym} 0 1350 0 0 {name=l96 lab=T14}
C {sg13g2_pr/rppd.sym} 420 1320 0 0 {name=RL15 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1290 0 0 {name=l97 lab=T16}
C {lab_pin.sym} 420 1350 0 0 {name=l98 lab=T15}
C {sg13g2_pr/rppd.sym} 840 1320 0 0 {name=RL16 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1290 0 0 {name=l99 lab=T17}
C {lab_pin.sym} 840 1350 0 0 {name=l100 lab=T16}
C {sg13g2_pr/rppd.sym} 1260 1320 0 0 {name=RL17 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1290 0 0 {name=l101 lab=VCM}
C {lab_pin.sym} 1260 1350 0 0 {name=l102 lab=T17}
C {sg13g2_pr/rppd.sym} 1680 1320 0 0 {name=RL18 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1290 0 0 {name=l103 lab=T19}
C {lab_pin.sym} 1680 1350 0 0 {name=l104 lab=VCM}
C {sg13g2_pr/rppd.sym} 2100 1320 0 0 {name=RL19 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1290 0 0 {name=l105 lab=T20}
C {lab_pin.sym} 2100 1350 0 0 {name=l106 lab=T19}
C {sg13g2_pr/rppd.sym} 2520 1320 0 0 {name=RL20 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1290 0 0 {name=l107 lab=T21}
C {lab_pin.sym} 2520 1350 0 0 {name=l108 lab=T20}
C {sg13g2_pr/rppd.sym} 2940 1320 0 0 {name=RL21 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1290 0 0 {name=l109 lab=T22}
C {lab_pin.sym} 2940 1350 0 0 {name=l110 lab=T21}
C {sg13g2_pr/rppd.sym} 0 1580 0 0 {name=RL22 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1550 0 0 {name=l111 lab=T23}
C {lab_pin.sym} 0 1610 0 0 {name=l112 lab=T22}
C {sg13g2_pr/rppd.sym} 420 1580 0 0 {name=RL23 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1550 0 0 {name=l113 lab=T24}
C {lab_pin.sym} 420 1610 0 0 {name=l114 lab=T23}
C {sg13g2_pr/rppd.sym} 840 1580 0 0 {name=RL24 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1550 0 0 {name=l115 lab=T25}
C {lab_pin.sym} 840 1610 0 0 {name=l116 lab=T24}
C {sg13g2_pr/rppd.sym} 1260 1580 0 0 {name=RL25 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1550 0 0 {name=l117 lab=T26}
C {lab_pin.sym} 1260 1610 0 0 {name=l118 lab=T25}
C {sg13g2_pr/rppd.sym} 1680 1580 0 0 {name=RL26 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1550 0 0 {name=l119 lab=T27}
C {lab_pin.sym} 1680 1610 0 0 {name=l120 lab=T26}
C {sg13g2_pr/rppd.sym} 2100 1580 0 0 {name=RL27 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1550 0 0 {name=l121 lab=T28}
C {lab_pin.sym} 2100 1610 0 0 {name=l122 lab=T27}
C {sg13g2_pr/rppd.sym} 2520 1580 0 0 {name=RL28 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1550 0 0 {name=l123 lab=T29}
C {lab_pin.sym} 2520 1610 0 0 {name=l124 lab=T28}
C {sg13g2_pr/rppd.sym} 2940 1580 0 0 {name=RL29 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1550 0 0 {name=l125 lab=T30}
C {lab_pin.sym} 2940 1610 0 0 {name=l126 lab=T29}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=RL30 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1810 0 0 {name=l127 lab=T31}
C {lab_pin.sym} 0 1870 0 0 {name=l128 lab=T30}
C {sg13g2_pr/rppd.sym} 420 1840 0 0 {name=RL31 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1810 0 0 {name=l129 lab=T32}
C {lab_pin.sym} 420 1870 0 0 {name=l130 lab=T31}
C {sg13g2_pr/rppd.sym} 840 1840 0 0 {name=RL32 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1810 0 0 {name=l131 lab=T33}
C {lab_pin.sym} 840 1870 0 0 {name=l132 lab=T32}
C {sg13g2_pr/rppd.sym} 1260 1840 0 0 {name=RL33 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1810 0 0 {name=l133 lab=VAB}
C {lab_pin.sym} 1260 1870 0 0 {name=l134 lab=T33}
C {sg13g2_pr/rppd.sym} 1680 1840 0 0 {name=RL34 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1810 0 0 {name=l135 lab=VRST}
C {lab_pin.sym} 1680 1870 0 0 {name=l136 lab=VAB}
C {sg13g2_pr/rppd.sym} 2100 1840 0 0 {name=RL35 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1810 0 0 {name=l137 lab=T36}
C {lab_pin.sym} 2100 1870 0 0 {name=l138 lab=VRST}
C {sg13g2_pr/rppd.sym} 2520 1840 0 0 {name=RL36 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1810 0 0 {name=l139 lab=T37}
C {lab_pin.sym} 2520 1870 0 0 {name=l140 lab=T36}
C {sg13g2_pr/rppd.sym} 2940 1840 0 0 {name=RL37 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1810 0 0 {name=l141 lab=T38}
C {lab_pin.sym} 2940 1870 0 0 {name=l142 lab=T37}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RL38 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l143 lab=T39}
C {lab_pin.sym} 0 2130 0 0 {name=l144 lab=T38}
C {sg13g2_pr/rppd.sym} 420 2100 0 0 {name=RL39 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2070 0 0 {name=l145 lab=T40}
C {lab_pin.sym} 420 2130 0 0 {name=l146 lab=T39}
C {sg13g2_pr/rppd.sym} 840 2100 0 0 {name=RL40 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2070 0 0 {name=l147 lab=T41}
C {lab_pin.sym} 840 2130 0 0 {name=l148 lab=T40}
C {sg13g2_pr/rppd.sym} 1260 2100 0 0 {name=RL41 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2070 0 0 {name=l149 lab=T42}
C {lab_pin.sym} 1260 2130 0 0 {name=l150 lab=T41}
C {sg13g2_pr/rppd.sym} 1680 2100 0 0 {name=RL42 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2070 0 0 {name=l151 lab=T43}
C {lab_pin.sym} 1680 2130 0 0 {name=l152 lab=T42}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=RL43 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2070 0 0 {name=l153 lab=T44}
C {lab_pin.sym} 2100 2130 0 0 {name=l154 lab=T43}
C {sg13g2_pr/rppd.sym} 2520 2100 0 0 {name=RL44 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 2070 0 0 {name=l155 lab=T45}
C {lab_pin.sym} 2520 2130 0 0 {name=l156 lab=T44}
C {sg13g2_pr/rppd.sym} 2940 2100 0 0 {name=RL45 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 2070 0 0 {name=l157 lab=T46}
C {lab_pin.sym} 2940 2130 0 0 {name=l158 lab=T45}
C {sg13g2_pr/rppd.sym} 0 2360 0 0 {name=RL46 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2330 0 0 {name=l159 lab=T47}
C {lab_pin.sym} 0 2390 0 0 {name=l160 lab=T46}
C {sg13g2_pr/rppd.sym} 420 2360 0 0 {name=RL47 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2330 0 0 {name=l161 lab=T48}
C {lab_pin.sym} 420 2390 0 0 {name=l162 lab=T47}
C {sg13g2_pr/rppd.sym} 840 2360 0 0 {name=RL48 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2330 0 0 {name=l163 lab=T49}
C {lab_pin.sym} 840 2390 0 0 {name=l164 lab=T48}
C {sg13g2_pr/rppd.sym} 1260 2360 0 0 {name=RL49 w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2330 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 1260 2390 0 0 {name=l166 lab=T49}
C {sg13g2_pr/cap_cmim.sym} 1680 2360 0 0 {name=CD_VRST model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2330 0 0 {name=l167 lab=VRST}
C {lab_pin.sym} 1680 2390 0 0 {name=l168 lab=VSS}
T {decoupling, 2 pF} 1720 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2360 0 0 {name=CD_VAB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2330 0 0 {name=l169 lab=VAB}
C {lab_pin.sym} 2100 2390 0 0 {name=l170 lab=VSS}
T {decoupling, 2 pF} 2140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 2360 0 0 {name=CD_VCM model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2330 0 0 {name=l171 lab=VCM}
C {lab_pin.sym} 2520 2390 0 0 {name=l172 lab=VSS}
T {decoupling, 2 pF} 2560 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 2360 0 0 {name=CD_VBNC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 2330 0 0 {name=l173 lab=VBNC}
C {lab_pin.sym} 2940 2390 0 0 {name=l174 lab=VSS}
T {decoupling, 2 pF, against the kick of the OTA fold nodes through the cascode gates} 2980 2400 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -1000 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -1000 -320 0 0 {name=p3 lab=VBN}
C {opin.sym} -1000 -280 0 0 {name=p4 lab=VBNC}
C {opin.sym} -1000 -240 0 0 {name=p5 lab=VBP}
C {opin.sym} -1000 -200 0 0 {name=p6 lab=VBPC}
C {opin.sym} -1000 -160 0 0 {name=p7 lab=VBCM}
C {opin.sym} -1000 -120 0 0 {name=p8 lab=VCM}
C {opin.sym} -1000 -80 0 0 {name=p9 lab=VRST}
C {opin.sym} -1000 -40 0 0 {name=p10 lab=VAB}
