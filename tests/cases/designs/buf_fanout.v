// ---------------------------------------------------------------------------
// buf_fanout.v  buf_1 into the A pins of two clkinv_8: a small driver whose load is mostly input pins
// ---------------------------------------------------------------------------

module buf_fanout (in_a, out_y0, out_y1);
    input  in_a;
    output out_y0, out_y1;
    wire   n1;

    sky130_fd_sc_hd__buf_1    u1 (.A(in_a), .X(n1));
    sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(out_y0));
    sky130_fd_sc_hd__clkinv_8 u3 (.A(n1), .Y(out_y1));
endmodule
