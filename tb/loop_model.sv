`timescale 1ps / 1ps

module loop_model (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic       nsel,
  input  logic       clamp_lo,
  input  logic       clamp_hi,
  input  logic       cp_en,
  output logic       fb_clk
);

  // BAND PLAN
  // Six band steps make exactly the ratio 2.5 to 3.125 GHz, so both targets sit at the
  // same place within a band, half a step inside the decision points of the search.
  localparam real REF_HZ      = 156.25e6;
  localparam real REF_PS      = 6400.0;
  localparam real LN_STEP     = 0.0371906; // ln(1.25) / 6, a step of 3.79%
  localparam real SPAN        = 1.8;       // clamp span, in band steps
  localparam real REACH       = 1.8192;    // 7% of frequency beyond a clamp, in band steps
  localparam real BAND0_HZ    = 1.83604e9; // band 0 at the low clamp
  localparam real CLAMP_ALPHA = 0.0620;    // 100 ns per reference cycle
  localparam real LOOP_ALPHA  = 0.01061;   // 0.6 us per reference cycle
  localparam real LOCK_SPAN   = 2.0e-3;    // frequency error at which the phase is taken

  // CONDITIONS SET BY THE TESTBENCH
  real drift   = 1.0;  // scale on every band
  bit  running = 1'b1;
  bit  pinned  = 1'b0; // counting edge of the feedback clock on the sampling edge
  int  swallow = 0;    // feedback pulses still to drop

  real position  = 0.0;  // control, in band steps above the low clamp
  real frequency = 0.0;
  bit  phase_locked;
  int  unsigned jitter_state = 32'd12345;

  function automatic real band_low_hz(input int code);
    return BAND0_HZ * $exp(LN_STEP * code);
  endfunction

  function automatic real ring_hz(input int code, input real control);
    return band_low_hz(code) * drift * $exp(LN_STEP * control);
  endfunction

  function automatic real target_hz();
    return (nsel ? 20.0 : 16.0) * REF_HZ;
  endfunction

  // Drift that leaves the loop short of its target by the given ratio at the end of its reach
  function automatic real drift_for_shortfall(input int code, input real ratio);
    return ratio * target_hz() / (band_low_hz(code) * $exp(LN_STEP * (SPAN + REACH)));
  endfunction

  // CONTROL VOLTAGE
  always @(posedge ref_clk) begin
    real goal;
    if (clamp_hi) begin
      position = position + (SPAN - position) * CLAMP_ALPHA;
    end else if (clamp_lo) begin
      position = position - position * CLAMP_ALPHA;
    end else if (cp_en) begin
      goal = $ln(target_hz() / (band_low_hz(int'(band)) * drift)) / LN_STEP;
      if (goal > SPAN + REACH) goal = SPAN + REACH;
      if (goal < -REACH) goal = -REACH;
      position = position + (goal - position) * LOOP_ALPHA;
    end
    frequency = ring_hz(int'(band), position);
    phase_locked = cp_en && !clamp_lo && !clamp_hi
                && frequency > target_hz() * (1.0 - LOCK_SPAN)
                && frequency < target_hz() * (1.0 + LOCK_SPAN);
  end

  // FEEDBACK CLOCK
  // Once the loop is within LOCK_SPAN the feedback edges are placed on the reference grid,
  // as the phase detector would hold them. Otherwise they follow the ring frequency.
  task automatic rise();
    if (swallow > 0) swallow = swallow - 1;
    else             fb_clk = 1'b1;
  endtask

  real residue = 0.0;

  task automatic wait_half();
    real half_ps;
    int  whole;
    half_ps = (nsel ? 20.0 : 16.0) * 1.0e12 / (2.0 * frequency) + residue;
    whole   = $rtoi(half_ps);
    residue = half_ps - whole;
    #(whole);
  endtask

  initial begin
    fb_clk = 1'b0;
    @(posedge ref_clk);
    forever begin
      if (!running || frequency <= 0.0) begin
        @(posedge ref_clk);
      end else if (phase_locked && pinned) begin
        // falling edge 1 ps either side of the rising reference edge, at random
        jitter_state = jitter_state * 32'd1103515245 + 32'd12345;
        @(negedge ref_clk);
        rise();
        #(jitter_state[16] ? REF_PS / 2.0 + 1.0 : REF_PS / 2.0 - 1.0);
        fb_clk = 1'b0;
      end else if (phase_locked) begin
        @(posedge ref_clk);
        #30;
        rise();
        #(REF_PS / 2.0);
        fb_clk = 1'b0;
      end else begin
        wait_half();
        rise();
        wait_half();
        fb_clk = 1'b0;
      end
    end
  end

endmodule
