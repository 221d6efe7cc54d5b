* Y is driven by neither network for A=0, B=1
.subckt case_floating Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
.ends
