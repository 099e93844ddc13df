//============================================================================
// model_tb.sv  the model with the stimulus of model_amplify.sp
//============================================================================
`timescale 1ns / 1ps

module model_tb;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       en;
  logic [1:0] gain  = 2'b10;
  logic       fast  = 1'b1;
  real        inp   = 1.2;
  real        inn   = 1.0;
  real        vcmo  = 0.8;
  real        outp, outn;
  logic       ready;

  // written by the model bench for its corner
  `include "orcgain_params.svh"

  orcgain_model #(`ORCGAIN_PARAMS) dut (.*);

  // clk of the deck, edges at their 50% points
  task automatic toggle_at(input real when);
    #(when - $realtime);
    clk = ~clk;
  endtask

  initial begin
    toggle_at(250.5);
    toggle_at(500.5);
    toggle_at(750.5);
    toggle_at(1000.5);
    toggle_at(1250.5);
    toggle_at(1500.5);
    toggle_at(1750.5);
    toggle_at(2000.5);
    toggle_at(2500.5);
    toggle_at(2750.5);
    toggle_at(3250.5);
  end

  // Icarus sees no reset edge on a net that is low from time zero, so the
  // pins start unknown.
  initial begin
    #1.0   rst_n = 1'b0;
    en = 1'b0;
    #49.5  rst_n = 1'b1;
    #150.0 en    = 1'b1;
    #1900.0;
    inp = 0.6;
    inn = 0.8;
  end

  // the ADC's sampling instants, at the ends of the stretched phases 2
  always @(posedge clk) begin
    if (ready && $realtime > 2400.0)
      $display("sample vid=%.9f vod=%.9f", dut.sampled_v, outp - outn);
    if ($realtime > 3200.0)
      $finish;
  end

endmodule
