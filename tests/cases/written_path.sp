* Path from a ^ to gt ^
.include "models.spice"
.include "written_path.subckt"
.tran 1e-13 1.2e-09

.print tran v(a) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(gt)

**************
* Input source
**************

v1 a 0 pwl(
+0.000e+00 0.000e+00
+8.333e-11 1.200e+00
+1.200e-09 1.200e+00
+)

*****************
* Stage instances
*****************

xstage1 a u1/A stage1
xstage2 u1/A u1/Y u2/A stage2
xstage3 u2/A u2/Y gt stage3

***************
* Stage subckts
***************

.subckt stage1 a u1/A
* Net a
* Net has no parasitics.
R1 a u1/A 1.000e-04
.ends

.subckt stage2 u1/A u1/Y u2/A
* Gate u1 A -> Y
xu1 u1/Y u1/A u1/VDD u1/VSS sg13g2_inv_1
v1 u1/VDD 0 1.200
v2 u1/VSS 0 0.000

* Load pins
xu3 u3/Y u3/A u3/B u3/VDD u3/VSS sg13g2_nand2_1
v3 u3/B 0 0.000
v4 u3/VDD 0 1.200
v5 u3/VSS 0 0.000

* Net y[7]
* Net has no parasitics.
R1 u1/Y y[7] 1.000e-04
R2 u1/Y u2/A 1.000e-04
R3 u1/Y u3/A 1.000e-04
.ends

.subckt stage3 u2/A u2/Y gt
* Gate u2 A -> Y
xu2 u2/Y u2/A u2/B u2/VDD u2/VSS sg13g2_nand2_1
v1 u2/B 0 0.000
v2 u2/VDD 0 1.200
v3 u2/VSS 0 0.000

* Load pins
* Net gt
* Net has no parasitics.
R1 u2/Y gt 1.000e-04
.ends

.end
