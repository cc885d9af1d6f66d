* Hand-written excerpt in the form of Magic's extraction of sc_amp, for the coupling tests
.subckt sc_amp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN AOP AON CMC CMI CS0 CS1 CS2 CS3
+ CSB0 CSB1 CSB2 CSB3 PHIR PHIRB PHI1 PHI1B PHI2 PHI2B VCM VBP VBPC VBN VBNC VBCM VDDA VSS
X0 tp0 COL0 cap_cmim l=5.66u w=5.66u
X1 tn0 COLD0 cap_cmim l=5.66u w=5.66u
X2 tp1 COL1 cap_cmim l=5.66u w=5.66u
X3 tn1 COLD1 cap_cmim l=5.66u w=5.66u
X4 tp2 COL2 cap_cmim l=5.66u w=5.66u
X5 tn2 COLD2 cap_cmim l=5.66u w=5.66u
X6 tp3 COL3 cap_cmim l=5.66u w=5.66u
X7 tn3 COLD3 cap_cmim l=5.66u w=5.66u
X8 sp OUTN cap_cmim l=5.66u w=5.66u
X9 sn OUTP cap_cmim l=5.66u w=5.66u
X10 AON xota_fn AOP VSS sg13_hv_nmos w=1u l=1u
Cw0 sp PHIR 0.8f
Cw1 sn PHIR 5e-16
Cw2 sp VSS 10.0f
Cw3 sn VSS 9.98f
Cw4 tp0 COL0 1.75f
Cw5 tn0 COLD0 1.80f
Cw6 tp0 COLD0 0.2f
Cw7 tn0 COL0
+ 0.1f
Cw8 OUTN PHIRB 1.0f
Cw9 OUTN PHIRB 1.0f
Cw10 OUTP PHIRB 2.5f
Cw11 sp sn 3.0f
.ends sc_amp
