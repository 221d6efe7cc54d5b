// Side inputs tied in the netlist, on a path cell and on a load cell.
module constants (
    input  a,
    input  b,
    output y,
    output z
);
    wire n1, n2;

    sg13g2_xor2_1 u1 (.A(a), .B(1'b0), .X(n1));
    sg13g2_nand2_1 u2 (.A(n1), .B(b), .Y(y));
    sg13g2_nand2_1 u3 (.A(n1), .B(1'b1), .Y(n2));
    sg13g2_inv_1 u4 (.A(n2), .Y(z));
endmodule
