// Reconvergent fanout: two NANDs each see two nets of the inverter chain from a.
module reconvergent (
    input  a,
    output y,
    output z,
    output w
);
    wire n1, n2;

    sg13g2_inv_1 u1 (.A(a), .Y(n1));
    sg13g2_inv_1 u2 (.A(n1), .Y(n2));
    sg13g2_inv_1 u4 (.A(n2), .Y(y));
    sg13g2_nand2_1 u3 (.A(n1), .B(n2), .Y(z));
    sg13g2_nand2_1 u5 (.A(a), .B(n1), .Y(w));
endmodule
