module top (clk, d, rst, q);
  input clk;
  input d;
  input rst;
  output q;

  sky130_fd_sc_hd__dfrtp_2 inst (.CLK(clk), .D(d), .RESET_B(rst), .Q(q));
endmodule
