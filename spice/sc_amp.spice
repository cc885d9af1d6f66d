* ------------------------------------------------------------------------------------------
* sc_amp.spice  fully differential switched-capacitor amplifier
* ------------------------------------------------------------------------------------------
* Every capacitor is built of half units (cap_cmim 5.71 um square, 49.8 fF, half the
* 8.1 um unit by the kit's model of 1.5 fF/um2 and 40 aF/um): four for each Cs and two for each Cf,
* so that Cs/Cf is exactly 2 and each Cf can be split about the centroid of the Cs array.
* Top plates (PLUS) are on the floating side: the switch side of each Cs and the summing
* node of each Cf. Bottom plates sit on the driven column and output nodes, where their
* larger parasitic does no harm.

.subckt sc_amp COL0 COL1 COL2 COL3 COLD0 COLD1 COLD2 COLD3 OUTP OUTN AOP AON CMC CMI CS0 CS1 CS2 CS3
+ CSB0 CSB1 CSB2 CSB3 PHIR PHIRB PHI1 PHI1B PHI2 PHI2B VCM VBP VBPC VBN VBNC VBCM VDDA VSS
* PHI1 and PHI1B are not used inside, because PHIR with every CS closed is the sampling phase.
* Each Cs_n[c] takes its own dark line COLD[c], so it sees one follower, one sink and one
* line, exactly as its twin Cs_p[c] does.
* AOP, AON and CMI are loop-break ports: the OTA drives AOP and AON and takes its
* common-mode control from CMI. The level above joins AOP to OUTP, AON to OUTN and CMI to
* CMC, and the stability bench breaks the loops there, because the extracted cell is flat.

* ---- sampling capacitors, four half units each ------------------------------------------
xcsp0_0 TP0 COL0 cap_cmim w=5.71u l=5.71u
xcsp0_1 TP0 COL0 cap_cmim w=5.71u l=5.71u
xcsp0_2 TP0 COL0 cap_cmim w=5.71u l=5.71u
xcsp0_3 TP0 COL0 cap_cmim w=5.71u l=5.71u
xcsn0_0 TN0 COLD0 cap_cmim w=5.71u l=5.71u
xcsn0_1 TN0 COLD0 cap_cmim w=5.71u l=5.71u
xcsn0_2 TN0 COLD0 cap_cmim w=5.71u l=5.71u
xcsn0_3 TN0 COLD0 cap_cmim w=5.71u l=5.71u
xcsp1_0 TP1 COL1 cap_cmim w=5.71u l=5.71u
xcsp1_1 TP1 COL1 cap_cmim w=5.71u l=5.71u
xcsp1_2 TP1 COL1 cap_cmim w=5.71u l=5.71u
xcsp1_3 TP1 COL1 cap_cmim w=5.71u l=5.71u
xcsn1_0 TN1 COLD1 cap_cmim w=5.71u l=5.71u
xcsn1_1 TN1 COLD1 cap_cmim w=5.71u l=5.71u
xcsn1_2 TN1 COLD1 cap_cmim w=5.71u l=5.71u
xcsn1_3 TN1 COLD1 cap_cmim w=5.71u l=5.71u
xcsp2_0 TP2 COL2 cap_cmim w=5.71u l=5.71u
xcsp2_1 TP2 COL2 cap_cmim w=5.71u l=5.71u
xcsp2_2 TP2 COL2 cap_cmim w=5.71u l=5.71u
xcsp2_3 TP2 COL2 cap_cmim w=5.71u l=5.71u
xcsn2_0 TN2 COLD2 cap_cmim w=5.71u l=5.71u
xcsn2_1 TN2 COLD2 cap_cmim w=5.71u l=5.71u
xcsn2_2 TN2 COLD2 cap_cmim w=5.71u l=5.71u
xcsn2_3 TN2 COLD2 cap_cmim w=5.71u l=5.71u
xcsp3_0 TP3 COL3 cap_cmim w=5.71u l=5.71u
xcsp3_1 TP3 COL3 cap_cmim w=5.71u l=5.71u
xcsp3_2 TP3 COL3 cap_cmim w=5.71u l=5.71u
xcsp3_3 TP3 COL3 cap_cmim w=5.71u l=5.71u
xcsn3_0 TN3 COLD3 cap_cmim w=5.71u l=5.71u
xcsn3_1 TN3 COLD3 cap_cmim w=5.71u l=5.71u
xcsn3_2 TN3 COLD3 cap_cmim w=5.71u l=5.71u
xcsn3_3 TN3 COLD3 cap_cmim w=5.71u l=5.71u

* ---- column switches, one pair per CS line ---------------------------------------------
xswp0 TP0 SP CS0 CSB0 VDDA VSS tgate
xswn0 TN0 SN CS0 CSB0 VDDA VSS tgate
xswp1 TP1 SP CS1 CSB1 VDDA VSS tgate
xswn1 TN1 SN CS1 CSB1 VDDA VSS tgate
xswp2 TP2 SP CS2 CSB2 VDDA VSS tgate
xswn2 TN2 SN CS2 CSB2 VDDA VSS tgate
xswp3 TP3 SP CS3 CSB3 VDDA VSS tgate
xswn3 TN3 SN CS3 CSB3 VDDA VSS tgate

* ---- feedback and its reset --------------------------------------------------------------
xcfp_0 SP OUTN cap_cmim w=5.71u l=5.71u
xcfp_1 SP OUTN cap_cmim w=5.71u l=5.71u
xcfn_0 SN OUTP cap_cmim w=5.71u l=5.71u
xcfn_1 SN OUTP cap_cmim w=5.71u l=5.71u
xrsp SP OUTN PHIR PHIRB VDDA VSS tgate
xrsn SN OUTP PHIR PHIRB VDDA VSS tgate

* ---- amplifier and common-mode feedback ---------------------------------------------------
xota SP SN AOP AON CMI VBP VBPC VBN VBNC VDDA VSS ota
xcmfb OUTP OUTN VCM VBCM CMC PHIR PHIRB PHI2 PHI2B VDDA VSS sc_cmfb

.ends sc_amp
