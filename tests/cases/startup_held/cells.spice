* flat bias with its hold net on a continuation line
.subckt col_sink COL VBN VBNC VSS
XM1 COL VBNC MID VSS sg13_hv_nmos w=20u l=0.5u ng=4
.ends
.subckt bias VDDA VSS VBN VBNC VBP VBPC VBCM VCM VRST VAB
XMP1 a_10_20# a_10_20# VDDA VDDA sg13_hv_pmos w=8u l=0.5u
XMN1 VBN VBN VSS VSS
+ sg13_hv_nmos w=2u l=1u
XMN2 PG VBN VSS
+ VSS sg13_hv_nmos w=2u l=1u
C0 PG VSS 1.2f
.ends
