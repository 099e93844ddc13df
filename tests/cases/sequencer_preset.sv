//============================================================================
// sequencer_preset.sv  sequencer stand-in with outputs known at time zero
//============================================================================
module orcgain_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] gain,
  input  logic       fast,
  output logic       run    = 1'b0,
  output logic       hold   = 1'b1,
  output logic [1:0] gain_q = 2'b10,
  output logic       fast_q = 1'b1,
  output logic       ready  = 1'b0
);
endmodule
