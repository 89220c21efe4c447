module sky130hd_fanout_one_chain (a, zero, y);
  input a, zero;
  output y;
  wire n1, n2, n3, n4, n5, y_load;

  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__xor2_1 u3 (.A(zero), .B(n2), .X(n3));
  sky130_fd_sc_hd__inv_2 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__xor2_1 u5 (.A(zero), .B(n4), .X(n5));
  sky130_fd_sc_hd__inv_2 u6 (.A(n5), .Y(y));

  // each stage drives only the next; the output drives one inv_2 input and no port load
  sky130_fd_sc_hd__inv_2 b1 (.A(y), .Y(y_load));
endmodule
