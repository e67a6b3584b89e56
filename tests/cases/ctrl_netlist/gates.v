// written by hand: a bus port, an escaped net, an open Q_N and a tie cell, in the layout of write_verilog -noattr -noexpr
module small(clock, \code[0] , \code[1] , out);
  input clock;
  wire clock;
  input \code[0] ;
  wire \code[0] ;
  input \code[1] ;
  wire \code[1] ;
  output out;
  wire out;
  wire _0_;
  wire \state[1] ;
  wire _1_;
  sg13g2_nand2_1 _2_ (
    .A(\code[0] ),
    .B(\code[1] ),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 _3_ (
    .CLK(clock),
    .D(_0_),
    .Q(\state[1] ),
    .Q_N(),
    .RESET_B(_1_)
  );
  sg13g2_inv_1 _4_ (
    .A(\state[1] ),
    .Y(out)
  );
  sg13g2_tiehi _5_ (
    .L_HI(_1_)
  );
endmodule
