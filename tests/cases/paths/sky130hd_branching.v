module sky130hd_branching (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, n2, n3, n4, fanout1, fanout2, fanout3, fanout4, fanout5;

  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__a22oi_1 u2 (.A1(n1), .A2(one), .B1(zero), .B2(zero), .Y(n2));
  sky130_fd_sc_hd__maj3_1 u3 (.A(n2), .B(one), .C(zero), .X(n3));
  sky130_fd_sc_hd__nor2_1 u4 (.A(n3), .B(zero), .Y(n4));
  sky130_fd_sc_hd__nand3_1 u5 (.A(one), .B(n4), .C(one), .Y(y));

  // off the path: n1 carries the path pin and three more, n3 two more
  sky130_fd_sc_hd__inv_2 b1 (.A(n1), .Y(fanout1));
  sky130_fd_sc_hd__xor2_1 b2 (.A(n1), .B(one), .X(fanout2));
  sky130_fd_sc_hd__maj3_1 b3 (.A(zero), .B(n1), .C(one), .X(fanout3));
  sky130_fd_sc_hd__a22oi_1 b4 (.A1(zero), .A2(one), .B1(n3), .B2(one), .Y(fanout4));
  sky130_fd_sc_hd__nand3_1 b5 (.A(n3), .B(one), .C(zero), .Y(fanout5));
endmodule
