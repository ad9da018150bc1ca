// A mux2 select into an a21oi gate with a buffering and a tri-state driver, and an inverting driver.
module sampled (
    input  a0,
    input  a1,
    input  s,
    input  b,
    input  c,
    input  d,
    input  te_b,
    output x,
    output y,
    output w,
    output z,
    output e
);
    assign x = s ? a1 : a0;
    assign y = ~((x & b) | c);
    assign w = y;
    assign z = ~d;
    assign e = te_b ? 1'bz : y;
endmodule
