// ICGx1 gating the clock of a set and reset flop, with its enable from a flop
module clock_gate_top (clk, enable, scan_enable, data, out);
  input clk, enable, scan_enable, data;
  output out;
  wire gated_clock, enable_stored;

  DFFHQNx2_ASAP7_75t_R enable_flop (.CLK(clk), .D(enable), .QN(enable_stored));
  ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(enable_stored), .SE(scan_enable), .GCLK(gated_clock));
  DFFASRHQNx1_ASAP7_75t_R data_flop (.CLK(gated_clock), .D(data), .SETN(scan_enable), .RESETN(enable), .QN(out));
endmodule
