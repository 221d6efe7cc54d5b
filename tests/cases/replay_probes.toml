# Small circuits whose transistor-level supply currents are replayed as sources behind 2 nH per supply pin. Each
# case runs once for the rising and once for the falling start edge. Pins map to a net name or to a held level (0
# or 1, tied to vss_i or vdd_i); an output left out floats. Slews in ns (20 to 80 %), loads in pF, split by the
# alpha of sg13g2_inv_1.

[[case]]
name = "probe1"
corner = "tt"
slew = 0.1
start = "a"

[[case.instance]]
name = "nand"
cell = "sg13g2_nand3_1"
pins = { A = "a", B = 1, C = 1, Y = "y" }

[[case.instance]]
name = "aoi"
cell = "sg13g2_a21oi_2"
pins = { A1 = "y", A2 = 0, B1 = 0 }

[[case.instance]]
name = "buf"
cell = "sg13g2_buf_8"
pins = { A = 0 }

[[case.instance]]
name = "xor"
cell = "sg13g2_xor2_1"
pins = { A = 0, B = 0 }

[[case]]
name = "probe2"
corner = "tt"
slew = 0.1
start = "a"

[[case.instance]]
name = "nand"
cell = "sg13g2_nand3_1"
pins = { A = "a", B = 1, C = 1, Y = "y1" }

[[case.instance]]
name = "aoi"
cell = "sg13g2_a21oi_2"
pins = { A1 = "y1", A2 = 1, B1 = 0, Y = "y2" }

[[case.instance]]
name = "xor"
cell = "sg13g2_xor2_1"
pins = { A = "y2", B = 0, X = "y3" }

[[case.instance]]
name = "buf"
cell = "sg13g2_buf_8"
pins = { A = "y3", X = "out" }

[[case.load]]
net = "out"
pf = 0.15

# The cell alone on the package, without the reference network.
[[case]]
name = "mux2_s"
corner = "tt"
slew = 0.1
start = "s"
slopes = true

[[case.instance]]
name = "mux"
cell = "sg13g2_mux2_1"
pins = { A0 = 0, A1 = 0, S = "s" }
