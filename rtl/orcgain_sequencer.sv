//============================================================================
// orcgain_sequencer.sv  wake-up sequencer and control registers
//============================================================================
`timescale 1ns / 1ps

module orcgain_sequencer #(
  parameter int HOLD_CYCLES = 2
) (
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

  localparam int COUNT_BITS = $clog2(HOLD_CYCLES + 1);

  // en low is power-down and resets the sequencer at once, like rst_n.
  logic clear_n;
  assign clear_n = rst_n & en;

  // synchronisers
  logic       en_meta;
  logic [1:0] gain_meta, gain_sync, gain_last;
  logic       fast_meta, fast_sync;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta   <= 1'b0;
      gain_meta <= 2'b10;
      gain_sync <= 2'b10;
      gain_last <= 2'b10;
      fast_meta <= 1'b1;
      fast_sync <= 1'b1;
    end else begin
      en_meta   <= 1'b1;
      gain_meta <= gain;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
      fast_meta <= fast;
      fast_sync <= fast_meta;
    end
  end

  // The two gain bits are synchronised apart, so one edge can catch one bit
  // new and the other old. A code is taken only once it has been seen on two
  // successive edges.
  logic gain_steady;
  assign gain_steady = (gain_sync == gain_last);

  // hold sequence
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      run    <= 1'b0;
      hold   <= 1'b1;
      ready  <= 1'b0;
      count  <= '0;
      gain_q <= 2'b10;
      fast_q <= 1'b1;
    end else begin
      run <= en_meta;

      if (gain_steady)
        gain_q <= gain_sync;

      // Before run rises, fast_q is loaded beside the synchroniser's second
      // stage, so a wake at quarter bias starts with the right bias and
      // needs no second hold. A new bias later needs a new common-mode
      // preset, so the hold runs again.
      if (!run) begin
        fast_q <= fast_meta;
      end else if (fast_sync != fast_q) begin
        fast_q <= fast_sync;
        hold   <= 1'b1;
        ready  <= 1'b0;
        count  <= '0;
      end else if (hold) begin
        if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
          hold  <= 1'b0;
          ready <= 1'b1;
          count <= '0;
        end else begin
          count <= count + 1'b1;
        end
      end
    end
  end

endmodule
