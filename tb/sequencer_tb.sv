`timescale 1ns / 1ps

// Self-checking testbench of the sequencer against its own reference model
module sequencer_tb;

  localparam int RANDOM_EVENTS = 2000;
  localparam int SEED = 5113;
  localparam int REPORTED_MISMATCHES = 20;

  // Every output is compared this long after each input change. Inputs never change within 1 ns
  // of one another, which stands for the setup and hold a tester keeps around the strobe edge.
  localparam realtime SETTLE = 0.1;
  localparam realtime CLOSE = 1.0;

  // Reset starts unknown and is asserted as the first event, because an initial value gives the
  // flip-flops no edge.
  logic strobe = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  logic       tm;
  logic [3:0] hold;
  logic [1:0] rsel;
  logic [3:0] bsel;

  sequencer dut (.*);

  // reference model
  int model_state = 0;
  int failures = 0;
  int checks = 0;

  // coverage
  bit [7:0] states_seen = '0;
  bit [7:0] resets_from = '0;
  int wraps = 0;
  int idle_strobes = 0;
  int strobes_in_reset = 0;
  int enable_changes = 0;

  function automatic logic [10:0] expected_outputs();
    int phase;
    int side;
    int baseband;
    logic [10:0] outputs;

    phase = model_state % 4;
    side = model_state / 4;
    baseband = (phase + 2 * side) % 4;
    outputs = '0;
    if (test_en === 1'b1) begin
      outputs[10] = 1'b1;
      outputs[6 + phase] = 1'b1;
      outputs[4 + side] = 1'b1;
      outputs[baseband] = 1'b1;
    end
    return outputs;
  endfunction

  function automatic string bit_name(int index);
    if (index == 10) return "tm";
    if (index >= 6) return $sformatf("hold[%0d]", index - 6);
    if (index >= 4) return $sformatf("rsel[%0d]", index - 4);
    return $sformatf("bsel[%0d]", index);
  endfunction

  task automatic check(input string label);
    logic [10:0] expected;
    logic [10:0] seen;

    #(SETTLE);
    expected = expected_outputs();
    seen = {tm, hold, rsel, bsel};
    checks++;
    if (test_en === 1'b1 && rst_n === 1'b1) states_seen[model_state] = 1'b1;
    for (int index = 0; index < 11; index++) begin
      if (seen[index] !== expected[index]) begin
        failures++;
        if (failures <= REPORTED_MISMATCHES)
          $display("mismatch at %0t ps after %s: %s is %b, model state %0d wants %b",
                   $time, label, bit_name(index), seen[index], model_state, expected[index]);
      end
    end
  endtask

  // Wait so that the next input change comes the given time after the last one.
  task automatic after(input realtime spacing);
    #(spacing - SETTLE);
  endtask

  // input events, each followed by a check
  task automatic set_strobe(input logic level);
    if (level && !strobe) begin
      if (rst_n !== 1'b1) begin
        strobes_in_reset++;
      end else if (test_en !== 1'b1) begin
        idle_strobes++;
      end else begin
        if (model_state == 7) wraps++;
        model_state = (model_state + 1) % 8;
      end
    end
    strobe = level;
    check(level ? "strobe rise" : "strobe fall");
  endtask

  task automatic set_test_en(input logic level);
    if (level != test_en) enable_changes++;
    test_en = level;
    check(level ? "test_en high" : "test_en low");
  endtask

  task automatic set_reset(input logic asserted);
    if (asserted) begin
      if (rst_n === 1'b1) resets_from[model_state] = 1'b1;
      model_state = 0;
    end
    rst_n = !asserted;
    check(asserted ? "reset asserted" : "reset released");
  endtask

  task automatic strobe_pulse(input realtime high, input realtime low);
    set_strobe(1'b1);
    after(high);
    set_strobe(1'b0);
    after(low);
  endtask

  task automatic go_to_state(input int target);
    set_reset(1'b1);
    after(5);
    set_reset(1'b0);
    after(5);
    set_test_en(1'b1);
    after(5);
    repeat (target) strobe_pulse(10, 10);
  endtask

  // fixed sequence
  task automatic directed();
    // out of reset with test mode off, then on in state 0
    after(10);
    set_reset(1'b1);
    after(10);
    set_reset(1'b0);
    after(10);
    set_test_en(1'b1);
    after(10);

    // every state of both sides, wrapping twice
    repeat (16) strobe_pulse(10, 10);

    // strobes with test mode off are ignored
    set_test_en(1'b0);
    after(10);
    repeat (3) strobe_pulse(10, 10);
    set_test_en(1'b1);
    after(10);
    strobe_pulse(10, 10);

    // reset asserted in every state, with strobe low, with strobe high and with test mode off
    for (int state = 0; state < 8; state++) begin
      go_to_state(state);
      set_reset(1'b1);
      after(10);
      strobe_pulse(10, 10);
      set_reset(1'b0);
      after(10);
      strobe_pulse(10, 10);

      go_to_state(state);
      set_strobe(1'b1);
      after(5);
      set_reset(1'b1);
      after(5);
      set_strobe(1'b0);
      after(5);
      set_reset(1'b0);
      after(10);

      go_to_state(state);
      set_test_en(1'b0);
      after(10);
      set_reset(1'b1);
      after(10);
      set_reset(1'b0);
      after(10);
      set_test_en(1'b1);
      after(10);
      strobe_pulse(10, 10);
    end

    // reset released just before a strobe edge, which must count
    go_to_state(5);
    set_reset(1'b1);
    after(10);
    set_reset(1'b0);
    after(CLOSE);
    strobe_pulse(10, 10);

    // strobe edge while reset is held, released just after it, which must not count
    go_to_state(6);
    set_reset(1'b1);
    after(10);
    set_strobe(1'b1);
    after(CLOSE);
    set_reset(1'b0);
    after(10);
    set_strobe(1'b0);
    after(10);
    strobe_pulse(10, 10);

    // test mode toggled between strobes and just before a strobe edge
    go_to_state(2);
    for (int step = 0; step < 12; step++) begin
      set_test_en(step % 3 != 0);
      after(step % 2 ? CLOSE : 10);
      strobe_pulse(10, 10);
    end
    set_strobe(1'b1);
    after(CLOSE);
    set_test_en(1'b0);
    after(10);
    set_strobe(1'b0);
    after(CLOSE);
    set_test_en(1'b1);
    after(10);
  endtask

  // Pseudo-random walk over single input changes. Reset is changed rarely so that long runs of
  // strobes reach the high states.
  task automatic random_walk();
    int seed;
    int choice;
    realtime spacing;

    seed = SEED;
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      case ($unsigned($random(seed)) % 4)
        0: spacing = CLOSE;
        1: spacing = 3;
        2: spacing = 10;
        default: spacing = 40;
      endcase
      after(spacing);
      choice = $unsigned($random(seed)) % 100;
      if (choice < 70) set_strobe(!strobe);
      else if (choice < 90) set_test_en(!test_en);
      else if (rst_n) begin
        if (choice < 93) set_reset(1'b1);
        else set_strobe(!strobe);
      end else set_reset(1'b0);
    end
  endtask

  task automatic check_coverage();
    if (states_seen != 8'hff) begin
      failures++;
      $display("coverage hole: states seen %b", states_seen);
    end
    if (resets_from != 8'hff) begin
      failures++;
      $display("coverage hole: reset asserted from states %b", resets_from);
    end
    if (wraps == 0 || idle_strobes == 0 || strobes_in_reset == 0 || enable_changes == 0) begin
      failures++;
      $display("coverage hole: %0d wraps, %0d idle strobes, %0d strobes in reset, %0d test_en changes",
               wraps, idle_strobes, strobes_in_reset, enable_changes);
    end
  endtask

  initial begin
    directed();
    random_walk();
    check_coverage();
    $display("%0d checks, %0d wraps, %0d idle strobes, %0d strobes in reset, %0d test_en changes",
             checks, wraps, idle_strobes, strobes_in_reset, enable_changes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
