* B pulls Y low while A pulls it high (A=0, B=1)
.subckt case_fight Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
.ends
