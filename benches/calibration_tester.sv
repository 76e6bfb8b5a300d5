// Bench tester that servos the converter input onto the transitions of the codes listed in its run folder.

`timescale 1ns / 1ps

// vlnggen reorders the ports of its top module, so every input shares one vector and every output another.
module calibration_tester (
  input  logic [3:0]  sense,           // clk, rst_n, decision, decision_valid
  output logic [24:0] drive            // holding, test_mode, test_code[7:0], level[14:0]
);

  localparam int LIST = 64;
  localparam logic [3:0] STEPS = 4'd9;           // 8 LSB down to 1/64 LSB
  localparam logic signed [14:0] WINDOW = 15'sd512;   // 4 LSB
  localparam logic [2:0] LAST_DECISION = 3'd6;   // seven valid decisions a frame

  typedef enum logic [1:0] {SEARCH, SETTLE, DONE} phase_t;

  logic clk, rst_n, decision, decision_valid;
  logic [7:0] codes [LIST];            // servo order, ended by code 0
  logic [5:0] index;
  logic test_mode;
  logic [7:0] test_code;
  logic signed [14:0] level;           // differential input in 1/128 LSB
  logic signed [14:0] low, high;       // search interval about the ideal transition
  logic signed [14:0] probe, next_low, next_high;
  logic [2:0] count;                   // valid decisions taken in this frame
  logic [2:0] ones;
  logic [3:0] step;
  logic above;
  logic last;
  phase_t phase;

  // The list is read from the simulator's working folder, which is the run folder.
  initial begin
    foreach (codes[position])
      codes[position] = 8'd0;
    $readmemh("calibration_codes.hex", codes);
  end

  assign {clk, rst_n, decision, decision_valid} = sense;
  assign drive = {phase != SEARCH, test_mode, test_code, level};

  // Ideal transition of a code in 1/128 LSB. code - 128 is the code with its top bit inverted, read as signed.
  function automatic logic signed [14:0] ideal(input logic [7:0] code);
    return {~code[7], code[6:0], 7'd0};
  endfunction

  // VOTE
  // decision is 1 when the input lies above the transition, which then lies below the probe.
  assign above     = ({1'b0, ones} + {3'd0, decision}) >= 4'd4;
  assign probe     = (low + high) >>> 1;
  assign next_low  = above ? low : probe;
  assign next_high = above ? probe : high;
  assign last      = index == 6'(LIST - 1) || codes[index + 6'd1] == 8'd0;

  // SERVO
  // Each frame ends at its seventh valid decision, and the next input goes out while the converter
  // tracks. The frame after a code change still runs the old code, so its decisions are dropped and
  // its input shows the estimate just found.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      index     <= '0;
      test_mode <= 1'b1;
      test_code <= codes[0];
      level     <= ideal(codes[0]);
      low       <= -WINDOW;
      high      <= WINDOW;
      step      <= 4'd1;
      phase     <= SEARCH;
      count     <= '0;
      ones      <= '0;
    end else if (!decision_valid) begin
      count <= '0;
      ones  <= '0;
    end else if (count != LAST_DECISION) begin
      count <= count + 3'd1;
      ones  <= ones + {2'd0, decision};
    end else begin
      count <= '0;
      ones  <= '0;
      case (phase)
        SEARCH: begin
          low   <= next_low;
          high  <= next_high;
          level <= ideal(test_code) + ((next_low + next_high) >>> 1);
          if (step != STEPS)
            step <= step + 4'd1;
          else if (last)
            phase <= DONE;
          else begin
            index     <= index + 6'd1;
            test_code <= codes[index + 6'd1];
            phase     <= SETTLE;
          end
        end
        SETTLE: begin
          low   <= -WINDOW;
          high  <= WINDOW;
          level <= ideal(test_code);
          step  <= 4'd1;
          phase <= SEARCH;
        end
        default: ;
      endcase
    end

endmodule
