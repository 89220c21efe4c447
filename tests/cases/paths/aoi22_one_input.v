module aoi22_one_input (a, one, zero, y);
  input a, one, zero;
  output y;
  wire n1, y_load;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  AOI22xp5_ASAP7_75t_R u2 (.A1(zero), .A2(zero), .B1(one), .B2(n1), .Y(y));

  // the output drives one INVx2 input, which drives nothing, and no port load
  INVx2_ASAP7_75t_R b1 (.A(y), .Y(y_load));
endmodule
