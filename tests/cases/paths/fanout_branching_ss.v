// fanout_branching with NOR2x1 in place of the MAJIxp5, which the SS library leaves out
module fanout_branching_ss (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, n2, n3, n4, n5, fanout1, fanout2, fanout3, fanout4, fanout_y;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(one), .C(one), .Y(n2));
  NOR2x1_ASAP7_75t_R u3 (.A(n2), .B(zero), .Y(n3));
  XOR2xp5_ASAP7_75t_R u4 (.A(n3), .B(one), .Y(n4));
  NOR2x1_ASAP7_75t_R u5 (.A(n4), .B(zero), .Y(n5));
  INVx2_ASAP7_75t_R u6 (.A(n5), .Y(y));

  // off the path: one input on each of n1 to n4 and one INVx2 input beside the port load on y
  XOR2xp5_ASAP7_75t_R b1 (.A(n1), .B(zero), .Y(fanout1));
  INVx2_ASAP7_75t_R b2 (.A(n2), .Y(fanout2));
  NAND3xp33_ASAP7_75t_R b3 (.A(one), .B(one), .C(n3), .Y(fanout3));
  NOR2x1_ASAP7_75t_R b4 (.A(zero), .B(n4), .Y(fanout4));
  INVx2_ASAP7_75t_R b5 (.A(y), .Y(fanout_y));
endmodule
