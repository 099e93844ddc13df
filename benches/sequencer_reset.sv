//============================================================================
// sequencer_reset.sv  sequencer reset from unknown state
//============================================================================
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 500.0;

  // rst_n is left unknown from time zero; en and the other pins are driven.
  logic       clk  = 1'b0;
  logic       rst_n;
  logic       en   = 1'b1;
  logic [1:0] gain = 2'b01;
  logic       fast = 1'b0;
  logic       run, hold, fast_q, ready;
  logic [1:0] gain_q;

  orcgain_sequencer sequencer (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  //--------------------------------------------------------------------------
  // Unknown output bits
  //--------------------------------------------------------------------------
  // Each bit is compared on its own, because Icarus answers $isunknown on
  // an inline concatenation wrongly.
  int unknowns = 0;
  int looks    = 0;

  function automatic int unknown_bits();
    logic [5:0] outputs;
    int         count;
    outputs = {run, hold, gain_q, fast_q, ready};
    count   = 0;
    for (int index = 0; index < 6; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic look(input string when);
    int count;
    count = unknown_bits();
    looks++;
    unknowns += count;
    if (count != 0)
      $display("unknown at %t: %0d output bits %s (run %b, hold %b, gain_q %b, fast_q %b, ready %b)",
               $realtime, count, when, run, hold, gain_q, fast_q, ready);
  endtask

  //--------------------------------------------------------------------------
  // Reset
  //--------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 2, " ns", 0);

    // The test means nothing unless the flip-flops start unknown.
    #1.0;
    if (unknown_bits() != 6)
      $fatal(1, "the sequencer's outputs are not all unknown before reset");

    // rst_n unknown over two rising edges, low over two, released in phase 2
    #(1.75 * PERIOD - 1.0);
    rst_n = 1'b0;
    #1.0;
    look("1 ns after rst_n fell");
    repeat (2) begin
      @(posedge clk);
      #1.0;
      look("after a rising edge with rst_n low");
    end
    @(negedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    #1.0;
    look("1 ns after rst_n rose");

    repeat (8) begin
      @(posedge clk);
      #1.0;
      look("after a rising edge");
      @(negedge clk);
      #1.0;
      look("after a falling edge");
    end

    $display("looks = %0d, %0d output bits each", looks, 6);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
