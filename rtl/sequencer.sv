`timescale 1ns / 1ps

// Test-mode sequencer for the switch resistance test. Each rising strobe moves it to the next of
// eight states n = 4s + k, which holds phase k on through pulsegen, connects fa and sa to side s
// and connects fb and sb to bb (k + 2s) mod 4. The selects come straight from flip-flops so that
// they never glitch on a state change. With test_en low every output is 0 and strobes are ignored,
// and rst_n returns the sequencer to state 0 at any time.
module sequencer (
  input  logic       strobe,
  input  logic       rst_n,
  input  logic       test_en,
  output logic       tm,
  output logic [3:0] hold,
  output logic [1:0] rsel,
  output logic [3:0] bsel
);

  logic [2:0] state;
  logic [2:0] next_state;
  logic [1:0] next_phase;
  logic       next_side;
  logic [1:0] next_baseband;
  logic [3:0] hold_q;
  logic [1:0] rsel_q;
  logic [3:0] bsel_q;

  // next state and its selects
  assign next_state    = state + 3'd1;
  assign next_phase    = next_state[1:0];
  assign next_side     = next_state[2];
  assign next_baseband = next_phase + {next_side, 1'b0};

  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      state  <= 3'd0;
      hold_q <= 4'b0001;
      rsel_q <= 2'b01;
      bsel_q <= 4'b0001;
    end else if (test_en) begin
      state  <= next_state;
      hold_q <= 4'b0001 << next_phase;
      rsel_q <= 2'b01 << next_side;
      bsel_q <= 4'b0001 << next_baseband;
    end
  end

  // test enable gating
  assign tm   = test_en;
  assign hold = hold_q & {4{test_en}};
  assign rsel = rsel_q & {2{test_en}};
  assign bsel = bsel_q & {4{test_en}};

endmodule
