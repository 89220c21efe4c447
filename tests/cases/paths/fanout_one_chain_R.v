module fanout_one_chain_R (a, zero, y);
  input a, zero;
  output y;
  wire n1, n2, n3, n4, n5, y_load;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  INVx2_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  XOR2xp5_ASAP7_75t_R u3 (.A(zero), .B(n2), .Y(n3));
  INVx2_ASAP7_75t_R u4 (.A(n3), .Y(n4));
  XOR2xp5_ASAP7_75t_R u5 (.A(zero), .B(n4), .Y(n5));
  INVx2_ASAP7_75t_R u6 (.A(n5), .Y(y));

  // each stage drives only the next; the output drives one INVx2 input and no port load
  INVx2_ASAP7_75t_R b1 (.A(y), .Y(y_load));
endmodule
