//============================================================================
// sequencer_unreset.sv  sequencer stand-in with two unreset outputs
//============================================================================
// gain_q[0] and ready are never driven, so they stay unknown.
module orcgain_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] gain,
  input  logic       fast,
  output logic       run,
  output logic       hold,
  output logic [1:0] gain_q,
  output logic       fast_q,
  output logic       ready
);

  logic clear_n;
  assign clear_n = rst_n & en;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      run       <= 1'b0;
      hold      <= 1'b1;
      gain_q[1] <= 1'b1;
      fast_q    <= 1'b1;
    end else begin
      run       <= 1'b1;
      hold      <= 1'b0;
      gain_q[1] <= gain[1];
      fast_q    <= fast;
    end
  end

endmodule
