module sky130hd_fo4_chain (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4;
  wire load1_1, load1_2, load1_3, load2_1, load2_2, load2_3, load3_1, load3_2, load3_3, load4_1, load4_2, load4_3, load5_1, load5_2, load5_3, load5_4;

  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_2 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_2 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__inv_2 u5 (.A(n4), .Y(y));

  // off the path: three more copies on every inner net and four on the output, so each stage drives four
  sky130_fd_sc_hd__inv_2 load1_1_inv (.A(n1), .Y(load1_1));
  sky130_fd_sc_hd__inv_2 load1_2_inv (.A(n1), .Y(load1_2));
  sky130_fd_sc_hd__inv_2 load1_3_inv (.A(n1), .Y(load1_3));
  sky130_fd_sc_hd__inv_2 load2_1_inv (.A(n2), .Y(load2_1));
  sky130_fd_sc_hd__inv_2 load2_2_inv (.A(n2), .Y(load2_2));
  sky130_fd_sc_hd__inv_2 load2_3_inv (.A(n2), .Y(load2_3));
  sky130_fd_sc_hd__inv_2 load3_1_inv (.A(n3), .Y(load3_1));
  sky130_fd_sc_hd__inv_2 load3_2_inv (.A(n3), .Y(load3_2));
  sky130_fd_sc_hd__inv_2 load3_3_inv (.A(n3), .Y(load3_3));
  sky130_fd_sc_hd__inv_2 load4_1_inv (.A(n4), .Y(load4_1));
  sky130_fd_sc_hd__inv_2 load4_2_inv (.A(n4), .Y(load4_2));
  sky130_fd_sc_hd__inv_2 load4_3_inv (.A(n4), .Y(load4_3));
  sky130_fd_sc_hd__inv_2 load5_1_inv (.A(y), .Y(load5_1));
  sky130_fd_sc_hd__inv_2 load5_2_inv (.A(y), .Y(load5_2));
  sky130_fd_sc_hd__inv_2 load5_3_inv (.A(y), .Y(load5_3));
  sky130_fd_sc_hd__inv_2 load5_4_inv (.A(y), .Y(load5_4));
endmodule
