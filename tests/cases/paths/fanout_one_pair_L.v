module fanout_one_pair_L (a, y);
  input a;
  output y;
  wire n1, y_load;

  INVx2_ASAP7_75t_L u1 (.A(a), .Y(n1));
  INVx2_ASAP7_75t_L u2 (.A(n1), .Y(y));

  // each stage drives only the next; the output drives one INVx2 input and no port load
  INVx2_ASAP7_75t_L b1 (.A(y), .Y(y_load));
endmodule
