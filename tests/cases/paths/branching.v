module branching (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, n2, n3, n4, fanout1, fanout2, fanout3;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NOR2x1_ASAP7_75t_R u2 (.A(n1), .B(zero), .Y(n2));
  INVx2_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  NAND3xp33_ASAP7_75t_R u4 (.A(one), .B(n3), .C(one), .Y(n4));
  INVx2_ASAP7_75t_R u5 (.A(n4), .Y(y));

  // off the path: n1 carries three times the path pin, n3 about twice
  INVx2_ASAP7_75t_R b1 (.A(n1), .Y(fanout1));
  XOR2xp5_ASAP7_75t_R b2 (.A(n1), .B(one), .Y(fanout2));
  AOI22xp5_ASAP7_75t_R b3 (.A1(zero), .A2(one), .B1(n3), .B2(one), .Y(fanout3));
endmodule
