module two_flavours (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, n2, n3, n4, branch;

  INVx2_ASAP7_75t_L u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(one), .B(one), .C(n1), .Y(n2));
  XOR2xp5_ASAP7_75t_L u3 (.A(one), .B(n2), .Y(n3));
  NOR2x1_ASAP7_75t_R u4 (.A(zero), .B(n3), .Y(n4));
  AOI22xp5_ASAP7_75t_L u5 (.A1(zero), .A2(one), .B1(one), .B2(n4), .Y(y));

  // off the path
  INVx2_ASAP7_75t_R b1 (.A(n2), .Y(branch));
endmodule
