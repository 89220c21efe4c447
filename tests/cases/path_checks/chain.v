module chain (a, one, y);
  input a, one;
  output y;
  wire n1, n2, branch;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(one), .B(n1), .C(one), .Y(n2));
  INVx2_ASAP7_75t_R u3 (.A(n2), .Y(y));
  INVx2_ASAP7_75t_R b1 (.A(n1), .Y(branch));
endmodule
