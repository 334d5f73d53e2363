`timescale 1ps / 1ps
module pll_ctrl_tb (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [2:0] band,
  output logic [3:0] trim,
  output logic       vco_en,
  output logic       loop_en,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       cal_fail
);

  logic ref_late, fb_late;

  assign #1000 ref_late = ref_clk;
  assign #1000 fb_late  = fb;

  pll_ctrl dut (.*);

endmodule
