// Small gate netlist

module tiny(clk, rst_n, a, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  wire _0_;
  wire _5_;
  sg13g2_inv_1 _1_ (
    .Y(_0_),
    .A(a)
  );
  sg13g2_dfrbpq_1 _2_ (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(q[1]),
    .CLK(clk)
  );
  sg13g2_nand2_1 _3_ (
    .B(q[1]),
    .A(a),
    .Y(_5_)
  );
  sg13g2_buf_1 _4_ (
    .X(q[0]),
    .A(y)
  );
  assign y = _5_;
endmodule
