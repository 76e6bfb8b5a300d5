// Model runs: coherent sine, slow ramp, tester-mode servo, the eight DC inputs and the calibration writes.

`timescale 1ns / 1ps

module model_bench;

  localparam real LSB = 1.2 / 256.0;
  localparam real PI = 3.14159265358979;
  localparam real RATE = 5.0e6;
  localparam int SINE_POINTS = 4096;
  localparam int SINE_BIN = 2039;              // near Nyquist, prime to the record
  localparam real SINE_AMPLITUDE = 0.57;       // differential, -0.45 dBFS
  localparam int RAMP_STEPS = 128;             // per LSB
  localparam real RAMP_START = -0.6 - 2 * LSB;
  localparam real RAMP_STOP = 0.6 + 2 * LSB;
  localparam int SERVO_STEPS = 16;

  real        vin = 0.0, slope = 0.0;
  logic       clk = 1'b1, rst_n = 1'b0, test_mode = 1'b0;
  logic [7:0] test_code = '0;
  logic [7:0] data;
  logic       valid, decision, decision_valid;
  logic       boot = 1'b0, cal_we = 1'b0;
  logic [3:0] cal_addr = '0;
  logic [11:0] cal_wdata = '0;
  logic [11:0] cal_code;
  logic       cal_valid;

  hokan_model dut (.vin, .slope, .clk, .rst_n, .test_mode, .test_code, .boot, .cal_we, .cal_addr, .cal_wdata,
                   .data, .valid, .decision, .decision_valid, .cal_code, .cal_valid);

  // 4 ns high, 16 ns low, as the bench clock of the converter.
  localparam real HIGH_TIME = 4.0;
  always begin
    #(HIGH_TIME) clk = 1'b0;
    #(20.0 - HIGH_TIME) clk = 1'b1;
  end

  // SINE SOURCE
  // At each rising edge the input is set to its value at the next falling edge, where the
  // model samples it.
  logic sine_on = 1'b0;
  always @(posedge clk)
    if (sine_on) begin
      real phase;
      phase = 2.0 * PI * SINE_BIN * RATE / SINE_POINTS * ($realtime + HIGH_TIME) * 1.0e-9;
      vin   = SINE_AMPLITUDE * $sin(phase);
      slope = SINE_AMPLITUDE * 2.0 * PI * SINE_BIN * RATE / SINE_POINTS * 1.0e-9 * $cos(phase);
    end

  // DECISION STREAM
  int ones = 0, votes = 0;
  always @(negedge clk) begin
    #1;
    if (decision_valid) begin
      ones  += decision;
      votes += 1;
    end
  end

  // FRAMES
  // Pins set in a frame take effect at the next frame start; the input is sampled in this frame.
  // At a frame start the outputs of the frame just ended are read.
  task automatic next_frame();
    @(posedge dut.trk);
    #2;
  endtask

  task automatic take_decisions(output int frame_ones, output int frame_votes);
    frame_ones  = ones;
    frame_votes = votes;
    ones  = 0;
    votes = 0;
  endtask

  task automatic expect_code(output int code);
    if (!valid)
      $fatal(1, "model_bench: no conversion result at %0t", $realtime);
    code = data;
  endtask

  // RUNS
  string out;
  integer file;

  task automatic run_sine();
    int code;
    file = $fopen({out, "/sine_codes.txt"}, "w");
    sine_on = 1'b1;
    next_frame();
    next_frame();
    for (int n = 0; n < SINE_POINTS; n++) begin
      next_frame();
      expect_code(code);
      $fdisplay(file, "%0d", code);
    end
    sine_on = 1'b0;
    slope = 0.0;
    $fclose(file);
  endtask

  // CALIBRATED CODES
  // cal_valid comes one cycle after valid, while data still holds the same frame's code.
  logic cal_on = 1'b0;
  int cal_of_code [256];
  always @(negedge clk) begin
    #1;
    if (cal_on && cal_valid) begin
      if (cal_of_code[data] >= 0 && cal_of_code[data] != cal_code)
        $fatal(1, "model_bench: code %0d gave cal_code %0d and %0d", data, cal_of_code[data], cal_code);
      cal_of_code[data] = cal_code;
    end
  end

  task automatic run_ramp();
    int steps, code;
    steps = $rtoi((RAMP_STOP - RAMP_START) / LSB * RAMP_STEPS);
    file = $fopen({out, "/ramp_codes.txt"}, "w");
    $fdisplay(file, "start %.9e step %.9e", RAMP_START, LSB / RAMP_STEPS);
    foreach (cal_of_code[index])
      cal_of_code[index] = -1;
    cal_on = 1'b1;
    next_frame();
    vin = RAMP_START;
    for (int n = 1; n <= steps; n++) begin
      next_frame();
      expect_code(code);
      $fdisplay(file, "%0d", code);
      vin = RAMP_START + n * LSB / RAMP_STEPS;
    end
    next_frame();
    expect_code(code);
    $fdisplay(file, "%0d", code);
    $fclose(file);
    next_frame();
    cal_on = 1'b0;

    file = $fopen({out, "/cal_codes.txt"}, "w");
    foreach (cal_of_code[index])
      if (cal_of_code[index] >= 0)
        $fdisplay(file, "%0d %0d", index, cal_of_code[index]);
    $fclose(file);
  endtask

  // CALIBRATION WRITES
  // One register a cycle, from a file of address and cal_wdata pairs. The port is set in the low
  // phase and taken at the next falling edge, which also closes the bank's enable latch.
  task automatic write_registers(string path);
    integer values, count;
    int address, word;
    values = $fopen(path, "r");
    if (values == 0)
      $fatal(1, "model_bench: cannot open %s", path);
    @(negedge clk);
    while (!$feof(values)) begin
      count = $fscanf(values, "%d %d\n", address, word);
      if (count != 2)
        break;
      #2;
      cal_we    = 1'b1;
      cal_addr  = 4'(address);
      cal_wdata = 12'(word);
      @(negedge clk);
    end
    $fclose(values);
    #2;
    cal_we    = 1'b0;
    cal_addr  = '0;
    cal_wdata = '0;
    // The frame that saw a write reports no cal_valid, so the next one starts clean.
    next_frame();
  endtask

  // Icarus crashes on a queue passed to a task, so the codes are the module's own.
  int codes [$];

  // The window either side of the ideal transition comes from the caller, which also judges
  // whether an estimate sits on its edge.
  task automatic run_servo();
    real low, high, middle, window;
    int window_lsb, frame_ones, frame_votes;
    if (!$value$plusargs("servo_window_lsb=%d", window_lsb))
      $fatal(1, "model_bench: a servo run needs +servo_window_lsb");
    window = window_lsb * LSB;
    file = $fopen({out, "/servo.txt"}, "w");
    test_mode = 1'b1;
    test_code = codes[0];
    next_frame();
    take_decisions(frame_ones, frame_votes);
    foreach (codes[index]) begin
      low  = (codes[index] - 128) * LSB - window;
      high = (codes[index] - 128) * LSB + window;
      for (int step = 0; step < SERVO_STEPS; step++) begin
        middle = (low + high) / 2.0;
        vin = middle;
        if (step == SERVO_STEPS - 1)
          test_code = index + 1 < codes.size() ? codes[index + 1] : codes[index];
        next_frame();
        take_decisions(frame_ones, frame_votes);
        if (frame_votes != 7)
          $fatal(1, "model_bench: %0d valid decisions in a tester frame of code %0d", frame_votes, codes[index]);
        if (2 * frame_ones > frame_votes)
          high = middle;
        else
          low = middle;
      end
      // A transition outside the window leaves the estimate on its edge, which the reader counts.
      $fdisplay(file, "%0d %.9e", codes[index], (low + high) / 2.0);
    end
    test_mode = 1'b0;
    next_frame();
    $fclose(file);
  endtask

  // Code centres of the dc bench, in its order.
  task automatic run_dc();
    int code;
    int dc_codes [8];
    dc_codes = '{0, 255, 5, 250, 37, 201, 101, 150};
    file = $fopen({out, "/dc_codes.txt"}, "w");
    next_frame();
    foreach (dc_codes[index]) begin
      vin = (dc_codes[index] - 127.5) * LSB;
      next_frame();
      next_frame();
      expect_code(code);
      $fdisplay(file, "%0d %0d", dc_codes[index], code);
    end
    $fclose(file);
  endtask

  // MAIN
  initial begin
    string servo, registers;
    if (!$value$plusargs("out=%s", out))
      out = ".";
    boot = $test$plusargs("boot");
    #55 rst_n = 1'b1;
    next_frame();

    if ($value$plusargs("calibration=%s", registers))
      write_registers(registers);

    if ($test$plusargs("sine"))
      run_sine();
    if ($test$plusargs("ramp"))
      run_ramp();
    if ($value$plusargs("servo=%s", servo)) begin
      if (servo == "all")
        for (int code = 1; code < 256; code++)
          codes.push_back(code);
      else begin
        int code, position;
        string rest, word;
        rest = servo;
        while (rest.len() > 0) begin
          position = 0;
          while (position < rest.len() && rest[position] != ",")
            position++;
          word = rest.substr(0, position - 1);
          code = word.atoi();
          codes.push_back(code);
          if (position < rest.len())
            rest = rest.substr(position + 1, rest.len() - 1);
          else
            rest = "";
        end
      end
      run_servo();
    end
    if ($test$plusargs("dc"))
      run_dc();
    $finish;
  end

endmodule
