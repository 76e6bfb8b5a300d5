// Conversion control of the SAR converter, clocked on the falling edge of clk.

`timescale 1ns / 1ps

module sar_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       trk,
  output logic [6:0] dac_p_rp,
  output logic [6:0] dac_p_rn,
  output logic [6:0] dac_n_rp,
  output logic [6:0] dac_n_rn,
  output logic [7:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd9;

  logic [1:0] reset_sync;
  logic       reset_n;                 // asynchronous assert, synchronous release
  logic [3:0] cycle;                   // equals c after F(c)
  logic       deciding;                // cycles 1 to 7, one group switches
  logic [2:0] group;

  // RESET SYNCHRONISER
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // FRAME COUNTER
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      cycle <= 4'd0;
    else if (cycle == LAST_CYCLE)
      cycle <= 4'd0;
    else
      cycle <= cycle + 4'd1;

  // TRACKING
  // Tracking ends at F(1) and restarts at F(9), when the last decision is taken.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      trk <= 1'b1;
    else
      trk <= (cycle == 4'd8) || (cycle == LAST_CYCLE);

  // DAC SWITCHING
  // Decision k is registered at F(k+1) while cycle still reads k, and moves group 7-k.
  assign deciding = (cycle >= 4'd1) && (cycle <= 4'd7);
  assign group    = 3'd7 - cycle[2:0];

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      dac_p_rp <= '0;
      dac_p_rn <= '1;
    end else if (cycle == 4'd8) begin
      dac_p_rp <= '0;
      dac_p_rn <= '1;
    end else if (deciding) begin
      if (cmp)
        dac_p_rp[group] <= 1'b1;
      else
        dac_p_rn[group] <= 1'b0;
    end

  // The n side always moves opposite to the p side of the same group.
  assign dac_n_rp = ~dac_p_rn;
  assign dac_n_rn = ~dac_p_rp;

  // RESULT
  // The p-side rp lines hold the first seven bits, so only the last decision is added here.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      data  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= (cycle == 4'd8);
      if (cycle == 4'd8)
        data <= {dac_p_rp, cmp};
    end

endmodule
