//============================================================================
// sequencer_bench.sv  self-checking bench of the sequencer in the model
//============================================================================
`timescale 1ns / 1ps

module sequencer_bench;

  localparam real FULL_PERIOD    = 500.0;
  localparam real QUARTER_PERIOD = 2000.0;
  localparam real TOLERANCE_V    = 1.0e-3;
  localparam real INPUT_CM_V     = 0.9;
  localparam real SETTLE_NS      = 100.0;   // outputs to V_CMO after power-down
  localparam int  LEAST_SAMPLES  = 40;

  logic       clk  = 1'b0;
  logic       rst_n;
  logic       en;
  logic [1:0] gain = 2'b10;
  logic       fast = 1'b1;
  real        inp  = INPUT_CM_V;
  real        inn  = INPUT_CM_V;
  real        vcmo = 0.8;
  real        outp, outn;
  logic       ready;

  orcgain_model dut (.*);

  //--------------------------------------------------------------------------
  // Clock and input
  //--------------------------------------------------------------------------
  // The period is read at every edge, so a change takes effect from the
  // next edge on.
  real period = FULL_PERIOD;

  initial forever #(period / 2.0) clk = ~clk;

  int  rising    = 0;
  real last_rise = -1.0;

  always @(posedge clk) begin
    rising++;
    last_rise = $realtime;
  end

  // A new V_id a quarter period into every phase 2, for the next one.
  real levels [6] = '{0.2, -0.2, 0.15, -0.1, 0.05, -0.17};
  int  level      = 0;

  always @(negedge clk) begin
    #(period / 4.0);
    level = (level + 1) % 6;
    inp   = INPUT_CM_V + levels[level] / 2.0;
    inn   = INPUT_CM_V - levels[level] / 2.0;
  end

  //--------------------------------------------------------------------------
  // Checks
  //--------------------------------------------------------------------------
  int failures = 0;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %t: expected %s", $realtime, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic string state();
    return $sformatf("run %b, hold %b, ready %b, gain_q %b, fast_q %b",
                     dut.run, dut.hold, dut.ready, dut.gain_q, dut.fast_q);
  endfunction

  task automatic expect_state(input logic run, input logic hold, input logic ready, input string when);
    check(dut.run === run && dut.hold === hold && dut.ready === ready,
          $sformatf("run %b, hold %b, ready %b %s; got %s", run, hold, ready, when, state()));
  endtask

  task automatic expect_reset(input string when);
    check(dut.run === 1'b0 && dut.hold === 1'b1 && dut.ready === 1'b0 &&
          dut.gain_q === 2'b10 && dut.fast_q === 1'b1,
          $sformatf("the reset state (run 0, hold 1, ready 0, gain_q 10, fast_q 1) %s; got %s", when, state()));
  endtask

  task automatic expect_outputs_at_vcmo(input string when);
    check(magnitude(outp - vcmo) <= TOLERANCE_V && magnitude(outn - vcmo) <= TOLERANCE_V,
          $sformatf("outp and outn at V_CMO %.4f V %s; got %.4f and %.4f V", vcmo, when, outp, outn));
  endtask

  // V_od that a phase 2 settles to, from the model's parameters
  function automatic real settled_vod(input real vid, input logic [1:0] code, input logic full_bias);
    real units, beta, loop_gain;
    units     = (code === 2'd0) ? 1.0 : (code === 2'd1) ? 2.0 : 4.0;
    beta      = dut.C2_PF / (4.0 * dut.C1_PF + dut.C2_PF + dut.CP_PF);
    loop_gain = (full_bias ? dut.CHORD_GAIN : dut.CHORD_GAIN_Q) * beta;
    return units * dut.C1_PF / dut.C2_PF * vid / (1.0 + 1.0 / loop_gain) + dut.OFFSET_V;
  endfunction

  // ready only with hold low and run high
  always @(dut.run or dut.hold or dut.ready) begin
    #0.01;
    if (dut.ready !== 1'b0)
      check(dut.ready === 1'b1 && dut.hold === 1'b0 && dut.run === 1'b1,
            $sformatf("ready only with hold low and run high; got %s", state()));
  end

  // Outside a reset, the sequencer's outputs move only at a rising clk edge.
  logic [5:0] outputs;
  assign outputs = {dut.run, dut.hold, dut.gain_q, dut.fast_q, dut.ready};

  always @(outputs) begin
    if (rst_n === 1'b1 && en === 1'b1)
      check($realtime == last_rise,
            $sformatf("sequencer outputs to move only at a rising clk edge; got %s", state()));
  end

  // Every phase 2 that starts with ready high and ends with it must settle.
  logic       phase_ready = 1'b0;
  logic [1:0] phase_code;
  logic       phase_fast;
  real        phase_vid;
  int         samples = 0;

  always @(negedge clk) begin
    phase_ready = ready;
    phase_code  = dut.gain_q;
    phase_fast  = dut.fast_q;
    phase_vid   = inp - inn;
  end

  always @(posedge clk) begin
    real want;
    if (phase_ready === 1'b1 && ready === 1'b1) begin
      want = settled_vod(phase_vid, phase_code, phase_fast);
      samples++;
      check(magnitude(outp - outn - want) <= TOLERANCE_V,
            $sformatf("V_od %.5f V for V_id %.4f V, gain code %b, fast_q %b; got %.5f V",
                      want, phase_vid, phase_code, phase_fast, outp - outn));
    end
  end

  //--------------------------------------------------------------------------
  // Steps
  //--------------------------------------------------------------------------
  task automatic after_rising(input int count);
    repeat (count) @(posedge clk);
    #1.0;
  endtask

  task automatic mid_low();
    @(negedge clk);
    #(period / 8.0);
  endtask

  // The next whole phase 2 against the gain and bias that the bench expects
  task automatic expect_sample(input logic [1:0] code, input logic full_bias, input string what);
    real vid, want;
    @(negedge clk);
    vid = inp - inn;
    @(posedge clk);
    want = settled_vod(vid, code, full_bias);
    check(magnitude(outp - outn - want) <= TOLERANCE_V,
          $sformatf("V_od %.5f V in %s (V_id %.4f V, gain code %b, fast %b); got %.5f V",
                    want, what, vid, code, full_bias, outp - outn));
    #1.0;
  endtask

  // en rises 1 ns after or 1 ns before a rising edge. The timeline is
  // counted from the first edge that sees en high.
  task automatic wake(input bit before_edge, input logic [1:0] code, input string name);
    if (before_edge) begin
      @(negedge clk);
      #(period / 2.0 - 1.0);
    end else begin
      @(posedge clk);
      #1.0;
    end
    en = 1'b1;
    after_rising(1);
    expect_state(1'b0, 1'b1, 1'b0, {"one edge after en, ", name});
    after_rising(1);
    expect_state(1'b1, 1'b1, 1'b0, {"two edges after en, ", name});
    after_rising(1);
    expect_state(1'b1, 1'b1, 1'b0, {"one edge into the hold count, ", name});
    after_rising(1);
    expect_state(1'b1, 1'b0, 1'b1, {"two edges into the hold count, ", name});
    check(dut.gain_q === code, $sformatf("gain_q %b at ready, %s; got %b", code, name, dut.gain_q));
    expect_sample(code, 1'b1, {"the first phase 2 after ready, ", name});
  endtask

  // Both bits together: gain_q takes the code on the fourth edge.
  task automatic gain_together(input logic [1:0] code);
    logic [1:0] old_code;
    old_code = dut.gain_q;
    mid_low();
    gain = code;
    after_rising(1);
    check(dut.gain_q === old_code, $sformatf("gain_q %b one edge after the pins went to %b; got %b",
                                             old_code, code, dut.gain_q));
    for (int edge_index = 2; edge_index <= 4; edge_index++) begin
      expect_sample(old_code, 1'b1, $sformatf("phase 2 ending on edge %0d after gain %b", edge_index, code));
      check(dut.gain_q === (edge_index == 4 ? code : old_code),
            $sformatf("gain_q %b %0d edges after the pins went to %b; got %b",
                      edge_index == 4 ? code : old_code, edge_index, code, dut.gain_q));
    end
    check(dut.ready === 1'b1, "ready kept through a gain change");
    expect_sample(code, 1'b1, $sformatf("the first phase 2 at gain code %b", code));
  endtask

  // One bit a cycle before the other, so the code between is on the pins
  // for one cycle. It must never reach gain_q, and the final code lands on
  // the fifth edge after the first bit.
  task automatic gain_skewed(input logic [1:0] code, input int first_bit);
    logic [1:0] old_code, between;
    old_code            = dut.gain_q;
    between             = old_code;
    between[first_bit]  = code[first_bit];
    mid_low();
    gain[first_bit] = code[first_bit];
    after_rising(1);
    check(dut.gain_q === old_code, $sformatf("gain_q %b one edge after gain bit %0d changed; got %b",
                                             old_code, first_bit, dut.gain_q));
    mid_low();
    gain = code;
    after_rising(1);
    check(dut.gain_q === old_code, $sformatf("gain_q %b two edges after the first bit of %b; got %b",
                                             old_code, code, dut.gain_q));
    for (int edge_index = 3; edge_index <= 5; edge_index++) begin
      expect_sample(old_code, 1'b1, $sformatf("phase 2 ending on edge %0d of the skewed change to %b",
                                              edge_index, code));
      check(dut.gain_q !== between, $sformatf("gain_q never at %b, which the pins held for one cycle",
                                              between));
      check(dut.gain_q === (edge_index == 5 ? code : old_code),
            $sformatf("gain_q %b %0d edges after the first bit of %b; got %b",
                      edge_index == 5 ? code : old_code, edge_index, code, dut.gain_q));
    end
    check(dut.ready === 1'b1, "ready kept through a skewed gain change");
    expect_sample(code, 1'b1, $sformatf("the first phase 2 at gain code %b after the skewed change", code));
  endtask

  // fast falls with clk going to 500 kHz at once, and rises with clk kept
  // at 500 kHz until ready has fallen
  task automatic change_fast(input logic full_bias);
    string name;
    name = full_bias ? "fast rising" : "fast falling";
    mid_low();
    fast = full_bias;
    if (!full_bias)
      period = QUARTER_PERIOD;
    after_rising(2);
    expect_state(1'b1, 1'b0, 1'b1, {"two edges after ", name});
    check(dut.fast_q === !full_bias, $sformatf("fast_q %b two edges after %s; got %b",
                                               !full_bias, name, dut.fast_q));
    after_rising(1);
    expect_state(1'b1, 1'b1, 1'b0, {"three edges after ", name});
    check(dut.fast_q === full_bias, $sformatf("fast_q %b three edges after %s; got %b",
                                              full_bias, name, dut.fast_q));
    if (full_bias)
      period = FULL_PERIOD;
    after_rising(1);
    expect_state(1'b1, 1'b1, 1'b0, {"one edge into the hold count after ", name});
    after_rising(1);
    expect_state(1'b1, 1'b0, 1'b1, {"two edges into the hold count after ", name});
    expect_sample(gain, full_bias, {"the first phase 2 after ", name});
  endtask

  // rst_n falls at the given point of a cycle and rises in phase 2, with en
  // high all along.
  typedef enum {MID_HIGH, MID_LOW, RISING_EDGE, FALLING_EDGE} cycle_point;

  function automatic string point_name(input cycle_point where);
    case (where)
      MID_HIGH:    return "mid-high";
      MID_LOW:     return "mid-low";
      RISING_EDGE: return "a rising edge";
      default:     return "a falling edge";
    endcase
  endfunction

  task automatic pulse_reset(input cycle_point where);
    case (where)
      MID_HIGH:    begin @(posedge clk); #(period / 4.0); end
      MID_LOW:     begin @(negedge clk); #(period / 4.0); end
      RISING_EDGE: @(posedge clk);
      default:     @(negedge clk);
    endcase
    rst_n = 1'b0;
    #0.1;
    expect_reset({"0.1 ns after rst_n fell at ", point_name(where)});
    after_rising(2);
    expect_reset("two edges into rst_n low");
    mid_low();
    rst_n = 1'b1;
  endtask

  task automatic reset_and_wake(input cycle_point point);
    logic [1:0] code;
    string      where;
    code  = dut.gain_q;
    where = point_name(point);
    pulse_reset(point);
    after_rising(1);
    expect_state(1'b0, 1'b1, 1'b0, {"one edge after rst_n rose, reset at ", where});
    after_rising(1);
    expect_state(1'b1, 1'b1, 1'b0, {"two edges after rst_n rose, reset at ", where});
    after_rising(1);
    expect_state(1'b1, 1'b1, 1'b0, {"one edge into the hold count, reset at ", where});
    after_rising(1);
    expect_state(1'b1, 1'b0, 1'b1, {"two edges into the hold count, reset at ", where});
    check(dut.gain_q === code, $sformatf("gain_q back at %b from the pins after reset at %s; got %b",
                                         code, where, dut.gain_q));
    expect_sample(code, 1'b1, {"the first phase 2 after ready, reset at ", where});
  endtask

  // en falls a third of the way into a phase 2.
  task automatic power_down(input string name);
    @(negedge clk);
    #(period / 6.0);
    en = 1'b0;
    #0.1;
    expect_reset({"0.1 ns after en fell, ", name});
    #(SETTLE_NS);
    expect_outputs_at_vcmo({"100 ns after en fell, ", name});
    repeat (3) begin
      @(posedge clk);
      #(period / 4.0);
      expect_reset({"in power-down, ", name});
      expect_outputs_at_vcmo({"in power-down, ", name});
    end
  endtask

  //--------------------------------------------------------------------------
  // Cases
  //--------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Icarus sees no reset edge on a net that is low from time zero, so the
    // pins start unknown.
    #1.0;
    rst_n = 1'b0;
    en    = 1'b0;
    #0.1;
    expect_reset("at power-up");
    #99.0;
    rst_n = 1'b1;
    #50.0;
    expect_reset("with en low after rst_n rose");

    // wake-up
    wake(1'b0, 2'b10, "en just after an edge");
    repeat (2) @(posedge clk);

    // gain
    gain_together(2'b01);
    gain_skewed(2'b10, 0);
    gain_skewed(2'b01, 0);
    gain_together(2'b00);
    gain_together(2'b10);

    // bias
    change_fast(1'b0);
    change_fast(1'b1);

    // en inside a burst, then a wake at a new gain
    power_down("inside a burst");
    mid_low();
    gain = 2'b01;
    wake(1'b1, 2'b01, "en just before an edge at gain code 01");
    repeat (2) @(posedge clk);

    // rst_n at several points of the cycle
    reset_and_wake(MID_HIGH);
    reset_and_wake(MID_LOW);
    reset_and_wake(RISING_EDGE);
    reset_and_wake(FALLING_EDGE);

    // wake at quarter bias
    power_down("before a wake at quarter bias");
    mid_low();
    gain   = 2'b10;
    fast   = 1'b0;
    period = QUARTER_PERIOD;
    @(posedge clk);
    #1.0;
    en = 1'b1;
    after_rising(2);
    expect_state(1'b1, 1'b1, 1'b0, "two edges after en at quarter bias");
    after_rising(2);
    expect_state(1'b1, 1'b0, 1'b1, "four edges after en at quarter bias");
    check(dut.fast_q === 1'b0, $sformatf("fast_q 0 at ready at quarter bias; got %b", dut.fast_q));
    expect_sample(2'b10, 1'b0, "the first phase 2 after ready at quarter bias");

    check(samples >= LEAST_SAMPLES, $sformatf("at least %0d phases 2 checked; got %0d", LEAST_SAMPLES, samples));
    $display("phases 2 checked = %0d, rising edges = %0d", samples, rising);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
