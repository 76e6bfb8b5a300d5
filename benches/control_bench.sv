// Self-checking testbench of the conversion control around the converter model with its ideal core.

`timescale 1ns / 1ps

module control_bench;

  localparam real LSB = 1.2 / 256.0;
  localparam real HIGH_TIME = 4.0;         // 50 MHz, 20% high
  localparam real LOW_TIME = 16.0;
  localparam real TIME_LIMIT = 200000.0;   // ns

  real        vin, slope;
  logic       clk, rst_n, test_mode;
  logic [7:0] test_code;
  logic [7:0] data;
  logic       valid, decision, decision_valid;
  logic       boot = 1'b0, cal_we = 1'b0;
  logic [3:0] cal_addr = '0;
  logic [11:0] cal_wdata = '0;
  logic [11:0] cal_code;
  logic       cal_valid;

  hokan_model dut (
    .vin, .slope, .clk, .rst_n, .test_mode, .test_code, .boot, .cal_we, .cal_addr, .cal_wdata, .data, .valid,
    .decision, .decision_valid, .cal_code, .cal_valid
  );

  integer checks = 0;
  integer failures = 0;

  // CHECKING
  task automatic check(input bit pass, input string name, input string detail);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s at %0.1f ns: %s", name, $realtime, detail);
    end
  endtask

  // REFERENCE
  // Ideal core: the transition of code k lies at (k - 128) LSB and an input on it reads k - 1.
  function automatic logic [7:0] ideal_code(input real v);
    logic [7:0] code = 8'd0;
    for (int k = 1; k < 256; k++)
      if (v > (k - 128) * LSB)
        code = k[7:0];
    return code;
  endfunction

  function automatic real transition(input int code);
    return (code - 128) * LSB;
  endfunction

  function automatic int lowest_set_bit(input logic [7:0] code);
    for (int b = 0; b < 8; b++)
      if (code[b])
        return b;
    return 8;
  endfunction

  // DAC lines as a conversion decides bit b with the upper bits of code already taken. Group g
  // follows bit g + 1. A group below b tracks (p side rp low and rn high, n side likewise). After a
  // 1 the p side's VREFP half falls (p_rp high) and the n side's VREFN half rises (n_rn low), and
  // after a 0 the p side's VREFN half rises (p_rn low) and the n side's VREFP half falls (n_rp high).
  function automatic logic [27:0] lines_deciding(input logic [7:0] code, input int b);
    logic [6:0] p_rp, p_rn, n_rp, n_rn;
    for (int g = 0; g < 7; g++) begin
      if (g < b)
        {p_rp[g], p_rn[g], n_rp[g], n_rn[g]} = 4'b0101;
      else if (code[g + 1])
        {p_rp[g], p_rn[g], n_rp[g], n_rn[g]} = 4'b1100;
      else
        {p_rp[g], p_rn[g], n_rp[g], n_rn[g]} = 4'b0011;
    end
    return {p_rp, p_rn, n_rp, n_rn};
  endfunction

  localparam logic [27:0] TRACKING = {7'h00, 7'h7f, 7'h00, 7'h7f};

  function automatic logic [27:0] lines_seen();
    return {dut.analog.dac_p_rp, dut.analog.dac_p_rn, dut.analog.dac_n_rp, dut.analog.dac_n_rn};
  endfunction

  // CLOCK
  initial clk = 1'b0;
  always begin
    #(LOW_TIME) clk = 1'b1;
    #(HIGH_TIME) clk = 1'b0;
  end

  // FRAME TRACKING
  // position is c after the falling edge F(c), or -1 from reset until the frame counter runs.
  // Nothing is checked before the first reset, while every register is still unknown.
  bit     started = 0;
  integer position = -1;
  integer release_edges = 0;

  // Index 0 is the frame in progress and index 1 the frame that ended at the last F(9).
  bit         frame_tester [2];
  logic [7:0] frame_code [2];
  real        frame_vin [2];            // held at F(1)
  logic [7:0] frame_expected [2];
  event       advanced;

  integer tester_frames_seen = 0;     // frames that reached F(9)
  integer normal_frames_seen = 0;

  // Outputs registered at F(position), seen before the rising and before the next falling edge.
  task automatic check_outputs(input string edge_name);
    bit expect_trk, expect_valid, expect_decision_valid, expect_decision;
    int shown;

    if (position < 0) begin
      check(data === 8'd0 && valid === 1'b0 && decision === 1'b0 && decision_valid === 1'b0,
            "outputs_in_reset", $sformatf("%s: data %h valid %b decision %b decision_valid %b",
            edge_name, data, valid, decision, decision_valid));
      check(dut.analog.trk === 1'b1 && lines_seen() === TRACKING, "tracking_in_reset",
            $sformatf("%s: trk %b lines %h", edge_name, dut.analog.trk, lines_seen()));
      return;
    end

    shown = (position == 9) ? 1 : 0;
    expect_trk = (position == 9 || position == 0);
    expect_valid = (position == 9) && !frame_tester[shown];
    expect_decision_valid = frame_tester[shown] && (position >= 3);
    expect_decision = frame_vin[shown] > transition(frame_code[shown]);

    check(dut.analog.trk === expect_trk, "trk_sequence",
          $sformatf("%s of cycle %0d: trk %b, expected %b", edge_name, position, dut.analog.trk, expect_trk));
    check(valid === expect_valid, "valid_once_a_frame",
          $sformatf("%s of cycle %0d: valid %b, expected %b", edge_name, position, valid, expect_valid));
    if (expect_valid)
      check(data === frame_expected[shown], "conversion_code",
            $sformatf("%s: vin %0.6f V read %0d, expected %0d", edge_name, frame_vin[shown], data,
            frame_expected[shown]));
    check(decision_valid === expect_decision_valid, "decision_valid_pattern",
          $sformatf("%s of cycle %0d: decision_valid %b, expected %b", edge_name, position,
          decision_valid, expect_decision_valid));
    if (expect_decision_valid)
      check(decision === expect_decision, "tester_decision",
            $sformatf("%s of cycle %0d: code %0d vin %0.6f V decided %b, expected %b", edge_name,
            position, frame_code[shown], frame_vin[shown], decision, expect_decision));
  endtask

  always @(negedge clk) begin
    if (started)
      check_outputs("before falling edge");

    if (rst_n !== 1'b1) begin
      position = -1;
      release_edges = 0;
    end else if (position < 0) begin
      release_edges++;
      if (release_edges == 2) begin
        position = 0;
        frame_tester[0] = 1'b0;
        frame_code[0] = 8'd0;
      end
    end else begin
      position = (position + 1) % 10;
      if (position == 9) begin
        if (frame_tester[0])
          tester_frames_seen++;
        else
          normal_frames_seen++;
        frame_tester[1] = frame_tester[0];
        frame_code[1] = frame_code[0];
        frame_vin[1] = frame_vin[0];
        frame_expected[1] = frame_expected[0];
        frame_tester[0] = test_mode;
        frame_code[0] = test_code;
      end else if (position == 1) begin
        frame_vin[0] = vin;
        frame_expected[0] = ideal_code(vin);
      end
    end
    -> advanced;
  end

  // DAC lines at each latch edge: a conversion holds the bits decided so far, and a tester frame
  // holds the state of its code's transition for decisions 2 to 8.
  always @(posedge clk) begin
    if (started)
      check_outputs("before rising edge");
    if (position >= 1 && position <= 8) begin
      if (!frame_tester[0])
        check(lines_seen() === lines_deciding(frame_expected[0], 8 - position), "conversion_dac_lines",
              $sformatf("decision %0d of code %0d: lines %h, expected %h", position, frame_expected[0],
              lines_seen(), lines_deciding(frame_expected[0], 8 - position)));
      else if (position >= 2)
        check(lines_seen() === lines_deciding(frame_code[0], lowest_set_bit(frame_code[0])),
              "tester_dac_lines", $sformatf("decision %0d of code %0d: lines %h, expected %h",
              position, frame_code[0], lines_seen(),
              lines_deciding(frame_code[0], lowest_set_bit(frame_code[0]))));
    end
  end

  // EDGE SEQUENCE
  // Tracking ends on a falling edge, 40 ns after it started, against the tracking state of the DAC.
  // The first latch edge then comes a full low phase later, and eight latch edges fill the frame.
  real    last_fall = -1.0;
  real    trk_rose_at = -1.0;
  real    trk_fell_at = -1.0;
  integer latch_edges = 0;
  bit     whole_frame = 0;

  always @(negedge clk)
    last_fall = $realtime;

  always @(negedge dut.analog.trk) begin
    check($realtime == last_fall && position == 1, "tracking_ends_at_F1",
          $sformatf("trk fell at cycle %0d, last falling edge at %0.1f ns", position, last_fall));
    check(lines_seen() === TRACKING, "tracking_state_at_sampling",
          $sformatf("lines %h at the sampling edge", lines_seen()));
    if (trk_rose_at >= 0.0)
      check($realtime - trk_rose_at == 2.0 * (HIGH_TIME + LOW_TIME), "tracking_time",
            $sformatf("tracked for %0.1f ns", $realtime - trk_rose_at));
    trk_fell_at = $realtime;
    latch_edges = 0;
    whole_frame = 1;
  end

  always @(posedge dut.analog.clk)
    if (dut.analog.trk === 1'b0) begin
      latch_edges++;
      if (latch_edges == 1)
        check($realtime - trk_fell_at == LOW_TIME, "first_decision_after_low_phase",
              $sformatf("first latch edge %0.1f ns after the sampling edge", $realtime - trk_fell_at));
    end

  always @(posedge dut.analog.trk)
    if (rst_n === 1'b1) begin
      trk_rose_at = $realtime;
      if (whole_frame) begin
        check(latch_edges == 8, "eight_decisions", $sformatf("%0d latch edges while holding", latch_edges));
        check($realtime == last_fall && position == 9, "tracking_starts_at_F9",
              $sformatf("trk rose at cycle %0d", position));
      end
      whole_frame = 0;
    end

  // RESET
  // Assertion is asynchronous, so the outputs are checked a moment after rst_n falls.
  always @(negedge rst_n) begin
    started = 1;
    position = -1;
    release_edges = 0;
    trk_rose_at = -1.0;
    whole_frame = 0;
    #0.1;
    check_outputs("after reset assertion");
  end

  // STIMULUS
  // Waits for the falling edge that starts cycle p of a frame, then for offset ns within the cycle.
  task automatic at(input int p, input real offset);
    do @(advanced); while (position != p);
    #(offset);
  endtask

  integer normal_frames_run = 0;
  integer tester_frames_run = 0;
  bit     last_mode = 0;

  // One frame: pins before F(9), input during tracking.
  task automatic run_frame(input bit mode, input logic [7:0] code, input real v);
    at(8, 15.0);
    test_mode = mode;
    test_code = code;
    at(9, 5.0);
    vin = v;
    last_mode = mode;
    if (mode)
      tester_frames_run++;
    else
      normal_frames_run++;
  endtask

  // Normal frames carry a random test_code, which must have no effect.
  integer seed = 7;

  task automatic convert(input real v);
    run_frame(1'b0, $random(seed), v);
  endtask

  task automatic servo_pair(input logic [7:0] code, input real fraction);
    run_frame(1'b1, code, transition(code) + fraction * LSB);
    run_frame(1'b1, code, transition(code) - fraction * LSB);
  endtask

  // Pins change during cycle p of a frame (offset into the cycle) and must not act before the next frame.
  task automatic change_mid_frame(input bit mode_a, input logic [7:0] code_a, input bit mode_b,
                                  input logic [7:0] code_b, input int p, input real offset);
    run_frame(mode_a, code_a, transition(code_a) + 0.3 * LSB);
    if (p != 9)
      at(p, offset);
    else
      #(offset - 5.0);
    test_mode = mode_b;
    test_code = code_b;
    at(9, 5.0);
    vin = transition(code_b) - 0.3 * LSB;
    last_mode = mode_b;
    if (mode_b)
      tester_frames_run++;
    else
      normal_frames_run++;
  endtask

  // Reset asserted offset ns into cycle p of the frame last started, which is lost. The frame
  // after release converts v whatever test_mode reads.
  task automatic reset_at(input int p, input real offset, input real width, input real v,
                          input bit mode_after);
    at(p, offset);
    rst_n = 1'b0;
    if (last_mode)
      tester_frames_run--;
    else
      normal_frames_run--;
    test_mode = mode_after;
    vin = v;
    #(width);
    rst_n = 1'b1;
    last_mode = 0;
    normal_frames_run++;
  endtask

  logic [7:0] servo_codes [] = '{8'd1, 8'd64, 8'd127, 8'd128, 8'd129, 8'd192, 8'd255,
                                  8'd2, 8'd3, 8'd45, 8'd99, 8'd171, 8'd213, 8'd254};
  int         centres [] = '{0, 1, 5, 37, 64, 100, 127, 128, 129, 150, 191, 200, 250, 254, 255};
  int         transitions [] = '{1, 64, 77, 128, 129, 171, 192, 255};
  real        over_range [] = '{0.6, -0.6, 0.65, -0.65, 0.7, -0.7, 1.0, -1.0};

  initial begin
    rst_n = 1'b1;
    #1.0;
    rst_n = 1'b0;
    test_mode = 1'b0;
    test_code = 8'd0;
    slope = 0.0;
    vin = 0.3;
    #35.0;
    rst_n = 1'b1;
    normal_frames_run++;

    // NORMAL CONVERSIONS
    foreach (centres[i])
      convert(transition(centres[i]) + 0.5 * LSB);
    foreach (transitions[i]) begin
      convert(transition(transitions[i]) + 0.1 * LSB);
      convert(transition(transitions[i]) - 0.1 * LSB);
    end

    // TESTER MODE
    foreach (servo_codes[i]) begin
      servo_pair(servo_codes[i], 0.25);
      servo_pair(servo_codes[i], 0.05);
    end
    servo_pair(8'd1, 0.3);
    servo_pair(8'd255, 0.3);
    servo_pair(8'd1, 0.3);
    convert(transition(8'd90) + 0.5 * LSB);
    servo_pair(8'd160, 0.3);

    // PINS CHANGED MID-FRAME
    for (int p = 0; p < 10; p++) begin
      change_mid_frame(1'b1, 8'd192, 1'b1, 8'd65, p, 5.0);
      change_mid_frame(1'b1, 8'd33, 1'b0, 8'd200, p, 15.0);
      change_mid_frame(1'b0, 8'd7, 1'b1, 8'd128, p, 5.0);
    end

    // RESET MID-FRAME
    run_frame(1'b0, 8'd0, transition(8'd40) + 0.5 * LSB);
    reset_at(5, 15.0, 50.0, transition(8'd220) + 0.5 * LSB, 1'b0);
    convert(transition(8'd17) + 0.5 * LSB);
    run_frame(1'b1, 8'd96, transition(8'd96) + 0.2 * LSB);
    reset_at(4, 13.0, 30.0, transition(8'd131) - 0.4 * LSB, 1'b1);
    run_frame(1'b1, 8'd96, transition(8'd96) - 0.2 * LSB);
    servo_pair(8'd96, 0.2);
    reset_at(0, 4.0, 71.0, transition(8'd3) + 0.5 * LSB, 1'b0);
    convert(transition(8'd252) + 0.5 * LSB);

    // OVER-RANGE INPUTS
    foreach (over_range[i])
      convert(over_range[i]);

    // Let the last frame finish.
    at(9, 5.0);
    at(0, 5.0);

    check(normal_frames_seen == normal_frames_run, "every_conversion_checked",
          $sformatf("%0d conversions checked of %0d", normal_frames_seen, normal_frames_run));
    check(tester_frames_seen == tester_frames_run, "every_tester_frame_checked",
          $sformatf("%0d tester frames checked of %0d", tester_frames_seen, tester_frames_run));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // TIME LIMIT
  // A bench that hangs prints no failures line, so it cannot pass.
  initial begin
    #(TIME_LIMIT);
    $display("control_bench: time limit of %0.0f ns reached", TIME_LIMIT);
    $fatal(1);
  end

endmodule
