// th_sequencer's ports with a two-bit rate select, for the constraint test
module th_sequencer (clk, rst_n, rate, track, track_early, hold, ota_on, sample, clear);
  input clk;
  input rst_n;
  input [1:0] rate;
  output track;
  output track_early;
  output hold;
  output ota_on;
  output sample;
  output clear;

  wire clk_n;
  wire rate_meta_0;
  wire rate_meta_1;
  wire rate_sum;

  sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 rate_meta_0_reg (.CLK(clk), .D(rate[0]), .Q(rate_meta_0), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 rate_meta_1_reg (.CLK(clk), .D(rate[1]), .Q(rate_meta_1), .RESET_B(rst_n));
  sg13g2_xor2_1 rate_xor (.A(rate_meta_0), .B(rate_meta_1), .X(rate_sum));
  sg13g2_dfrbpq_1 hold_reg (.CLK(clk), .D(rate_sum), .Q(hold), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 ota_on_reg (.CLK(clk), .D(rate_sum), .Q(ota_on), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 sample_reg (.CLK(clk), .D(hold), .Q(sample), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 track_reg (.CLK(clk_n), .D(hold), .Q(track), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 track_early_reg (.CLK(clk_n), .D(ota_on), .Q(track_early), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 clear_reg (.CLK(clk_n), .D(sample), .Q(clear), .RESET_B(rst_n));
endmodule
