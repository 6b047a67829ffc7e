module small(clk, a, y);
  input clk;
  input a;
  output y;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(y)
  );
  always @(posedge clk) y <= a;
endmodule
