// ---------------------------------------------------------------------------
// path_sample.v  the six cells of CI's sample in one timed chain
// ---------------------------------------------------------------------------

module path_sample (in_a, in_b, in_c, in_s, in_te, out_m, out_y);
    input  in_a, in_b, in_c, in_s, in_te;
    output out_m, out_y;
    wire   n1, n2, n3, n4, n5, n6;

    sky130_fd_sc_hd__buf_1    u1 (.A(in_a), .X(n1));
    sky130_fd_sc_hd__nand3_1  u2 (.A(n1), .B(in_b), .C(in_c), .Y(n2));
    sky130_fd_sc_hd__mux2i_1  u3 (.A0(n2), .A1(in_b), .S(in_s), .Y(n3));
    sky130_fd_sc_hd__nand2_1  u4 (.A(in_c), .B(n3), .Y(n4));

    // ebufn_4 drives a branched RC net; its enable comes from a gate, whose edges have unequal slews
    sky130_fd_sc_hd__nand3_1  u10 (.A(in_te), .B(in_b), .C(in_c), .Y(n6));
    sky130_fd_sc_hd__ebufn_4  u5 (.A(n4), .TE_B(n6), .Z(n5));
    sky130_fd_sc_hd__buf_1    u6 (.A(n5), .X(out_m));
    sky130_fd_sc_hd__clkinv_8 u7 (.A(n5), .Y(out_y));
endmodule
