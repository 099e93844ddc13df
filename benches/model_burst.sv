//============================================================================
// model_burst.sv  a burst at 2 MS/s with gain changes, through the model
//============================================================================
`timescale 1ns / 1ps

module model_burst;

  localparam real PERIOD_NS   = 500.0;
  localparam real COMMON_MODE = 0.9;
  localparam real INPUT_RANGE = 0.2;    // +- full scale at gain 4
  localparam int  SAMPLES     = 96;
  localparam int  GAIN_EVERY  = 12;     // samples between gain changes

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic [1:0] gain = 2'd2;
  logic       fast = 1'b1;
  real        inp  = COMMON_MODE;
  real        inn  = COMMON_MODE;
  real        vcmo = 0.8;
  real        outp, outn;
  logic       ready;

  `include "orcgain_params.svh"

  orcgain_model #(`ORCGAIN_PARAMS) dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    #1.0   rst_n = 1'b0;
    en = 1'b0;
    #49.0  rst_n = 1'b1;
    #150.0 en    = 1'b1;
  end

  // gain pins: 4, 2, 1, 4, ... changed 5 ns before a falling clk edge
  // fixed-seed linear congruential inputs, the same in every simulator
  int unsigned state = 32'd2026;
  real         next_vid;
  logic [1:0]  codes [3] = '{2'd2, 2'd1, 2'd0};

  initial begin
    wait (ready === 1'b1);
    for (int sample = 0; sample < SAMPLES; sample++) begin
      @(negedge clk);
      #20.0;
      state    = state * 32'd1103515245 + 32'd12345;
      next_vid = (int'((state >> 8) % 32'd20001) - 10000) / 10000.0 * INPUT_RANGE;
      inp      = COMMON_MODE + next_vid / 2.0;
      inn      = COMMON_MODE - next_vid / 2.0;
      if (sample % GAIN_EVERY == GAIN_EVERY - 1) begin
        #(PERIOD_NS / 2 - 25.0);
        gain = codes[(sample / GAIN_EVERY + 1) % 3];
      end
    end
    repeat (2) @(posedge clk);
    $display("done");
    $finish;
  end

  // Each phase 2 is read at its end against the model's settled value for
  // the input and gain that it used.
  real expected;

  always @(posedge clk) begin
    if (dut.amplifying) begin
      expected = dut.settled(dut.sampled_v, dut.gain_q, 1'b1);
      $display("sample pins=%0d code=%0d vid=%.9f vod=%.9f expected=%.9f",
               gain, dut.gain_q, dut.sampled_v, outp - outn, expected);
    end
  end

endmodule
