module carry_chain (carry_in, a0, b0, a1, b1, a2, b2, a3, b3, carry_out);
  input carry_in, a0, b0, a1, b1, a2, b2, a3, b3;
  output carry_out;
  wire carry1_n, carry2, carry3_n;
  wire a1_n, b1_n, a3_n, b3_n;
  wire p0, p1, p2, p3, sum0, sum1_n, sum2, sum3_n;

  // MAJIxp5 inverts, so the odd bits take inverted operands and the carry alternates in sense
  MAJIxp5_ASAP7_75t_R majority0 (.A(carry_in), .B(a0), .C(b0), .Y(carry1_n));
  MAJIxp5_ASAP7_75t_R majority1 (.A(carry1_n), .B(a1_n), .C(b1_n), .Y(carry2));
  MAJIxp5_ASAP7_75t_R majority2 (.A(carry2), .B(a2), .C(b2), .Y(carry3_n));
  MAJIxp5_ASAP7_75t_R majority3 (.A(carry3_n), .B(a3_n), .C(b3_n), .Y(carry_out));

  // inverted operands
  INVx2_ASAP7_75t_R invert_a1 (.A(a1), .Y(a1_n));
  INVx2_ASAP7_75t_R invert_b1 (.A(b1), .Y(b1_n));
  INVx2_ASAP7_75t_R invert_a3 (.A(a3), .Y(a3_n));
  INVx2_ASAP7_75t_R invert_b3 (.A(b3), .Y(b3_n));

  // propagate and sum
  XOR2xp5_ASAP7_75t_R propagate0 (.A(a0), .B(b0), .Y(p0));
  XOR2xp5_ASAP7_75t_R propagate1 (.A(a1), .B(b1), .Y(p1));
  XOR2xp5_ASAP7_75t_R propagate2 (.A(a2), .B(b2), .Y(p2));
  XOR2xp5_ASAP7_75t_R propagate3 (.A(a3), .B(b3), .Y(p3));
  XOR2xp5_ASAP7_75t_R add0 (.A(p0), .B(carry_in), .Y(sum0));
  XOR2xp5_ASAP7_75t_R add1 (.A(p1), .B(carry1_n), .Y(sum1_n));
  XOR2xp5_ASAP7_75t_R add2 (.A(p2), .B(carry2), .Y(sum2));
  XOR2xp5_ASAP7_75t_R add3 (.A(p3), .B(carry3_n), .Y(sum3_n));
endmodule
