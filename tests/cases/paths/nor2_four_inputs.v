module nor2_four_inputs (a, zero, y);
  input a, zero;
  output y;
  wire n1, y_load1, y_load2, y_load3, y_load4;

  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NOR2x1_ASAP7_75t_R u2 (.A(n1), .B(zero), .Y(y));

  // the output drives four INVx2 inputs, which drive nothing, and no port load
  INVx2_ASAP7_75t_R b1 (.A(y), .Y(y_load1));
  INVx2_ASAP7_75t_R b2 (.A(y), .Y(y_load2));
  INVx2_ASAP7_75t_R b3 (.A(y), .Y(y_load3));
  INVx2_ASAP7_75t_R b4 (.A(y), .Y(y_load4));
endmodule
