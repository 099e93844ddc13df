//============================================================================
// model_linearity.sv  model output over the input range, gains 1, 2 and 4
//============================================================================
`timescale 1ns / 1ps

module model_linearity;

  localparam real PERIOD_NS   = 500.0;
  localparam real FULL_SCALE  = 0.8;    // V_od
  localparam real COMMON_MODE = 0.9;
  localparam int  POINTS      = 41;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic [1:0] gain = 2'd0;
  logic       fast = 1'b1;
  real        inp  = COMMON_MODE;
  real        inn  = COMMON_MODE;
  real        vcmo = 0.8;
  real        outp, outn;
  logic       ready;

  `include "orcgain_params.svh"

  orcgain_model #(`ORCGAIN_PARAMS) dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Icarus sees no reset edge on a net that is low from time zero.
  initial begin
    #1.0   rst_n = 1'b0;
    en = 1'b0;
    #49.0  rst_n = 1'b1;
    #150.0 en    = 1'b1;
  end

  // Each input is set in phase 2, sampled in the phase 1 that follows and
  // read at the end of the next phase 2, at normal rate.
  task automatic point(input real vid, input int code);
    @(negedge clk);
    #20.0;
    inp = COMMON_MODE + vid / 2.0;
    inn = COMMON_MODE - vid / 2.0;
    @(negedge clk);
    @(posedge clk);
    $display("point gain=%0d code=%0d vid=%.9f vod=%.9f", 1 << code, dut.gain_q, dut.sampled_v, outp - outn);
  endtask

  initial begin
    wait (ready === 1'b1);
    for (int code = 0; code < 3; code++) begin
      @(negedge clk);
      #20.0 gain = 2'(code);
      repeat (6) @(posedge clk);
      for (int index = 0; index < POINTS; index++)
        point((2.0 * index / (POINTS - 1) - 1.0) * FULL_SCALE / (1 << code), code);
    end
    $display("done");
    $finish;
  end

endmodule
