// The sampled cells beside a two-bit ripple adder of full-adder cells.
`include "sampled.v"

module adder (
    input        a0,
    input        a1,
    input        s,
    input        b,
    input        c,
    input        d,
    input  [1:0] p,
    input  [1:0] q,
    input        cin,
    output       x,
    output       y,
    output       z,
    output       w,
    output [1:0] sum,
    output       cout
);
    wire carry;

    sampled cells (
        .a0(a0), .a1(a1), .s(s), .b(b), .c(c), .d(d),
        .x(x), .y(y), .w(w), .z(z)
    );

    assign sum[0] = p[0] ^ q[0] ^ cin;
    assign carry  = (p[0] & q[0]) | (p[0] & cin) | (q[0] & cin);
    assign sum[1] = p[1] ^ q[1] ^ carry;
    assign cout   = (p[1] & q[1]) | (p[1] & carry) | (q[1] & carry);
endmodule
