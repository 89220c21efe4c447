module every_kind (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, n2, n3, n4, n5, branch;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(one), .C(one), .Y(n2));
  NOR2x1_ASAP7_75t_R u3 (.A(n2), .B(zero), .Y(n3));
  AOI22xp5_ASAP7_75t_R u4 (.A1(n3), .A2(one), .B1(zero), .B2(zero), .Y(n4));
  XOR2xp5_ASAP7_75t_R u5 (.A(n4), .B(zero), .Y(n5));
  MAJIxp5_ASAP7_75t_R u6 (.A(n5), .B(one), .C(zero), .Y(y));

  // off the path
  NAND3xp33_ASAP7_75t_R b1 (.A(n3), .B(one), .C(zero), .Y(branch));
endmodule
