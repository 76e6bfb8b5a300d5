// Self-checking testbench of the conversion control around the converter model with its ideal core.

`timescale 1ns / 1ps

module control_bench;

  localparam real LSB = 1.2 / 256.0;
  localparam real HIGH_TIME = 4.0;         // 50 MHz, 20% high
  localparam real LOW_TIME = 16.0;
  localparam int  CYCLE_LIMIT = 12000;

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

  // CALIBRATION REFERENCE
  // The bank as written, in 1/16 LSB, updated on the falling edge that takes each write.
  logic signed [7:0] offset_set;
  logic signed [5:0] down_set [7];
  logic signed [5:0] up_set [7];

  // Unsaturated sum for the decisions of a code: bit g + 1 is group g's decision, bit 0 the last.
  function automatic int calibrated_sum(input logic [7:0] code);
    int sum = 2048 + offset_set;
    for (int g = 0; g < 7; g++)
      if (code[g + 1])
        sum += (16 << g) + up_set[g];
      else
        sum -= (16 << g) + down_set[g];
    return sum + (code[0] ? 8 : -8);
  endfunction

  function automatic logic [11:0] saturated(input int sum);
    if (sum < 0)
      return 12'd0;
    if (sum > 4095)
      return 12'd4095;
    return sum[11:0];
  endfunction

  function automatic void clear_bank();
    offset_set = '0;
    for (int g = 0; g < 7; g++) begin
      down_set[g] = '0;
      up_set[g] = '0;
    end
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
  bit         frame_written [2];        // a register was written from F(1) to F(9)
  bit         frame_counted [2];        // index 1 holds a frame that ran since reset
  int         cal_expected;             // unsaturated sum of the frame shown at valid
  bit         boot_taken = 0;           // boot as the last frame started tracking
  event       advanced;

  integer tester_frames_seen = 0;     // frames that reached F(9)
  integer normal_frames_seen = 0;
  integer cycles = 0;
  integer writes_in_frame = 0;        // register writes taken from F(1) to F(9)
  integer frames_invalidated = 0;     // conversions whose cal_valid was expected low for a write
  integer saturated_high = 0;
  integer saturated_low = 0;

  // Outputs registered at F(position), seen before the rising and before the next falling edge.
  task automatic check_outputs(input string edge_name);
    bit expect_trk, expect_valid, expect_decision_valid, expect_decision, expect_cal_valid;
    int shown;

    if (position < 0) begin
      check(data === 8'd0 && valid === 1'b0 && decision === 1'b0 && decision_valid === 1'b0,
            "outputs_in_reset", $sformatf("%s: data %h valid %b decision %b decision_valid %b",
            edge_name, data, valid, decision, decision_valid));
      check(cal_code === 12'd0 && cal_valid === 1'b0 && dut.control.sample_boot === 1'b0,
            "calibration_outputs_in_reset", $sformatf("%s: cal_code %h cal_valid %b sample_boot %b",
            edge_name, cal_code, cal_valid, dut.control.sample_boot));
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
    // The calibrated result follows valid by one cycle, unless the bank was written meanwhile.
    expect_cal_valid = (position == 0) && frame_counted[1] && !frame_tester[1] && !frame_written[1];
    check(cal_valid === expect_cal_valid, "cal_valid_once_a_frame",
          $sformatf("%s of cycle %0d: cal_valid %b, expected %b", edge_name, position, cal_valid,
          expect_cal_valid));
    if (expect_valid && valid === 1'b1 && edge_name == "before rising edge")
      cal_expected = calibrated_sum(data);
    if (expect_cal_valid)
      check(cal_code === saturated(cal_expected), "calibrated_code",
            $sformatf("%s: data %0d cal_code %0d, expected %0d from a sum of %0d", edge_name, data,
            cal_code, saturated(cal_expected), cal_expected));
    check(dut.control.sample_boot === boot_taken, "boot_taken_at_frame_start",
          $sformatf("%s of cycle %0d: sample_boot %b, expected %b", edge_name, position,
          dut.control.sample_boot, boot_taken));

    check(decision_valid === expect_decision_valid, "decision_valid_pattern",
          $sformatf("%s of cycle %0d: decision_valid %b, expected %b", edge_name, position,
          decision_valid, expect_decision_valid));
    if (expect_decision_valid)
      check(decision === expect_decision, "tester_decision",
            $sformatf("%s of cycle %0d: code %0d vin %0.6f V decided %b, expected %b", edge_name,
            position, frame_code[shown], frame_vin[shown], decision, expect_decision));
  endtask

  always @(negedge clk) begin
    bit writing;

    cycles++;
    if (started)
      check_outputs("before falling edge");

    // A write is taken on this edge; address 15 holds no register.
    writing = rst_n === 1'b1 && position >= 0 && cal_we === 1'b1 && cal_addr !== 4'd15;
    if (writing) begin
      if (cal_addr == 4'd0)
        offset_set = cal_wdata[7:0];
      else if (cal_addr <= 4'd7)
        down_set[cal_addr - 1] = cal_wdata[5:0];
      else
        up_set[cal_addr - 8] = cal_wdata[5:0];
    end

    if (rst_n !== 1'b1) begin
      position = -1;
      release_edges = 0;
    end else if (position < 0) begin
      release_edges++;
      if (release_edges == 2) begin
        position = 0;
        frame_tester[0] = 1'b0;
        frame_code[0] = 8'd0;
        frame_written[0] = 1'b0;
      end
    end else begin
      position = (position + 1) % 10;
      if (writing && position != 0) begin
        frame_written[0] = 1'b1;
        writes_in_frame++;
      end
      if (position == 9) begin
        if (frame_tester[0])
          tester_frames_seen++;
        else
          normal_frames_seen++;
        if (!frame_tester[0] && frame_written[0])
          frames_invalidated++;
        frame_tester[1] = frame_tester[0];
        frame_code[1] = frame_code[0];
        frame_vin[1] = frame_vin[0];
        frame_expected[1] = frame_expected[0];
        frame_written[1] = frame_written[0];
        frame_counted[1] = 1'b1;
        frame_tester[0] = test_mode;
        frame_code[0] = test_code;
        frame_written[0] = 1'b0;
        boot_taken = boot;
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

  // BOOT
  // sample_boot moves only as a frame starts tracking, with trk.
  always @(dut.control.sample_boot)
    if (rst_n === 1'b1 && started)
      check($realtime == last_fall && position == 9 && dut.analog.trk === 1'b1, "boot_moves_at_F9",
            $sformatf("sample_boot became %b at cycle %0d", dut.control.sample_boot, position));

  // cal_code moves only with a result, one falling edge after valid rose.
  always @(cal_code)
    if (rst_n === 1'b1 && started)
      check($realtime == last_fall && position == 0, "cal_code_moves_with_result",
            $sformatf("cal_code became %0d at cycle %0d", cal_code, position));

  // SATURATION
  // Counted at each calibrated result, so that the range ends are known to have been reached.
  // Near the ends the result must stay within 16 LSB of the input, which no wrap of the sum can do.
  bit checking_ends = 0;

  always @(posedge cal_valid) begin
    real ideal;
    if (cal_expected > 4095)
      saturated_high++;
    if (cal_expected < 0)
      saturated_low++;
    if (checking_ends && frame_vin[1] * frame_vin[1] > 0.25) begin
      ideal = 16.0 * (frame_vin[1] / LSB + 128.0);
      ideal = (ideal < 0.0) ? 0.0 : (ideal > 4095.0) ? 4095.0 : ideal;
      check(cal_code - ideal < 256.0 && ideal - cal_code < 256.0, "no_wrap_at_the_ends",
            $sformatf("input %0.2f LSB read cal_code %0d", frame_vin[1] / LSB, cal_code));
    end
  end

  // RESET
  // Assertion is asynchronous, so the outputs are checked a moment after rst_n falls.
  always @(negedge rst_n) begin
    started = 1;
    position = -1;
    release_edges = 0;
    trk_rose_at = -1.0;
    whole_frame = 0;
    frame_counted[1] = 1'b0;
    boot_taken = 0;
    clear_bank();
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

  // REGISTER PORT
  // cal_we is held for one cycle from just after a falling edge, so the next falling edge takes the
  // write. Unused data bits, and the port while cal_we is low, carry noise that must change nothing.
  task automatic write_register(input logic [3:0] address, input int value);
    cal_we = 1'b1;
    cal_addr = address;
    cal_wdata = $random(seed);
    if (address == 4'd0)
      cal_wdata[7:0] = value;
    else
      cal_wdata[5:0] = value;
    @(advanced) #2.0;
    cal_we = 1'b0;
    cal_addr = $random(seed);
    cal_wdata = $random(seed);
  endtask

  task automatic write_at(input int p, input logic [3:0] address, input int value);
    at(p, 2.0);
    write_register(address, value);
  endtask

  // The whole bank, written on 15 falling edges from F(1) of the next frame.
  logic signed [7:0] bank_offset;
  logic signed [5:0] bank_down [7];
  logic signed [5:0] bank_up [7];

  task automatic write_bank();
    at(0, 2.0);
    write_register(4'd0, bank_offset);
    for (int g = 0; g < 7; g++)
      write_register(4'(1 + g), bank_down[g]);
    for (int g = 0; g < 7; g++)
      write_register(4'(8 + g), bank_up[g]);
  endtask

  // A step off its weight by a fraction, in 1/16 LSB, rounded and clipped to the register.
  function automatic int step_off(input int g, input real fraction);
    int steps = $rtoi(16.0 * (2.0 ** g) * fraction + (fraction < 0.0 ? -0.5 : 0.5));
    return (steps > 31) ? 31 : (steps < -32) ? -32 : steps;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Register written before frame A's sum starts, seen in A, and written back before frame C.
  // effect_a and effect_b are what the register adds to the result of A and of B.
  task automatic register_effect(input logic [3:0] address, input int value, input logic [7:0] code_a,
                                 input int effect_a, input logic [7:0] code_b, input int effect_b);
    convert(transition(code_a) + 0.5 * LSB);
    write_register(address, value);
    convert(transition(code_b) + 0.5 * LSB);
    at(0, 2.0);
    check(cal_valid === 1'b1 && data === code_a && $signed({1'b0, cal_code}) - (16 * code_a + 8) == effect_a,
          "register_effect", $sformatf("address %0d value %0d: code %0d gave cal_code %0d, expected %0d",
          address, value, data, cal_code, 16 * code_a + 8 + effect_a));
    convert(transition(8'd100) + 0.5 * LSB);
    write_register(address, 0);
    check(cal_valid === 1'b1 && data === code_b && $signed({1'b0, cal_code}) - (16 * code_b + 8) == effect_b,
          "register_effect", $sformatf("address %0d value %0d: code %0d gave cal_code %0d, expected %0d",
          address, value, data, cal_code, 16 * code_b + 8 + effect_b));
  endtask

  task automatic set_boot(input int p, input real offset, input bit value);
    at(p, offset);
    boot = value;
  endtask

  logic [7:0] servo_codes [] = '{8'd1, 8'd64, 8'd127, 8'd128, 8'd129, 8'd192, 8'd255,
                                  8'd2, 8'd3, 8'd45, 8'd99, 8'd171, 8'd213, 8'd254};
  int         centres [] = '{0, 1, 5, 37, 64, 100, 127, 128, 129, 150, 191, 200, 250, 254, 255};
  int         transitions [] = '{1, 64, 77, 128, 129, 171, 192, 255};
  real        over_range [] = '{0.6, -0.6, 0.65, -0.65, 0.7, -0.7, 1.0, -1.0};
  int         end_offsets [] = '{64, -64};
  real        boot_offsets [] = '{5.0, 17.0};
  integer     invalidated;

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

    // EACH REGISTER
    // A step register acts only on decisions in its own direction: group g's down half, which takes
    // its deviation away, when bit g + 1 of the code is 0, and its up half when it is 1.
    register_effect(4'd0, 93, 8'd100, 93, 8'd156, 93);
    register_effect(4'd0, -77, 8'd30, -77, 8'd230, -77);
    for (int g = 0; g < 7; g++) begin
      register_effect(4'(1 + g), 30 - 2 * g, 8'haa & ~(8'd2 << g), 2 * g - 30, 8'h55 | (8'd2 << g), 0);
      register_effect(4'(8 + g), 2 * g - 31, 8'h55 | (8'd2 << g), 2 * g - 31, 8'haa & ~(8'd2 << g), 0);
    end

    // WRITES DURING A CONVERSION
    // A write taken from F(1) to F(9) drops cal_valid for that frame alone, and the next frame uses
    // the new value. A write at F(10), or to address 15, invalidates nothing.
    invalidated = frames_invalidated;
    for (int p = 0; p < 10; p++) begin
      convert(uniform(-0.6, 0.6));
      fork
        write_at(p, 4'($unsigned($random(seed)) % 15), $random(seed));
      join_none
      convert(uniform(-0.6, 0.6));
      convert(uniform(-0.6, 0.6));
    end
    convert(uniform(-0.6, 0.6));
    fork
      write_at(4, 4'd15, $random(seed));
    join_none
    convert(uniform(-0.6, 0.6));
    convert(uniform(-0.6, 0.6));
    check(frames_invalidated - invalidated == 9, "write_invalidates_its_frame",
          $sformatf("%0d frames invalidated by 9 writes in conversion", frames_invalidated - invalidated));

    // RANDOM REGISTER SETS
    // Random inputs a little beyond full scale, boot at random and a tester frame now and then.
    for (int set = 0; set < 24; set++) begin
      bank_offset = $random(seed);
      foreach (bank_down[g]) begin
        bank_down[g] = $random(seed);
        bank_up[g] = $random(seed);
      end
      fork
        write_bank();
      join_none
      for (int i = 0; i < 14; i++) begin
        boot = $random(seed);
        if (($random(seed) & 7) == 0)
          run_frame(1'b1, $random(seed), uniform(-0.6, 0.6));
        else
          convert(uniform(-0.62, 0.62));
      end
    end

    // RANGE ENDS
    // Every step 2% off its weight in one direction or the other, offsets of +4 and -4 LSB, and
    // inputs within full scale +-4 LSB at both ends.
    checking_ends = 1;
    foreach (end_offsets[o])
      for (int sign = 0; sign < 4; sign++) begin
        bank_offset = end_offsets[o];
        foreach (bank_down[g]) begin
          bank_down[g] = step_off(g, (sign & 1) ? -0.02 : 0.02);
          bank_up[g] = step_off(g, (sign & 2) ? -0.02 : 0.02);
        end
        fork
          write_bank();
        join_none
        convert(0.0);
        convert(0.0);
        for (int k = -8; k < 8; k++) begin
          convert(0.6 + (k + 0.5) * 0.5 * LSB);
          convert(-0.6 + (k + 0.5) * 0.5 * LSB);
        end
      end
    convert(0.0);
    checking_ends = 0;

    // BOOT
    // boot changes at every point of a frame, in the low phase and in the high phase.
    for (int p = 0; p < 10; p++)
      foreach (boot_offsets[o]) begin
        convert(uniform(-0.6, 0.6));
        fork
          set_boot(p, boot_offsets[o], !boot);
        join_none
        convert(uniform(-0.6, 0.6));
        convert(uniform(-0.6, 0.6));
      end

    // RESET WITH A WRITTEN BANK
    bank_offset = -100;
    foreach (bank_down[g]) begin
      bank_down[g] = 25;
      bank_up[g] = -25;
    end
    fork
      write_bank();
    join_none
    repeat (3)
      convert(uniform(-0.6, 0.6));
    reset_at(6, 3.0, 40.0, transition(8'd77) + 0.5 * LSB, 1'b0);
    repeat (3)
      convert(uniform(-0.6, 0.6));

    // Let the last frame finish.
    at(9, 5.0);
    at(0, 5.0);

    check(saturated_high > 0 && saturated_low > 0, "both_ends_saturated",
          $sformatf("%0d results saturated high and %0d low", saturated_high, saturated_low));

    check(normal_frames_seen == normal_frames_run, "every_conversion_checked",
          $sformatf("%0d conversions checked of %0d", normal_frames_seen, normal_frames_run));
    check(tester_frames_seen == tester_frames_run, "every_tester_frame_checked",
          $sformatf("%0d tester frames checked of %0d", tester_frames_seen, tester_frames_run));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // CYCLE LIMIT
  // A bench that hangs stops here, and its unfinished run counts as a failure.
  initial begin
    repeat (CYCLE_LIMIT) @(negedge clk);
    check(1'b0, "cycle_limit", $sformatf("stimulus unfinished after %0d cycles", CYCLE_LIMIT));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
