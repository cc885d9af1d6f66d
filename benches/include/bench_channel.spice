* ------------------------------------------------------------------------------------------
* bench_channel.spice  channel with its sensor models and sampler loads
* ------------------------------------------------------------------------------------------
* Every pixel carries its a-Se model (dark current only). A bench adds charge
* through node E0 (pixel 0,0) or E4 (pixel 1,0) with ase_pulse instances.

.include ../../spice/channel.spice
.include ase.spice
.include sampler.spice

.subckt bench_channel E0 E4 OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2
+ lv_sel3 lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD VSS

* ---- sensor models ------------------------------------------------------------------------
xase0  E0  VSS ase
xase1  E1  VSS ase
xase2  E2  VSS ase
xase3  E3  VSS ase
xase4  E4  VSS ase
xase5  E5  VSS ase
xase6  E6  VSS ase
xase7  E7  VSS ase
xase8  E8  VSS ase
xase9  E9  VSS ase
xase10 E10 VSS ase
xase11 E11 VSS ase
xase12 E12 VSS ase
xase13 E13 VSS ase
xase14 E14 VSS ase
xase15 E15 VSS ase
xdark0 ED0 VSS ase units=4
xdark1 ED1 VSS ase units=4
xdark2 ED2 VSS ase units=4
xdark3 ED3 VSS ase units=4

* ---- channel and loads --------------------------------------------------------------------
xchannel E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3
+ OUTP OUTN lv_rst0 lv_rst1 lv_rst2 lv_rst3 lv_sel0 lv_sel1 lv_sel2 lv_sel3
+ lv_cs0 lv_cs1 lv_cs2 lv_cs3 lv_phi1 lv_phi2 lv_phir VDDA VDDD VSS channel
xloadp OUTP VSS sampler
xloadn OUTN VSS sampler
.ends bench_channel
