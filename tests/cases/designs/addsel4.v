// ---------------------------------------------------------------------------
// addsel4.v  4-bit adder with a select, mapped by Yosys onto each written library
// ---------------------------------------------------------------------------

module addsel4 (
    input  [3:0] a,
    input  [3:0] b,
    input        sel,
    output [4:0] y
);

    // Sum, or the bitwise difference with a cleared carry
    assign y = sel ? a + b : {1'b0, a ^ b};

endmodule
