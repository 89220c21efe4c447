module sky130hd_fanout_one_pair (a, y);
  input a;
  output y;
  wire n1, y_load;

  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(y));

  // each stage drives only the next; the output drives one inv_2 input and no port load
  sky130_fd_sc_hd__inv_2 b1 (.A(y), .Y(y_load));
endmodule
