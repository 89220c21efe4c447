module sky130hd_chain (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, n2, n3, n4;

  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(one), .C(one), .Y(n2));
  sky130_fd_sc_hd__nor2_1 u3 (.A(n2), .B(zero), .Y(n3));
  sky130_fd_sc_hd__xor2_1 u4 (.A(n3), .B(zero), .X(n4));
  sky130_fd_sc_hd__inv_2 u5 (.A(n4), .Y(y));
endmodule
