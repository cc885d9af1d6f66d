* flat bias whose hold net was left unlabelled, and another cell with a net of that name
.subckt other PG VSS
R1 PG VSS 1k
.ends
.subckt bias VDDA VSS VBN VBNC VBP VBPC VBCM VCM VRST VAB
XMP1 a_10_20# a_10_20# VDDA VDDA sg13_hv_pmos w=8u l=0.5u pg=1
XMN2 a_10_20# VBN VSS VSS sg13_hv_nmos w=2u l=1u
.ends
