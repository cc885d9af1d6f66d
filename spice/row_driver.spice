* ------------------------------------------------------------------------------------------
* row_driver.spice  row reset and select line drivers
* ------------------------------------------------------------------------------------------

.subckt row_driver lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VDDD VDDA VSS

* ---- level shifters ----------------------------------------------------------------------
xshrst0 lv_rst0 rsthi0 rstlo0 VDDD VDDA VSS level_shifter
xshrst1 lv_rst1 rsthi1 rstlo1 VDDD VDDA VSS level_shifter
xshrst2 lv_rst2 rsthi2 rstlo2 VDDD VDDA VSS level_shifter
xshrst3 lv_rst3 rsthi3 rstlo3 VDDD VDDA VSS level_shifter
xshsel0 lv_sel0 selhi0 sello0 VDDD VDDA VSS level_shifter
xshsel1 lv_sel1 selhi1 sello1 VDDD VDDA VSS level_shifter
xshsel2 lv_sel2 selhi2 sello2 VDDD VDDA VSS level_shifter
xshsel3 lv_sel3 selhi3 sello3 VDDD VDDA VSS level_shifter

* ---- line buffers ------------------------------------------------------------------------
* One inverter each: RSTB from the true output, so it is low while rst is high, and SEL
* from the complement.
xrstp0 RSTB0 rsthi0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xrstn0 RSTB0 rsthi0 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xrstp1 RSTB1 rsthi1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xrstn1 RSTB1 rsthi1 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xrstp2 RSTB2 rsthi2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xrstn2 RSTB2 rsthi2 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xrstp3 RSTB3 rsthi3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xrstn3 RSTB3 rsthi3 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1

xselp0 SEL0 sello0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xseln0 SEL0 sello0 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xselp1 SEL1 sello1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xseln1 SEL1 sello1 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xselp2 SEL2 sello2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xseln2 SEL2 sello2 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1
xselp3 SEL3 sello3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
xseln3 SEL3 sello3 VSS  VSS  sg13_hv_nmos w=0.75u l=0.45u ng=1

.ends row_driver
