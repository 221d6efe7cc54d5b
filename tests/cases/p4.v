// An inverter whose output also drives one input of a two-input NAND.
module p4 (
    input  a,
    input  b,
    output y,
    output z
);
    sg13g2_inv_1 u1 (.A(a), .Y(y));
    sg13g2_nand2_1 u2 (.A(y), .B(b), .Y(z));
endmodule
