* Hand-written excerpt in the form of Magic's extraction of sc_amp, for the model's tests
.subckt sc_amp COL0 COLD0 OUTP OUTN PHIR VSS
X1 tp0 COL0 cap_cmim l=5.71u w=5.71u
X2 tp0 COL0 cap_cmim l=5.71u w=5.71u
X3 tp0 COL0 cap_cmim l=5.71u w=5.71u
X4 tp0 COL0 cap_cmim l=5.71u w=5.71u
X5 tn0 COLD0 cap_cmim l=5.71u w=5.71u
X6 tn0 COLD0 cap_cmim l=5.71u w=5.71u
X7 tn0 COLD0 cap_cmim l=5.71u w=5.71u
X8 tn0 COLD0 cap_cmim l=5.71u w=5.71u
X9 sp OUTN cap_cmim l=5.71u w=5.71u
X10 sp OUTN cap_cmim l=5.71u w=5.71u
X14 sn OUTP cap_cmim l=5.71u w=5.71u
X15 sn OUTP cap_cmim l=5.71u w=5.71u
X11 VSS VSS cap_cmim l=5.71u w=5.71u
X12 OUTN PHIR sp VSS sg13_hv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.45u
X13 sp OUTN tp0 VSS sg13_hv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.45u
Cw1 COL0 tp0 1.5e-15
Cw2 OUTN sp 5e-15
Cw3 sn OUTP 0.25f
Cw4 VSS sp 15e-15
Cw5 tp0 sp 2e-15
.ends
