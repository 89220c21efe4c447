module sky130hd_small_load (a, one, y);
  input a, one;
  output y;
  wire n1, y_load;

  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(one), .C(one), .Y(y));

  // the output drives one inv_2 input and no port load
  sky130_fd_sc_hd__inv_2 b1 (.A(y), .Y(y_load));
endmodule
