// Reset test of the conversion control: every output bit must be known once reset is released.

`timescale 1ns / 1ps

module control_reset;

  localparam real HIGH_TIME = 4.0;         // 50 MHz, 20% high
  localparam real LOW_TIME = 16.0;
  localparam real RELEASE_AT = 105.0;      // ns, between two clock edges
  localparam int  FRAMES = 40;
  localparam int  OUTPUT_BITS = 54;

  logic       clk, rst_n, cmp, test_mode;
  logic [7:0] test_code;
  logic       trk;
  logic [6:0] dac_p_rp, dac_p_rn, dac_n_rp, dac_n_rn;
  logic [7:0] data;
  logic       valid, decision, decision_valid;
  logic       boot, cal_we, sample_boot;
  logic [3:0] cal_addr;
  logic [11:0] cal_wdata;
  logic [11:0] cal_code;
  logic       cal_valid;

  sar_control control (
    .clk, .rst_n, .cmp, .test_mode, .test_code, .boot, .cal_we, .cal_addr, .cal_wdata, .trk, .sample_boot,
    .dac_p_rp, .dac_p_rn, .dac_n_rp, .dac_n_rn, .data, .valid, .decision, .decision_valid, .cal_code, .cal_valid
  );

  integer seed = 11;
  integer unknowns = 0;
  integer samples = 0;
  bit     released = 0;

  // CLOCK
  initial clk = 1'b0;
  always begin
    #(LOW_TIME) clk = 1'b1;
    #(HIGH_TIME) clk = 1'b0;
  end

  // RESET AND INPUTS
  // Inputs stay unknown for the whole of reset, so the reset state cannot lean on them.
  initial begin
    rst_n = 1'b0;
    cmp = 1'bx;
    test_mode = 1'bx;
    test_code = 8'bx;
    boot = 1'bx;
    cal_we = 1'bx;
    cal_addr = 4'bx;
    cal_wdata = 12'bx;
    #(RELEASE_AT);
    rst_n = 1'b1;
    cmp = 1'b0;
    test_mode = 1'b0;
    test_code = 8'd0;
    boot = 1'b0;
    cal_we = 1'b0;
    cal_addr = 4'd0;
    cal_wdata = 12'd0;
    released = 1;
  end

  // The comparator answers shortly after each rising edge, and the tester, mode and register pins
  // wander at random after each falling edge.
  always @(posedge clk)
    if (released) begin
      cmp <= #1 $random(seed);
      if (($random(seed) & 7) == 0)
        test_mode <= #3 ~test_mode;
      test_code <= #3 $random(seed);
    end

  always @(negedge clk)
    if (released) begin
      boot <= #2 $random(seed);
      cal_we <= #2 ($random(seed) & 3) == 0;
      cal_addr <= #2 $random(seed);
      cal_wdata <= #2 $random(seed);
    end

  // COUNTING
  function automatic int unknown_bits(input logic [OUTPUT_BITS - 1:0] bits);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        count++;
    return count;
  endfunction

  always @(clk)
    if (released) begin
      samples++;
      unknowns += unknown_bits({trk, dac_p_rp, dac_p_rn, dac_n_rp, dac_n_rn, data, valid, decision,
                                decision_valid, sample_boot, cal_code, cal_valid});
    end

  initial begin
    #(RELEASE_AT + FRAMES * 10.0 * (HIGH_TIME + LOW_TIME));
    if (samples != FRAMES * 20)
      $fatal(1, "control_reset: %0d clock edges sampled, expected %0d", samples, FRAMES * 20);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
