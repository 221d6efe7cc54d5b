// Cells named inside a generate loop two modules down, whose flat names carry brackets.
module leaf (
    input  a,
    input  s,
    output y
);
    wire n;

    sg13g2_nand2_1 u_nand (.A(a), .B(s), .Y(n));
    sg13g2_inv_1 u_inv (.A(n), .Y(y));
endmodule

module middle (
    input  [3:0] a,
    input        s,
    output [3:0] y
);
    genvar i;

    generate
        for (i = 0; i < 4; i = i + 1) begin : slice
            leaf u (.a(a[i]), .s(s), .y(y[i]));
        end
    endgenerate
endmodule

module generate_top (
    input  [3:0] a,
    input        s,
    output [3:0] y
);
    middle m (.a(a), .s(s), .y(y));
endmodule
