* ------------------------------------------------------------------------------------------
* clk_driver.spice  switch phase drivers with complementary lines
* ------------------------------------------------------------------------------------------

.subckt clk_driver lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 PHI1 PHI1B PHI2 PHI2B PHIR PHIRB VDDD VDDA VSS

* ---- level shifters ----------------------------------------------------------------------
xshcs0   lv_cs0   cs0hi  cs0lo  VDDD VDDA VSS level_shifter
xshcs1   lv_cs1   cs1hi  cs1lo  VDDD VDDA VSS level_shifter
xshcs2   lv_cs2   cs2hi  cs2lo  VDDD VDDA VSS level_shifter
xshcs3   lv_cs3   cs3hi  cs3lo  VDDD VDDA VSS level_shifter
xshphi1  lv_phi1  phi1hi phi1lo VDDD VDDA VSS level_shifter
xshphi2  lv_phi2  phi2hi phi2lo VDDD VDDA VSS level_shifter
xshphir  lv_phir  phirhi phirlo VDDD VDDA VSS level_shifter

* ---- line buffers ------------------------------------------------------------------------
* Each line and its complement is one inverter of the same size fed by the opposite shifter
* output, so both see one stage and matched delays.
xbpcs0   CS0    cs0lo  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbncs0   CS0    cs0lo  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbcs0  CSB0   cs0hi  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbcs0  CSB0   cs0hi  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpcs1   CS1    cs1lo  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbncs1   CS1    cs1lo  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbcs1  CSB1   cs1hi  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbcs1  CSB1   cs1hi  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpcs2   CS2    cs2lo  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbncs2   CS2    cs2lo  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbcs2  CSB2   cs2hi  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbcs2  CSB2   cs2hi  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpcs3   CS3    cs3lo  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbncs3   CS3    cs3lo  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbcs3  CSB3   cs3hi  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbcs3  CSB3   cs3hi  VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpphi1  PHI1   phi1lo VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnphi1  PHI1   phi1lo VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbphi1 PHI1B  phi1hi VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbphi1 PHI1B  phi1hi VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpphi2  PHI2   phi2lo VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnphi2  PHI2   phi2lo VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbphi2 PHI2B  phi2hi VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbphi2 PHI2B  phi2hi VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpphir  PHIR   phirlo VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnphir  PHIR   phirlo VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1
xbpbphir PHIRB  phirhi VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
xbnbphir PHIRB  phirhi VSS  VSS  sg13_hv_nmos w=0.45u l=0.45u ng=1

* ---- estimated wire loads ----------------------------------------------------------------
* About 150 um of metal to the switches at 0.2 fF/um, the same on every line.
xwcs0    CS0    VSS cparasitic c=30f
xwcsb0   CSB0   VSS cparasitic c=30f
xwcs1    CS1    VSS cparasitic c=30f
xwcsb1   CSB1   VSS cparasitic c=30f
xwcs2    CS2    VSS cparasitic c=30f
xwcsb2   CSB2   VSS cparasitic c=30f
xwcs3    CS3    VSS cparasitic c=30f
xwcsb3   CSB3   VSS cparasitic c=30f
xwphi1   PHI1   VSS cparasitic c=30f
xwphi1b  PHI1B  VSS cparasitic c=30f
xwphi2   PHI2   VSS cparasitic c=30f
xwphi2b  PHI2B  VSS cparasitic c=30f
xwphir   PHIR   VSS cparasitic c=30f
xwphirb  PHIRB  VSS cparasitic c=30f

.ends clk_driver
