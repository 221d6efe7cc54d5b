// The start a drives an inverter path and non-unate and multi-input cells beside it.
module fanout (
    input  a,
    input  b,
    input  c,
    output y,
    output p,
    output q,
    output r
);
    sg13g2_inv_1 u1 (.A(a), .Y(y));
    sg13g2_xor2_1 u2 (.A(a), .B(b), .X(p));
    sg13g2_mux2_1 u3 (.A0(b), .A1(c), .S(a), .X(q));
    sg13g2_a21oi_2 u4 (.A1(a), .A2(b), .B1(c), .Y(r));
endmodule
