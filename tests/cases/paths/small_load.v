module small_load (a, one, y);
  input a, one;
  output y;
  wire n1, y_load;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(one), .C(one), .Y(y));

  // the output drives one INVx2 input and no port load
  INVx2_ASAP7_75t_R b1 (.A(y), .Y(y_load));
endmodule
