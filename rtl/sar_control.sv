// Conversion control of the SAR converter and its tester mode, clocked on the falling edge of clk.

`timescale 1ns / 1ps

module sar_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       test_mode,
  input  logic [7:0] test_code,
  input  logic       boot,
  input  logic       cal_we,
  input  logic [3:0] cal_addr,
  input  logic [11:0] cal_wdata,
  output logic       trk,
  output logic       sample_boot,
  output logic [6:0] dac_p_rp,
  output logic [6:0] dac_p_rn,
  output logic [6:0] dac_n_rp,
  output logic [6:0] dac_n_rn,
  output logic [7:0] data,
  output logic       valid,
  output logic       decision,
  output logic       decision_valid,
  output logic [11:0] cal_code,
  output logic       cal_valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd9;
  localparam logic [3:0] FRAME_START = 4'd8;   // tracking starts at the next falling edge

  logic [1:0] reset_sync;
  logic       reset_n;                 // asynchronous assert, synchronous release
  logic [3:0] cycle;                   // equals c after F(c)
  logic       deciding;                // cycles 1 to 7, one group switches
  logic [2:0] group;
  logic       tester;                  // this frame is a tester frame
  logic [7:0] code;                    // test_code of this frame
  logic [6:0] switched;                // groups above the lowest set bit of code
  logic [6:0] conv_rp, conv_rn;        // conversion state
  logic [6:0] test_rp, test_rn;        // tester state
  logic signed [7:0] cal_offset;       // 1/16 LSB
  logic signed [5:0] cal_down [7];     // deviation of each group's falling step, 1/16 LSB
  logic signed [5:0] cal_up [7];       // deviation of each group's rising step, 1/16 LSB
  logic       write_enable;            // latched while clk is high
  logic       write_clock;             // falls only on edges that take a write
  logic [14:0] bank_clock;             // gated, one a register
  logic signed [13:0] result;          // input estimate at the centre of its bin, 1/16 LSB
  logic       result_enable;           // latched while clk is high
  logic       result_clock;
  logic       writing;
  logic       written;                 // a register was written during this frame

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
      trk <= (cycle == FRAME_START) || (cycle == LAST_CYCLE);

  // FRAME MODE
  // Pins are taken only as tracking starts; the frame that follows reset is a conversion.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      tester      <= 1'b0;
      code        <= '0;
      sample_boot <= 1'b0;
    end else if (cycle == FRAME_START) begin
      tester      <= test_mode;
      code        <= test_code;
      sample_boot <= boot;
    end

  // CONVERSION
  // Decision k is registered at F(k+1) while cycle still reads k, and moves group 7-k.
  assign deciding = (cycle >= 4'd1) && (cycle <= 4'd7);
  assign group    = 3'd7 - cycle[2:0];

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      conv_rp <= '0;
      conv_rn <= '1;
    end else if (cycle == FRAME_START) begin
      conv_rp <= '0;
      conv_rn <= '1;
    end else if (deciding && !tester) begin
      if (cmp)
        conv_rp[group] <= 1'b1;
      else
        conv_rn[group] <= 1'b0;
    end

  // TESTER STATE
  // Group g carries bit g+1 of the code. Groups above the lowest set bit take the code and the
  // others keep their tracking state, which a conversion has when it decides that transition.
  // Code 0 has no transition and leaves every group tracking.
  always_comb
    for (int g = 0; g < 7; g++)
      switched[g] = |(code & ((8'd2 << g) - 8'd1));

  // The tester state is applied at R(1), with the first decision, and removed at R(9). Applied at
  // the sampling edge it would race the sampling switch, which opens a few hundred ps after trk.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_rp <= '0;
      test_rn <= '1;
    end else if (tester && cycle == 4'd1) begin
      test_rp <= switched & code[7:1];
      test_rn <= ~(switched & ~code[7:1]);
    end else if (cycle == LAST_CYCLE) begin
      test_rp <= '0;
      test_rn <= '1;
    end

  // DAC LINES
  // Each state sits at tracking while the other acts, so an OR and an AND merge them without a select.
  assign dac_p_rp = conv_rp | test_rp;
  assign dac_p_rn = conv_rn & test_rn;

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
      valid <= (cycle == FRAME_START) && !tester;
      if (cycle == FRAME_START && !tester)
        data <= {conv_rp, cmp};
    end

  // DECISION STREAM
  // The first decision of a tester frame is taken before the tester state settles, so it is marked invalid.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      decision       <= 1'b0;
      decision_valid <= 1'b0;
    end else begin
      if (cycle >= 4'd1 && cycle <= FRAME_START)
        decision <= cmp;
      decision_valid <= tester && (cycle >= 4'd2) && (cycle <= FRAME_START);
    end

  // CALIBRATION BANK
  // The bank's clocks are gated in two levels, so that it draws no clock power between writes and
  // clk drives one latch and one gate for all of it. The write clock falls only on a falling edge
  // that takes a write, and each register's clock only with it. Each enable is latched while its
  // clock is high, so no gated clock can fall except with clk.
  always_latch
    if (clk)
      write_enable = cal_we;
  assign write_clock = clk | ~write_enable;

  for (genvar index = 0; index < 15; index++) begin : bank_gate
    logic enable_latched;
    always_latch
      if (write_clock)
        enable_latched = cal_addr == 4'(index);
    assign bank_clock[index] = write_clock | ~enable_latched;
  end

  always_ff @(negedge bank_clock[0] or negedge reset_n)
    if (!reset_n)
      cal_offset <= '0;
    else
      cal_offset <= cal_wdata[7:0];

  for (genvar g = 0; g < 7; g++) begin : bank_steps
    always_ff @(negedge bank_clock[1 + g] or negedge reset_n)
      if (!reset_n)
        cal_down[g] <= '0;
      else
        cal_down[g] <= cal_wdata[5:0];

    always_ff @(negedge bank_clock[8 + g] or negedge reset_n)
      if (!reset_n)
        cal_up[g] <= '0;
      else
        cal_up[g] <= cal_wdata[5:0];
  end

  // CALIBRATED SUM
  // The nominal weights of a code r sum to 16r + 8 with the last half LSB, so only the offset and
  // the deviation of each group's step in its direction are added. The sum reads data and the bank,
  // which change once a frame at most, so it settles once a frame and draws no power between
  // results. It is written as one sum of selected terms, which synthesis maps to one carry-save tree,
  // so that it settles within a cycle of data; a chain of conditional adds ripples through all seven.
  always_comb begin
    result = 14'({data, 4'b1000}) + 14'(cal_offset);
    for (int g = 0; g < 7; g++)
      result = result + (data[g + 1] ? 14'(cal_up[g]) : -14'(cal_down[g]));
  end

  // Address 15 holds no register, so a write there leaves the result valid.
  assign writing = cal_we && cal_addr != 4'd15;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      written <= 1'b0;
    else if (cycle == 4'd0)
      written <= writing;
    else
      written <= written || writing;

  // CALIBRATED RESULT
  // valid is high for the cycle after a conversion's result is registered. The 14-bit sum
  // saturates into the 12 bits of cal_code, whose clock is gated by valid.
  always_latch
    if (clk)
      result_enable = valid;
  assign result_clock = clk | ~result_enable;

  always_ff @(negedge result_clock or negedge reset_n)
    if (!reset_n)
      cal_code <= '0;
    else if (result < 0)
      cal_code <= '0;
    else if (result > 14'sd4095)
      cal_code <= 12'd4095;
    else
      cal_code <= 12'(result);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      cal_valid <= 1'b0;
    else
      cal_valid <= valid && !written;

endmodule
