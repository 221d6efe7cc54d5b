# Gate widths in um, summed from the netlist lines of each cell (w holds every finger, and every device has m=1)

[sg13g2_a21oi_2]
pmos = [2.24, 2.24, 2.24]   # XP0 XP1 XP2
nmos = [1.48, 1.48, 1.48]   # XN0 XN1 XN2

[sg13g2_inv_1]
pmos = [1.12]               # XP0
nmos = [0.74]               # XN0

[sg13g2_buf_8]
pmos = [8.96, 3.36]                            # XP1 XP0
nmos = [2.22, 5.92]                            # XN0 XN1

[sg13g2_mux2_1]
pmos = [1.0, 1.12, 1.0, 0.84, 1.0, 1.0]        # XP1 XP5 XP4 XP0 XP3 XP2
nmos = [0.74, 0.74, 0.74, 0.55, 0.74, 0.74]    # XN4 XN2 XN5 XN0 XN3 XN1

[sg13g2_nand3_1]
pmos = [1.12, 1.12, 1.12]                      # XP0 XP1 XP2
nmos = [0.74, 0.74, 0.74]                      # XN1 XN2 XN0

[sg13g2_xor2_1]
pmos = [1.0, 1.0, 1.12, 1.12, 1.12]            # XP0 XP1 XP2 XP4 XP3
nmos = [0.55, 0.74, 0.74, 0.74, 0.55]          # XN0 XN3 XN2 XN4 XN1

[sg13g2_nor4_2]
pmos = [2.24, 2.24, 2.24, 2.24]                # XP0 XP1 XP2 XP3
nmos = [1.48, 1.48, 1.48, 1.48]                # XN0 XN3 XN1 XN2

[sg13g2_nand2_1]
pmos = [1.12, 1.12]                            # XP1 XP0
nmos = [0.74, 0.74]                            # XN1 XN0
