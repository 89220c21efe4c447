module adder4 (a, b, carry_in, sum, carry_out);
  input [3:0] a, b;
  input carry_in;
  output [3:0] sum;
  output carry_out;

  assign {carry_out, sum} = a + b + carry_in;
endmodule
