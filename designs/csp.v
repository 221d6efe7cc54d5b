// Compare, select and parity slice of three 8-bit operands.
module csp (
    input  [7:0] a,
    input  [7:0] b,
    input  [7:0] c,
    input        sel,
    output [7:0] y,
    output [7:0] z,
    output       py,
    output       pz,
    output       eq,
    output       gt,
    output       zero
);
    wire sel_x;

    // Select fan-out through the eight-fold buffer, which the mapper never picks itself
    sg13g2_buf_8 u_sel (.A(sel), .X(sel_x));

    assign y = sel_x ? a : b;
    assign z = sel_x ? b : c;
    assign py = ^y;
    assign pz = ^z;
    assign eq = (y == z);
    assign gt = (y > z);
    assign zero = ~|(y ^ c);
endmodule
