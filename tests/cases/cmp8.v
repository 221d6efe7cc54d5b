// Eight-bit compare with a conditional complement of b, built from small gate modules.
module bit_cell (
    input  a,
    input  b,
    input  inv,
    output d,
    output g
);
    wire bx = b ^ inv;
    assign d = a ^ bx;
    assign g = a & ~bx;
endmodule

module nibble (
    input  [3:0] a,
    input  [3:0] b,
    input        inv,
    output       ne,
    output       gt,
    output       par
);
    wire [3:0] d;
    wire [3:0] g;
    wire       eq;

    bit_cell u0 (.a(a[0]), .b(b[0]), .inv(inv), .d(d[0]), .g(g[0]));
    bit_cell u1 (.a(a[1]), .b(b[1]), .inv(inv), .d(d[1]), .g(g[1]));
    bit_cell u2 (.a(a[2]), .b(b[2]), .inv(inv), .d(d[2]), .g(g[2]));
    bit_cell u3 (.a(a[3]), .b(b[3]), .inv(inv), .d(d[3]), .g(g[3]));

    // Named so that a flattened instance keeps its hierarchical name
    sg13g2_nor4_2 u_eq (.A(d[0]), .B(d[1]), .C(d[2]), .D(d[3]), .Y(eq));
    sg13g2_inv_1 u_ne (.A(eq), .Y(ne));

    assign gt = g[3] | (~d[3] & (g[2] | (~d[2] & (g[1] | (~d[1] & g[0])))));
    assign par = ^d;
endmodule

module cmp8 (
    input  [7:0] a,
    input  [7:0] b,
    input        inv,
    output       ne,
    output       gt,
    output       par,
    output       ne_low
);
    wire ne_l, ne_h, gt_l, gt_h, par_l, par_h;

    nibble low (.a(a[3:0]), .b(b[3:0]), .inv(inv), .ne(ne_l), .gt(gt_l), .par(par_l));
    nibble high (.a(a[7:4]), .b(b[7:4]), .inv(inv), .ne(ne_h), .gt(gt_h), .par(par_h));

    assign ne = ne_l | ne_h;
    assign gt = gt_h | (~ne_h & gt_l);
    assign par = par_l ^ par_h;
    assign ne_low = ne_l;
endmodule
