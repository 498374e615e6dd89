// ---------------------------------------------------------------------------
// top.v  Yosys input for the netlist reader test
// ---------------------------------------------------------------------------

module half(input p, input q, output s, output c);
  (* keep *) wire t;
  assign t = p ^ q;
  assign s = t;
  assign c = p & q;
endmodule

// Pass-through, tie-off and concatenation assigns
module top(input [1:0] a, input sel, output [3:0] y, output [1:0] w, output [4:0] k);
  half u1 (.p(a[0]), .q(a[1]), .s(y[0]), .c(y[1]));
  assign y[2] = sel ? a[0] : ~a[1];
  assign y[3] = 1'b0;
  assign w = a;
  assign k = {a[1], sel, 3'b100};
endmodule
