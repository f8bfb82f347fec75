module xtal_logic(clk, rst_n, update, \coarse[0] , \fine[0] , \csel[0] , \fine_sub[0] );
  input clk;
  input rst_n;
  input update;
  input \coarse[0] ;
  input \fine[0] ;
  output \csel[0] ;
  output \fine_sub[0] ;
  wire gated_clk;
  wire \coarse_q[0] ;
  wire \fine_q[0] ;
  wire _000_;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(update),
    .GCLK(gated_clk)
  );
  sky130_fd_sc_hd__dfrtp_1 _001_ (
    .CLK(gated_clk),
    .D(\coarse[0] ),
    .Q(\coarse_q[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfstp_1 _002_ (
    .CLK(gated_clk),
    .D(\fine[0] ),
    .Q(\fine_q[0] ),
    .SET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _003_ (
    .A(\coarse_q[0] ),
    .Y(_000_)
  );
  sky130_fd_sc_hd__nand2_1 _004_ (
    .A(_000_),
    .B(\fine_q[0] ),
    .Y(\csel[0] )
  );
  sky130_fd_sc_hd__buf_1 _005_ (
    .A(\fine_q[0] ),
    .X(\fine_sub[0] )
  );
endmodule
