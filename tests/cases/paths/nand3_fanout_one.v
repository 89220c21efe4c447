module nand3_fanout_one (a, one, y);
  input a, one;
  output y;
  wire n1, n2, y_load;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(one), .C(one), .Y(n2));
  INVx2_ASAP7_75t_R u3 (.A(n2), .Y(y));

  // each stage drives only the next; the output drives one INVx2 input and no port load
  INVx2_ASAP7_75t_R b1 (.A(y), .Y(y_load));
endmodule
