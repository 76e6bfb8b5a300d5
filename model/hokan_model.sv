// Converter model: the conversion control around the real-number analog core.

`timescale 1ns / 1ps

module hokan_model (
  input  real        vin,
  input  real        slope,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic [7:0] test_code,
  input  logic       boot,
  input  logic       cal_we,
  input  logic [3:0] cal_addr,
  input  logic [11:0] cal_wdata,
  output logic [7:0] data,
  output logic       valid,
  output logic       decision,
  output logic       decision_valid,
  output logic [11:0] cal_code,
  output logic       cal_valid
);

  logic       cmp, trk, sample_boot;
  logic [6:0] dac_p_rp, dac_p_rn, dac_n_rp, dac_n_rn;

  hokan_analog_model analog (
    .vin, .slope, .clk, .trk, .dac_p_rp, .dac_p_rn, .dac_n_rp, .dac_n_rn, .cmp
  );

  sar_control control (
    .clk, .rst_n, .cmp, .test_mode, .test_code, .boot, .cal_we, .cal_addr, .cal_wdata, .trk, .sample_boot,
    .dac_p_rp, .dac_p_rn, .dac_n_rp, .dac_n_rn, .data, .valid, .decision, .decision_valid, .cal_code, .cal_valid
  );

endmodule
