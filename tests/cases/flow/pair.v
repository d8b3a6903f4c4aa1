module pair (a, b, y, z);
  input a, b;
  output y, z;
  sg13g2_buf_1 first (.A(a), .X(y));
  sg13g2_buf_1 second (.A(b), .X(z));
endmodule
