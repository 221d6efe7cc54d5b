// Two levels of modules above the gates: an AND-invert pair inside a stage inside the top.
module pair (
    input  a,
    input  b,
    output y
);
    wire middle;
    assign middle = ~(a & b);
    sg13g2_inv_1 last (.A(middle), .Y(y));
endmodule

module stage (
    input  a,
    input  b,
    input  c,
    output y,
    output z
);
    pair left (.a(a), .b(b), .y(y));
    pair right (.a(b), .b(c), .y(z));
endmodule

module two_levels (
    input  a,
    input  b,
    input  c,
    output y,
    output z
);
    stage core (.a(a), .b(b), .c(c), .y(y), .z(z));
endmodule
