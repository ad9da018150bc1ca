// A mux2 select into an a21oi gate with a buffering driver, and an inverting driver.
module sampled (
    input  a0,
    input  a1,
    input  s,
    input  b,
    input  c,
    input  d,
    output x,
    output y,
    output w,
    output z
);
    assign x = s ? a1 : a0;
    assign y = ~((x & b) | c);
    assign w = y;
    assign z = ~d;
endmodule
