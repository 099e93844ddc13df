//============================================================================
// orcgain_sequencer_cosim.v  sequencer with one input and one output vector
//============================================================================
// The cosimulation library that vlnggen builds reorders ports, so ngspice's
// d_cosim sees the sequencer through one vector each way.
//
// The outputs that reset to 1 (hold, gain_q[1], fast_q) leave inverted, so
// that every output is 0 in reset. vlnggen's library keeps each output's
// last value from one analysis to the next, and raises an event only on a
// change, so a bit that reset to the level it ended the previous analysis
// at would leave its bridge at the bridge's initial level.
module orcgain_sequencer_cosim (
  input  wire [5:0] pins_in,   // fast gain[1] gain[0] en rst_n clk
  output wire [5:0] pins_out   // ready ~fast_q ~gain_q[1] gain_q[0] ~hold run
);

  wire       hold, fast_q;
  wire [1:0] gain_q;

  orcgain_sequencer sequencer (
    .clk    (pins_in[0]),
    .rst_n  (pins_in[1]),
    .en     (pins_in[2]),
    .gain   (pins_in[4:3]),
    .fast   (pins_in[5]),
    .run    (pins_out[0]),
    .hold   (hold),
    .gain_q (gain_q),
    .fast_q (fast_q),
    .ready  (pins_out[5])
  );

  assign pins_out[1] = ~hold;
  assign pins_out[2] = gain_q[0];
  assign pins_out[3] = ~gain_q[1];
  assign pins_out[4] = ~fast_q;

endmodule
