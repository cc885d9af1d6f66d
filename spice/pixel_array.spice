* ------------------------------------------------------------------------------------------
* pixel_array.spice  4x4 active pixels and a shielded dark column
* ------------------------------------------------------------------------------------------

.subckt pixel_array
+ E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3 COL0 COL1 COL2 COL3
+ COLD RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VRST VAB VDDA VSS

* ---- row 0 -------------------------------------------------------------------------------
xpix00  E0  COL0 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix01  E1  COL1 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix02  E2  COL2 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix03  E3  COL3 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix0d  ED0 COLD RSTB0 SEL0 VRST VAB VDDA VSS pixel

* ---- row 1 -------------------------------------------------------------------------------
xpix10  E4  COL0 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix11  E5  COL1 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix12  E6  COL2 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix13  E7  COL3 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix1d  ED1 COLD RSTB1 SEL1 VRST VAB VDDA VSS pixel

* ---- row 2 -------------------------------------------------------------------------------
xpix20  E8  COL0 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix21  E9  COL1 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix22  E10 COL2 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix23  E11 COL3 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix2d  ED2 COLD RSTB2 SEL2 VRST VAB VDDA VSS pixel

* ---- row 3 -------------------------------------------------------------------------------
xpix30  E12 COL0 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix31  E13 COL1 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix32  E14 COL2 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix33  E15 COL3 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix3d  ED3 COLD RSTB3 SEL3 VRST VAB VDDA VSS pixel

* ---- estimated wire loads ----------------------------------------------------------------
* Metal at about 0.2 fF/um on a 100 um pitch: a row line crosses five pixels (500 um,
* 100 fF) and a column line four (400 um, 80 fF).
xwrstb0 RSTB0 VSS cparasitic c=100f
xwsel0  SEL0  VSS cparasitic c=100f
xwrstb1 RSTB1 VSS cparasitic c=100f
xwsel1  SEL1  VSS cparasitic c=100f
xwrstb2 RSTB2 VSS cparasitic c=100f
xwsel2  SEL2  VSS cparasitic c=100f
xwrstb3 RSTB3 VSS cparasitic c=100f
xwsel3  SEL3  VSS cparasitic c=100f
xwcol0  COL0  VSS cparasitic c=80f
xwcol1  COL1  VSS cparasitic c=80f
xwcol2  COL2  VSS cparasitic c=80f
xwcol3  COL3  VSS cparasitic c=80f
xwcold  COLD  VSS cparasitic c=80f

.ends pixel_array
