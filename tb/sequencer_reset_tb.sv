`timescale 1ns / 1ps

// Reset test of the sequencer: no output bit may be X or Z once reset has been asserted
module sequencer_reset_tb;

  // Power-up: the strobe pad floats, reset and test enable are unknown.
  logic strobe = 1'bz;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic       tm;
  logic [3:0] hold;
  logic [1:0] rsel;
  logic [3:0] bsel;

  int unknown_outputs = 0;
  int checks = 0;

  sequencer dut (.*);

  task automatic check(input string label);
    logic [10:0] seen;
    int count;

    #1;
    seen = {tm, hold, rsel, bsel};
    count = 0;
    for (int index = 0; index < 11; index++)
      if (seen[index] === 1'bx || seen[index] === 1'bz) count++;
    if (count > 0)
      $display("%s: %0d unknown output bits, tm %b hold %b rsel %b bsel %b",
               label, count, tm, hold, rsel, bsel);
    unknown_outputs += count;
    checks++;
    #4;
  endtask

  initial begin
    // reset from power-up, released with the other inputs still unknown
    #10 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #10 test_en = 1'b0;
    check("after power-up reset, test_en low");
    test_en = 1'b1;
    check("after power-up reset, test_en high");

    // reset in the middle of state 5, with the strobe high
    strobe = 1'b0;
    repeat (4) begin
      #10 strobe = 1'b1;
      #10 strobe = 1'b0;
    end
    #10 strobe = 1'b1;
    #5 rst_n = 1'b0;
    check("in reset from state 5, test_en high");
    test_en = 1'b0;
    check("in reset from state 5, test_en low");
    #5 strobe = 1'b0;
    #10 rst_n = 1'b1;
    check("after reset from state 5, test_en low");
    test_en = 1'b1;
    check("after reset from state 5, test_en high");

    $display("%0d checks of 11 output bits", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
