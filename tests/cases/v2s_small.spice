* tiny: 4 kit cells, converted from v2s_small.v
.subckt tiny a en y0 y1 q VDDD VSS
Xu1 VSS en n_0_ VDDD a nand_swapped
Xu2 y0 n_0_ VDDD VSS inv
Xu3_sub y1 q VDDD VSS inv
Xu4 u4_Q_open q en n_0_ VDDD VSS dff
.ends tiny
