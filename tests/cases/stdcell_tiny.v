/* hand-written, in the form that Yosys writes */
module tiny(clk, rst_n, \d[1] , \d[0] , q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input \d[1] ;
  wire \d[1] ;
  input \d[0] ;
  wire \d[0] ;
  output q;
  wire q;
  output y;
  wire y;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(\d[0] ),
    .B(\d[1] ),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(y),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
