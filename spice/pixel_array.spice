* ------------------------------------------------------------------------------------------
* pixel_array.spice  4x4 active pixels and a shielded dark pixel in each row
* ------------------------------------------------------------------------------------------
* The dark pixel of a row is four pixel units under one electrode ED[r]. Unit c drives its
* own dark line COLD[c] into the twin Cs_n[c], so every dark line carries what its active
* line carries: one follower, one sink and one line. The units join through the electrode
* itself, whose a-Se capacitance and dark current scale with its area, so no wire is added
* to the dark node and its coupling ratios stay those of an active node.

.subckt pixel_array
+ E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 ED0 ED1 ED2 ED3 COL0 COL1 COL2 COL3
+ COLD0 COLD1 COLD2 COLD3 RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL1 SEL2 SEL3 VRST VAB VDDA VSS

* ---- row 0 -------------------------------------------------------------------------------
xpix00  E0  COL0  RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix01  E1  COL1  RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix02  E2  COL2  RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix03  E3  COL3  RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix0d0 ED0 COLD0 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix0d1 ED0 COLD1 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix0d2 ED0 COLD2 RSTB0 SEL0 VRST VAB VDDA VSS pixel
xpix0d3 ED0 COLD3 RSTB0 SEL0 VRST VAB VDDA VSS pixel

* ---- row 1 -------------------------------------------------------------------------------
xpix10  E4  COL0  RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix11  E5  COL1  RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix12  E6  COL2  RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix13  E7  COL3  RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix1d0 ED1 COLD0 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix1d1 ED1 COLD1 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix1d2 ED1 COLD2 RSTB1 SEL1 VRST VAB VDDA VSS pixel
xpix1d3 ED1 COLD3 RSTB1 SEL1 VRST VAB VDDA VSS pixel

* ---- row 2 -------------------------------------------------------------------------------
xpix20  E8  COL0  RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix21  E9  COL1  RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix22  E10 COL2  RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix23  E11 COL3  RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix2d0 ED2 COLD0 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix2d1 ED2 COLD1 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix2d2 ED2 COLD2 RSTB2 SEL2 VRST VAB VDDA VSS pixel
xpix2d3 ED2 COLD3 RSTB2 SEL2 VRST VAB VDDA VSS pixel

* ---- row 3 -------------------------------------------------------------------------------
xpix30  E12 COL0  RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix31  E13 COL1  RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix32  E14 COL2  RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix33  E15 COL3  RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix3d0 ED3 COLD0 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix3d1 ED3 COLD1 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix3d2 ED3 COLD2 RSTB3 SEL3 VRST VAB VDDA VSS pixel
xpix3d3 ED3 COLD3 RSTB3 SEL3 VRST VAB VDDA VSS pixel

* ---- estimated wire loads ----------------------------------------------------------------
* Metal at about 0.2 fF/um on a 100 um pitch: a row line crosses eight pixel units (800 um,
* 160 fF) and a column line four (400 um, 80 fF).
xwrstb0 RSTB0 VSS cparasitic c=160f
xwsel0  SEL0  VSS cparasitic c=160f
xwrstb1 RSTB1 VSS cparasitic c=160f
xwsel1  SEL1  VSS cparasitic c=160f
xwrstb2 RSTB2 VSS cparasitic c=160f
xwsel2  SEL2  VSS cparasitic c=160f
xwrstb3 RSTB3 VSS cparasitic c=160f
xwsel3  SEL3  VSS cparasitic c=160f
xwcol0  COL0  VSS cparasitic c=80f
xwcol1  COL1  VSS cparasitic c=80f
xwcol2  COL2  VSS cparasitic c=80f
xwcol3  COL3  VSS cparasitic c=80f
xwcold0 COLD0 VSS cparasitic c=80f
xwcold1 COLD1 VSS cparasitic c=80f
xwcold2 COLD2 VSS cparasitic c=80f
xwcold3 COLD3 VSS cparasitic c=80f

.ends pixel_array
