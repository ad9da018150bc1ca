// A tri-state buffer split into its value while enabled and its enable.
module \$_TBUF_ (A, E, Y);
    input A, E;
    output Y;

    (* keep *) wire enable;   // exposed as the port PORT_driver.enable
    assign enable = E;
    assign Y = A & E;
endmodule
