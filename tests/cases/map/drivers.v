// An inverting driver into a buffering driver.
module drivers (
    input  a,
    output y,
    output z
);
    assign y = ~a;
    assign z = y;
endmodule
