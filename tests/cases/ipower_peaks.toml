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

# Points off the walk that a review ran at ff after the grid gained 15, 30 and 40 ps: the midpoints of
# grid cells that the walk does not visit, a random draw, and grid lines around the worst of them

[[case]]
name = "review_ff_a21oi_b1_rise_1549p2ps_848p53ff"
corner = "ff"
cell = "sg13g2_a21oi_2"
edge = "B1.A10.A20.rise"
slew = 1.54919334
load = 0.848528137
library_ua = 468.4
ngspice_ua = 494.2
ratio = 1.041

[[case]]
name = "review_ff_a21oi_b1_rise_1549p2ps_848p53ff"
corner = "ff"
cell = "sg13g2_a21oi_2"
edge = "B1.A10.A21.rise"
slew = 1.54919334
load = 0.848528137
library_ua = 468.4
ngspice_ua = 494.1
ratio = 1.041

[[case]]
name = "review_ff_buf8_a_fall_70p7ps_1p00ff"
corner = "ff"
cell = "sg13g2_buf_8"
edge = "A.any.fall"
slew = 0.0707106781
load = 0.001
library_ua = 893.1
ngspice_ua = 947.1
ratio = 1.139

[[case]]
name = "review_ff_buf8_a_fall_70p7ps_3p16ff"
corner = "ff"
cell = "sg13g2_buf_8"
edge = "A.any.fall"
slew = 0.0707106781
load = 0.00316227766
library_ua = 944.5
ngspice_ua = 1013.5
ratio = 1.362

[[case]]
name = "review_ff_buf8_a_fall_70p7ps_8p66ff"
corner = "ff"
cell = "sg13g2_buf_8"
edge = "A.any.fall"
slew = 0.0707106781
load = 0.00866025404
library_ua = 1077.5
ngspice_ua = 1155.1
ratio = 1.344

[[case]]
name = "review_ff_inv1_a_rise_12p2ps_1p00ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.0122474487
load = 0.001
library_ua = 134.2
ngspice_ua = 154.7
ratio = 1.025

[[case]]
name = "review_ff_inv1_a_rise_17p3ps_1p00ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.0173205081
load = 0.001
library_ua = 109.3
ngspice_ua = 130.3
ratio = 1.053

[[case]]
name = "review_ff_inv1_a_rise_44p7ps_8p66ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.0447213595
load = 0.00866025404
library_ua = 190.6
ngspice_ua = 218.5
ratio = 1.393

[[case]]
name = "review_ff_mux2_s_rise_70p7ps_1p00ff"
corner = "ff"
cell = "sg13g2_mux2_1"
edge = "S.A01.A10.rise"
slew = 0.0707106781
load = 0.001
library_ua = 175.9
ngspice_ua = 155.1
ratio = 1.041

[[case]]
name = "review_ff_nor4_a_rise_44p7ps_8p66ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "A.B0.C0.D0.rise"
slew = 0.0447213595
load = 0.00866025404
library_ua = 262.0
ngspice_ua = 283.8
ratio = 1.089

[[case]]
name = "review_ff_nor4_a_rise_70p7ps_22p91ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "A.B0.C0.D0.rise"
slew = 0.0707106781
load = 0.0229128785
library_ua = 347.0
ngspice_ua = 371.1
ratio = 1.204

[[case]]
name = "review_ff_nor4_b_rise_44p7ps_8p66ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "B.A0.C0.D0.rise"
slew = 0.0447213595
load = 0.00866025404
library_ua = 250.8
ngspice_ua = 275.2
ratio = 1.220

[[case]]
name = "review_ff_nor4_b_rise_70p7ps_22p91ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "B.A0.C0.D0.rise"
slew = 0.0707106781
load = 0.0229128785
library_ua = 345.0
ngspice_ua = 368.5
ratio = 1.171

[[case]]
name = "review_ff_nor4_b_rise_118p3ps_49p50ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "B.A0.C0.D0.rise"
slew = 0.118321596
load = 0.0494974747
library_ua = 402.2
ngspice_ua = 424.3
ratio = 1.044

[[case]]
name = "review_ff_nor4_c_rise_34p6ps_8p66ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "C.A0.B0.D0.rise"
slew = 0.0346410162
load = 0.00866025404
library_ua = 270.9
ngspice_ua = 293.7
ratio = 1.137

[[case]]
name = "review_ff_nor4_c_rise_44p7ps_8p66ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "C.A0.B0.D0.rise"
slew = 0.0447213595
load = 0.00866025404
library_ua = 245.7
ngspice_ua = 271.2
ratio = 1.274

[[case]]
name = "review_ff_nor4_c_rise_70p7ps_22p91ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "C.A0.B0.D0.rise"
slew = 0.0707106781
load = 0.0229128785
library_ua = 345.6
ngspice_ua = 369.7
ratio = 1.203

[[case]]
name = "review_ff_buf8_a_fall_65p2ps_0p39ff"
corner = "ff"
cell = "sg13g2_buf_8"
edge = "A.any.fall"
slew = 0.065158215
load = 0.000390453
library_ua = 895.8
ngspice_ua = 957.3
ratio = 1.284

[[case]]
name = "review_ff_buf8_a_fall_70p7ps_2p00ff"
corner = "ff"
cell = "sg13g2_buf_8"
edge = "A.any.fall"
slew = 0.07071068
load = 0.002
library_ua = 911.0
ngspice_ua = 978.7
ratio = 1.384

[[case]]
name = "review_ff_buf8_a_fall_70p7ps_5p00ff"
corner = "ff"
cell = "sg13g2_buf_8"
edge = "A.any.fall"
slew = 0.07071068
load = 0.005
library_ua = 996.9
ngspice_ua = 1066.3
ratio = 1.301

[[case]]
name = "review_ff_inv1_a_rise_40p0ps_8p66ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.04
load = 0.00866025
library_ua = 203.0
ngspice_ua = 226.1
ratio = 1.152

[[case]]
name = "review_ff_inv1_a_rise_50p0ps_8p66ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.05
load = 0.00866025
library_ua = 176.9
ngspice_ua = 208.8
ratio = 1.594

[[case]]
name = "review_ff_nor4_c_rise_40p0ps_8p66ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "C.A0.B0.D0.rise"
slew = 0.04
load = 0.00866025
library_ua = 257.7
ngspice_ua = 283.8
ratio = 1.302

# A review of the monotone peak rule (commit 1903f1e) at ff, on dense probes around the bends of the peak
# surface after a random draw of 468 points a corner had found no miss. Figures of that review's runs.

[[case]]
name = "review2_ff_inv1_a_rise_48p8ps_7p70ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.0488
load = 0.0077
library_ua = 179.00
ngspice_ua = 199.23
ratio = 1.012

[[case]]
name = "review2_ff_inv1_a_rise_49p4ps_7p80ff"
corner = "ff"
cell = "sg13g2_inv_1"
edge = "A.any.rise"
slew = 0.0494
load = 0.0078
library_ua = 178.95
ngspice_ua = 199.20
ratio = 1.012

[[case]]
name = "review2_ff_nor4_d_rise_58p8ps_13p00ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "D.A0.B0.C0.rise"
slew = 0.0588
load = 0.013
library_ua = 293.59
ngspice_ua = 272.18
ratio = 1.071

[[case]]
name = "review2_ff_nor4_d_rise_59p0ps_13p00ff"
corner = "ff"
cell = "sg13g2_nor4_2"
edge = "D.A0.B0.C0.rise"
slew = 0.059
load = 0.013
library_ua = 293.00
ngspice_ua = 271.84
ratio = 1.058
