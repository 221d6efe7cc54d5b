* Y is passed high through XN0 with a threshold drop for A=0, B=1, pulled low for A=1, B=1, and floats for B=0
.subckt case_pass Y A B VDD VSS
XN0 Y B net1 VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 net1 A VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
.ends
