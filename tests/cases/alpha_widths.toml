# Gate widths in um, summed from the netlist lines of each cell (w holds every finger)

[sg13g2_a21oi_2]
pmos = [2.24, 2.24, 2.24]   # XP0 XP1 XP2
nmos = [1.48, 1.48, 1.48]   # XN0 XN1 XN2

[sg13g2_inv_1]
pmos = [1.12]               # XP0
nmos = [0.74]               # XN0
