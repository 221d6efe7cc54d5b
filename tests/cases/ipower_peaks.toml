# Off-grid points at which the interpolated Ipower peak missed 5 % or 20 uA in a random draw of the unseen-point
# bench (468 points a corner, log-uniform over the grid). The figures are those of the draw: library and ngspice
# peaks in uA and the error over max(5 %, 20 uA). Slews in ns, loads in pF.

[[case]]
name = "a21oi_a2_fall_ff_32ps_511ff"
corner = "ff"
cell = "sg13g2_a21oi_2"
edge = "A2.A11.B10.fall"
slew = 0.03271
load = 0.51089
library_ua = 348.2
ngspice_ua = 305.1
ratio = 2.158

[[case]]
name = "a21oi_a2_fall_tt_32ps_303ff"
corner = "tt"
cell = "sg13g2_a21oi_2"
edge = "A2.A11.B10.fall"
slew = 0.03271
load = 0.30327
library_ua = 277.0
ngspice_ua = 240.8
ratio = 1.808

[[case]]
name = "a21oi_b1_rise_ff_27ps_9ff"
corner = "ff"
cell = "sg13g2_a21oi_2"
edge = "B1.A11.A20.rise"
slew = 0.02671
load = 0.00865
library_ua = 315.3
ngspice_ua = 345.7
ratio = 1.517

[[case]]
name = "xor2_b_fall_tt_15ps_413ff"
corner = "tt"
cell = "sg13g2_xor2_1"
edge = "B.A0.fall"
slew = 0.01462
load = 0.41348
library_ua = 216.0
ngspice_ua = 190.3
ratio = 1.285

[[case]]
name = "a21oi_b1_rise_tt_27ps_7ff"
corner = "tt"
cell = "sg13g2_a21oi_2"
edge = "B1.A11.A20.rise"
slew = 0.02671
load = 0.00704
library_ua = 204.6
ngspice_ua = 224.8
ratio = 1.009

# A second draw with a new seed, after the metered load charge
[[case]]
name = "a21oi_a2_fall_tt_32ps_1344ff"
corner = "tt"
cell = "sg13g2_a21oi_2"
edge = "A2.A11.B10.fall"
slew = 0.031684009
load = 1.344316913
library_ua = 283.1
ngspice_ua = 245.2
ratio = 1.898

[[case]]
name = "a21oi_a2_fall_tt_35ps_108ff"
corner = "tt"
cell = "sg13g2_a21oi_2"
edge = "A2.A11.B10.fall"
slew = 0.035032397
load = 0.108188662
library_ua = 261.7
ngspice_ua = 232.5
ratio = 1.458

[[case]]
name = "a21oi_a2_fall_ff_32ps_2566ff"
corner = "ff"
cell = "sg13g2_a21oi_2"
edge = "A2.A11.B10.fall"
slew = 0.031684009
load = 2.565544534
library_ua = 355.3
ngspice_ua = 312.2
ratio = 2.156

[[case]]
name = "a21oi_a2_fall_ff_35ps_167ff"
corner = "ff"
cell = "sg13g2_a21oi_2"
edge = "A2.A11.B10.fall"
slew = 0.035032397
load = 0.167179202
library_ua = 333.1
ngspice_ua = 290.5
ratio = 2.133

[[case]]
name = "nor4_a_fall_ff_31ps_479ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "A.B0.C0.D0.fall"
slew = 0.030630549
load = 0.478716591
library_ua = 376.7
ngspice_ua = 342.9
ratio = 1.692

[[case]]
name = "xor2_a_fall_ff_26ps_68ff"
corner = "ff"
cell = "sg13g2_xor2_1"
edge = "A.B1.fall"
slew = 0.026320214
load = 0.067824367
library_ua = 270.5
ngspice_ua = 249.1
ratio = 1.069
