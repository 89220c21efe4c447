module parity8 (data, odd, even);
  input [7:0] data;
  output odd, even;

  assign odd = ^data;
  assign even = ~odd;
endmodule
