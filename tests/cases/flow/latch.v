module latch (s, r, q);
  input s, r;
  output q;
  wire qn;
  sg13g2_nor2_1 first (.A(r), .B(qn), .Y(q));
  sg13g2_nor2_1 second (.A(s), .B(q), .Y(qn));
endmodule
