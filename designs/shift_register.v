// shift register of the five cells, one stage each
// dfrtp_2, edfxtp_1 and dlxtp_1 are inferred and mapped by dfflibmap; sdfxtp_1 is instantiated
// because dfflibmap cannot infer a scan flip-flop, and dfbbp_1 because inferring its set and clear
// adds priority logic that no written library maps
module shift_register (
  input  clk,
  input  gate,
  input  rst_n,
  input  de,
  input  scd,
  input  sce,
  input  set_n,
  input  clr_n,
  input  d,
  output q1,
  output q2,
  output q3,
  output q4,
  output q5
);
  reg r1, r2, r4;

  // dfrtp_2
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r1 <= 1'b0;
    else r1 <= d;

  // edfxtp_1
  always @(posedge clk)
    if (de) r2 <= r1;

  sky130_fd_sc_hd__sdfxtp_1 scan (.CLK(clk), .D(r2), .SCD(scd), .SCE(sce), .Q(q3));

  // dlxtp_1, open while gate is high
  always_latch
    if (gate) r4 <= q3;

  sky130_fd_sc_hd__dfbbp_1 setclear (.CLK(clk), .D(r4), .SET_B(set_n), .RESET_B(clr_n), .Q(q5), .Q_N());

  assign q1 = r1;
  assign q2 = r2;
  assign q4 = r4;
endmodule
