// The sampled cells beside a two-bit ripple adder of full-adder cells.
`include "sampled.v"

module adder (
    input        a0,
    input        a1,
    input        s,
    input        b,
    input        c,
    input        d,
    input        te_b,
    input  [1:0] p,
    input  [1:0] q,
    input        cin,
    output       x,
    output       y,
    output       z,
    output       w,
    output       e,
    output [1:0] sum,
    output       cout
);
    wire carry;

    sampled cells (
        .a0(a0), .a1(a1), .s(s), .b(b), .c(c), .d(d), .te_b(te_b),
        .x(x), .y(y), .w(w), .z(z), .e(e)
    );

    assign sum[0] = p[0] ^ q[0] ^ cin;
    assign carry  = (p[0] & q[0]) | (p[0] & cin) | (q[0] & cin);
    assign sum[1] = p[1] ^ q[1] ^ carry;
    assign cout   = (p[1] & q[1]) | (p[1] & carry) | (q[1] & carry);
endmodule
