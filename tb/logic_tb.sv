`timescale 1ps / 1ps

module logic_tb;

  localparam int REF_PS = 6400;
  localparam real CYCLES_PER_US = 156.25;

  localparam logic [1:0] CTRL = 2'd0, BAND = 2'd1, STATUS = 2'd2, COUNT = 2'd3;
  localparam logic [7:0] START = 8'h01, NSEL20 = 8'h02, OVERRIDE = 8'h04, AUTO_RECAL = 8'h08;
  localparam logic [7:0] LOCKED = 8'h01, CAL_DONE = 8'h02, CAL_FAIL = 8'h04, LOST_LOCK = 8'h08;
  localparam logic [2:0] STATE_WAIT = 3'd0, STATE_IDLE = 3'd1, STATE_COUNT_LOW = 3'd5, STATE_TRACK = 3'd6,
                         STATE_FAIL = 3'd7;

  localparam int BAND_N16 = 7;   // lowest band reaching 2.5 GHz at its high clamp
  localparam int BAND_N20 = 13;  // and 3.125 GHz
  localparam real COUNT_AT_LOW = 121.96;  // feedback/2 count of the chosen band at its low clamp

  // DEVICE AND LOOP
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_sel = 1'b0;
  logic       reg_write = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic       nsel;
  logic       clamp_lo;
  logic       clamp_hi;
  logic       cp_en;
  logic       lock;
  logic       settle;
  logic       fb_clk;

  pll_logic dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fb_clk    (fb_clk),
    .reg_sel   (reg_sel),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .nsel      (nsel),
    .clamp_lo  (clamp_lo),
    .clamp_hi  (clamp_hi),
    .cp_en     (cp_en),
    .lock      (lock),
    .settle    (settle)
  );

  loop_model model (
    .ref_clk  (clk),
    .band     (band),
    .nsel     (nsel),
    .clamp_lo (clamp_lo),
    .clamp_hi (clamp_hi),
    .cp_en    (cp_en),
    .fb_clk   (fb_clk)
  );

  always #(REF_PS / 2) clk = ~clk;

  // CHECKS
  int    failures = 0;
  int    case_start = 0;
  string case_name = "";
  real   release_time = 0.0;

  function automatic real now_us();
    return ($realtime - release_time) / 1.0e6;
  endfunction

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s: %s (t = %0.2f us)", case_name, message, now_us());
    end
  endtask

  // MONITORS
  bit  both_clamps;
  bit  pump_on_clamp;
  bit  short_step;
  bit  high_clamp_seen;
  bit  lock_dropped;
  int  difference_moves;
  bit  settle_early;
  bit  settle_rose;
  real settle_fall = -1.0;
  real wait_end = -1.0;
  real window_end = -1.0;
  real pump_start = -1.0;
  real band_since = 0.0;
  logic [2:0] state_before = STATE_WAIT;

  always @(negedge clk) begin
    if (clamp_lo && clamp_hi) both_clamps = 1'b1;
    if (cp_en && (clamp_lo || clamp_hi)) pump_on_clamp = 1'b1;
    if (clamp_hi) high_clamp_seen = 1'b1;
    if (rst_n && !settle && 3'(dut.state) != STATE_TRACK) settle_early = 1'b1;
  end

  always @(posedge clk) begin
    if (rst_n && state_before == STATE_WAIT && 3'(dut.state) != STATE_WAIT && wait_end < 0.0)
      wait_end = now_us();
    if (rst_n && state_before == STATE_COUNT_LOW && 3'(dut.state) != STATE_COUNT_LOW)
      window_end = now_us();
    state_before = 3'(dut.state);
  end

  // A search step holds each band through its settling time and window (144 ref/2 cycles).
  always @(band) begin
    if (rst_n && clamp_hi && band != 5'd0 && $realtime - band_since < 144.0 * 2 * REF_PS)
      short_step = 1'b1;
    band_since = $realtime;
  end

  always @(negedge settle) if (rst_n) settle_fall = now_us();
  always @(posedge settle) if (rst_n) settle_rose = 1'b1;
  always @(posedge cp_en) if (rst_n) pump_start = now_us();
  always @(negedge lock) lock_dropped = 1'b1;
  always @(dut.difference) if (lock) difference_moves = difference_moves + 1;

  // REGISTER PORT
  task automatic reg_put(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_sel   = 1'b1;
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_sel   = 1'b0;
    reg_write = 1'b0;
    reg_wdata = 8'h00;
  endtask

  task automatic reg_get(input logic [1:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_sel  = 1'b1;
    reg_addr = address;
    #1;
    data = reg_rdata;
    @(negedge clk);
    reg_sel = 1'b0;
  endtask

  // WAITS, BOUNDED BY REFERENCE CYCLES
  task automatic pause_us(input real span);
    repeat ($rtoi(span * CYCLES_PER_US)) @(posedge clk);
  endtask

  task automatic poll_status(input logic [7:0] mask, input real span, output logic [7:0] status);
    int polls;
    polls = $rtoi(span * CYCLES_PER_US / 32.0) + 1;
    repeat (polls) begin
      reg_get(STATUS, status);
      if ((status & mask) != 8'h00) return;
      repeat (30) @(posedge clk);
    end
  endtask

  task automatic wait_lock(input logic level, input real span, output bit reached);
    reached = 1'b0;
    repeat ($rtoi(span * CYCLES_PER_US)) begin
      if (lock == level) begin
        reached = 1'b1;
        return;
      end
      @(posedge clk);
    end
  endtask

  task automatic wait_band(input int code, input real span, output bit reached);
    reached = 1'b0;
    repeat ($rtoi(span * CYCLES_PER_US)) begin
      if (int'(band) == code) begin
        reached = 1'b1;
        return;
      end
      @(posedge clk);
    end
  endtask

  // CASE FRAME
  task automatic begin_case(input string name);
    case_name  = name;
    case_start = failures;
    rst_n = 1'b0;
    model.drift    = 1.0;
    model.running  = 1'b1;
    model.pinned   = 1'b0;
    model.swallow  = 0;
    model.position = 0.0;
    model.residue  = 0.0;
    model.jitter_state = 32'd12345;
    repeat (8) @(posedge clk);
    check(settle && !cp_en && !lock && !clamp_hi && clamp_lo && band == 5'd0 && !nsel,
          "outputs in reset");
    @(negedge clk);
    rst_n = 1'b1;
    release_time = $realtime;
    // the register port leaves reset two reference cycles after rst_n
    repeat (3) @(posedge clk);
    both_clamps      = 1'b0;
    pump_on_clamp    = 1'b0;
    short_step       = 1'b0;
    high_clamp_seen  = 1'b0;
    settle_early     = 1'b0;
    settle_rose      = 1'b0;
    settle_fall      = -1.0;
    wait_end         = -1.0;
    window_end       = -1.0;
    pump_start       = -1.0;
  endtask

  task automatic end_case();
    check(!both_clamps, "clamp_lo and clamp_hi asserted together");
    check(!pump_on_clamp, "cp_en high while a clamp is asserted");
    check(!short_step, "band stepped before its settling time and window ended");
    $display("case %-14s %s (%0d failed checks, %0.1f us)", case_name,
             failures == case_start ? "pass" : "FAIL", failures - case_start, now_us());
  endtask

  // Starts calibration at reset release and waits for its outcome
  task automatic calibrate(input logic [7:0] control, input real search_budget_us,
                           output logic [7:0] status);
    logic [7:0] data;
    reg_put(CTRL, control | START);
    reg_get(CTRL, data);
    check(data == (control | START), $sformatf("CTRL reads %02h during the wait", data));
    poll_status(8'hff, 21.0, status);
    check(wait_end >= 20.0 && wait_end < 20.1, $sformatf("wait ended %0.3f us after reset", wait_end));
    poll_status(CAL_DONE | CAL_FAIL, search_budget_us + 1.0, status);
    check(now_us() - wait_end <= search_budget_us,
          $sformatf("search took %0.1f us", now_us() - wait_end));
    $display("  %s: search ended %0.1f us after the wait, STATUS %02h", case_name,
             now_us() - wait_end, status);
  endtask

  task automatic calibrate_and_lock(input logic [7:0] control, input int expected_band);
    logic [7:0] status;
    logic [7:0] data;
    bit         reached;
    real        done_at;
    calibrate(control, 65.0, status);
    done_at = now_us();
    check(status[2:1] == 2'b01, $sformatf("calibration ended with STATUS %02h", status));
    check(int'(band) == expected_band, $sformatf("band %0d, expected %0d", band, expected_band));
    reg_get(BAND, data);
    check(data == 8'(expected_band), $sformatf("BAND reads %02h", data));
    reg_get(COUNT, data);
    check(real'(data) > COUNT_AT_LOW - 1.5 && real'(data) < COUNT_AT_LOW + 1.5,
          $sformatf("COUNT reads %0d", data));
    wait_lock(1'b1, 15.0, reached);
    check(reached, "no lock within 15 us of cal_done");
    check(now_us() <= 200.0, $sformatf("lock %0.1f us after reset", now_us()));
    $display("  %s: lock %0.1f us after reset, %0.1f us after cal_done, band %0d", case_name,
             now_us(), now_us() - done_at, band);
    reg_get(STATUS, data);
    check(data == {1'b0, STATE_TRACK, 4'b0011}, $sformatf("STATUS reads %02h in lock", data));
  endtask

  // CASES
  task automatic case_registers();
    logic [7:0] data;
    begin_case("registers");
    reg_get(CTRL, data);
    check(data == 8'h00, $sformatf("CTRL resets to %02h", data));
    reg_get(BAND, data);
    check(data == 8'h00, $sformatf("BAND resets to %02h", data));
    reg_get(STATUS, data);
    check(data == {1'b0, STATE_WAIT, 4'b0000}, $sformatf("STATUS resets to %02h", data));
    reg_get(COUNT, data);
    check(data == 8'h00, $sformatf("COUNT resets to %02h", data));

    reg_put(CTRL, NSEL20 | OVERRIDE | AUTO_RECAL);
    reg_get(CTRL, data);
    check(data == 8'h0e, $sformatf("CTRL reads %02h after writing 0e", data));
    check(nsel, "nsel low after writing CTRL.nsel");
    reg_put(CTRL, 8'hf0);
    reg_get(CTRL, data);
    check(data == 8'h00, $sformatf("CTRL reads %02h after writing f0", data));
    check(!nsel, "nsel high after clearing CTRL.nsel");

    reg_put(BAND, 8'hf5);
    reg_get(BAND, data);
    check(data == 8'h00, $sformatf("BAND reads %02h without override", data));
    reg_put(CTRL, OVERRIDE);
    reg_get(BAND, data);
    check(data == 8'h15 && band == 5'd21, $sformatf("BAND reads %02h with override", data));
    reg_put(BAND, 8'h0a);
    reg_get(BAND, data);
    check(data == 8'h0a && band == 5'd10, $sformatf("BAND reads %02h after writing 0a", data));
    reg_put(CTRL, 8'h00);
    reg_get(BAND, data);
    check(data == 8'h00 && band == 5'd0, $sformatf("BAND reads %02h after override off", data));

    reg_put(STATUS, 8'hff);
    reg_get(STATUS, data);
    check(data == {1'b0, STATE_WAIT, 4'b0000}, $sformatf("STATUS reads %02h after writing ff", data));
    reg_put(COUNT, 8'h55);
    reg_get(COUNT, data);
    check(data == 8'h00, $sformatf("COUNT reads %02h after writing 55", data));

    @(negedge clk);
    reg_addr = STATUS;
    #1;
    check(reg_rdata == 8'h00, "reg_rdata not zero with reg_sel low");

    poll_status(8'hf0, 21.0, data);
    check(data == {1'b0, STATE_IDLE, 4'b0000}, $sformatf("STATUS reads %02h after the wait", data));
    check(wait_end >= 20.0 && wait_end < 20.1, $sformatf("wait ended %0.3f us after reset", wait_end));
    check(settle, "settle low in IDLE");
    pause_us(5.0);
    check(!cp_en && clamp_lo && !high_clamp_seen, "search ran without start");

    // start taken from IDLE
    reg_put(CTRL, START);
    pause_us(1.0);
    reg_get(STATUS, data);
    check(data[6:4] == 3'd3 && clamp_hi, $sformatf("STATUS reads %02h after start", data));
    reg_get(CTRL, data);
    check(data == 8'h00, $sformatf("CTRL.start reads %02h once taken", data));
    end_case();
  endtask

  task automatic case_lock(input string name, input logic [7:0] control, input int expected_band);
    logic [7:0] data;
    begin_case(name);
    calibrate_and_lock(control, expected_band);
    check(nsel == control[1], "nsel does not follow CTRL");
    lock_dropped = 1'b0;
    pause_us(30.0);
    reg_get(STATUS, data);
    check(!lock_dropped && data[3:0] == 4'b0011, $sformatf("STATUS reads %02h after 30 us", data));
    end_case();
  endtask

  task automatic case_ring_slow();
    logic [7:0] status;
    begin_case("ring_slow");
    model.drift = 0.45;
    calibrate(NSEL20, 65.0, status);
    check(status[2:1] == 2'b10, $sformatf("calibration ended with STATUS %02h", status));
    check(status[6:4] == STATE_FAIL && band == 5'd31, $sformatf("state %0d band %0d", status[6:4], band));
    check(!cp_en && clamp_lo && !clamp_hi && !lock, "controls after cal_fail");
    end_case();
  endtask

  task automatic case_ring_fast();
    logic [7:0] status;
    logic [7:0] data;
    begin_case("ring_fast");
    model.drift = 3.0;
    calibrate(8'h00, 65.0, status);
    check(status[2:1] == 2'b10, $sformatf("calibration ended with STATUS %02h", status));
    check(status[6:4] == STATE_FAIL && band == 5'd0, $sformatf("state %0d band %0d", status[6:4], band));
    reg_get(COUNT, data);
    check(data == 8'hff, $sformatf("COUNT reads %02h, expected saturation", data));
    check(!cp_en && clamp_lo && !clamp_hi && !lock, "controls after cal_fail");
    end_case();
  endtask

  task automatic case_stop_search();
    logic [7:0] status;
    bit         reached;
    real        stopped_at;
    begin_case("stop_search");
    reg_put(CTRL, NSEL20 | START);
    wait_band(5, 40.0, reached);
    check(reached, "search did not reach band 5");
    pause_us(1.0);
    model.running = 1'b0;
    stopped_at = now_us();
    poll_status(CAL_DONE | CAL_FAIL, 20.0, status);
    check(status[2:1] == 2'b10, $sformatf("search ended with STATUS %02h", status));
    check(now_us() - stopped_at < 1.0, $sformatf("cal_fail %0.2f us after the stop", now_us() - stopped_at));
    check(status[6:4] == STATE_FAIL && !cp_en && !lock, "state and controls after the stop");
    end_case();
  endtask

  task automatic case_stop_lock();
    logic [7:0] status;
    bit         reached;
    real        stopped_at;
    begin_case("stop_lock");
    calibrate_and_lock(8'h00, BAND_N16);
    pause_us(5.0);
    model.running = 1'b0;
    stopped_at = now_us();
    wait_lock(1'b0, 5.0, reached);
    check(reached && now_us() - stopped_at < 0.5,
          $sformatf("lock still high %0.2f us after the stop", now_us() - stopped_at));
    reg_get(STATUS, status);
    check(status == {1'b0, STATE_TRACK, 4'b1010}, $sformatf("STATUS reads %02h after the stop", status));
    reg_put(STATUS, LOST_LOCK);
    reg_get(STATUS, status);
    check(status[3] == 1'b0, "lost_lock not cleared by writing 1");
    reg_put(CTRL, START);
    poll_status(CAL_FAIL, 5.0, status);
    check(status[2:1] == 2'b10, $sformatf("restart on a dead clock gave STATUS %02h", status));
    end_case();
  endtask

  task automatic case_slip();
    logic [7:0] status;
    bit         reached;
    begin_case("slip");
    calibrate_and_lock(8'h00, BAND_N16);
    pause_us(5.0);
    // two slips are one count, which the detector tolerates, and it keeps that count
    model.swallow = 2;
    pause_us(10.0);
    check(lock, "lock lost after two slipped cycles");
    model.swallow = 2;
    wait_lock(1'b0, 3.0, reached);
    check(reached, "lock kept after four slipped cycles in all");
    reg_get(STATUS, status);
    check(status[3] && status[6:4] == STATE_TRACK && band == 5'(BAND_N16),
          $sformatf("STATUS reads %02h, band %0d after the slips", status, band));
    wait_lock(1'b1, 15.0, reached);
    check(reached, "no lock again after the slips");
    reg_get(STATUS, status);
    check(status[3:0] == 4'b1011, $sformatf("STATUS reads %02h in lock again", status));
    reg_put(STATUS, LOST_LOCK);
    reg_get(STATUS, status);
    check(status[3:0] == 4'b0011, $sformatf("STATUS reads %02h after clearing lost_lock", status));
    end_case();
  endtask

  task automatic case_slip_recal();
    logic [7:0] status;
    bit         reached;
    begin_case("slip_recal");
    calibrate_and_lock(NSEL20 | AUTO_RECAL, BAND_N20);
    pause_us(5.0);
    high_clamp_seen = 1'b0;
    model.swallow = 4;
    wait_lock(1'b0, 3.0, reached);
    check(reached, "lock kept after four slipped cycles");
    pause_us(1.0);
    check(high_clamp_seen && !cp_en, "no recalibration after lost_lock");
    wait_lock(1'b1, 80.0, reached);
    check(reached, "no lock after recalibration");
    reg_get(STATUS, status);
    check(status[3:0] == 4'b1011 && band == 5'(BAND_N20),
          $sformatf("STATUS reads %02h, band %0d after recalibration", status, band));
    end_case();
  endtask

  // Ramps the ring down until the loop sits 0.5% short at the end of its reach
  task automatic ramp_to_shortfall(input int code);
    real final_drift;
    final_drift = model.drift_for_shortfall(code, 0.995);
    for (int i = 1; i <= 400; i++) begin
      model.drift = 1.0 + (final_drift - 1.0) * i / 400.0;
      pause_us(0.1);
      if (!lock && model.frequency > 0.999 * model.target_hz()) begin
        check(1'b0, "lock lost while the loop still tracked the drift");
        return;
      end
    end
  endtask

  task automatic case_shortfall();
    logic [7:0] status;
    bit         reached;
    real        ramp_end;
    begin_case("shortfall");
    calibrate_and_lock(NSEL20, BAND_N20);
    lock_dropped = 1'b0;
    ramp_to_shortfall(BAND_N20);
    ramp_end = now_us();
    check(model.frequency < 0.9955 * 3.125e9 && model.frequency > 0.9945 * 3.125e9,
          $sformatf("ring at %0.4f GHz after the ramp", model.frequency / 1.0e9));
    wait_lock(1'b0, 15.0, reached);
    check(reached, "lock kept with a 0.5% frequency error");
    $display("  %s: lock fell %0.1f us after the ramp ended", case_name, now_us() - ramp_end);
    reg_get(STATUS, status);
    check(status == {1'b0, STATE_TRACK, 4'b1010}, $sformatf("STATUS reads %02h", status));
    lock_dropped = 1'b0;
    wait_lock(1'b1, 40.0, reached);
    check(!reached, "lock declared with a 0.5% frequency error");
    end_case();
  endtask

  task automatic case_shortfall_recal();
    logic [7:0] status;
    bit         reached;
    begin_case("shortfall_recal");
    calibrate_and_lock(AUTO_RECAL, BAND_N16);
    ramp_to_shortfall(BAND_N16);
    wait_lock(1'b0, 15.0, reached);
    check(reached, "lock kept with a 0.5% frequency error");
    wait_lock(1'b1, 80.0, reached);
    check(reached, "no lock after recalibration");
    reg_get(STATUS, status);
    check(status[3:0] == 4'b1011 && (band == 5'd9 || band == 5'd10),
          $sformatf("STATUS reads %02h, band %0d after recalibration", status, band));
    end_case();
  endtask

  // The counting edge of the feedback clock sits on the sampling edge, 1 ps either side at
  // random. The sample is ambiguous only when the count moves on an edge that the ref/2
  // sampling takes, so the bench drops one feedback pulse if the phase came out the other way.
  task automatic case_pinned();
    logic [7:0] status;
    bit         reached;
    bit         tick_before;
    begin_case("pinned");
    model.pinned = 1'b1;
    calibrate(NSEL20, 65.0, status);
    check(status[2:1] == 2'b01 && int'(band) == BAND_N20,
          $sformatf("calibration ended with STATUS %02h on band %0d", status, band));
    repeat (1000) begin
      if (model.phase_locked) break;
      @(posedge clk);
    end
    pause_us(0.5);
    check(model.phase_locked && !lock, "loop model not in phase before the lock flag");
    @(dut.feedback_counter.gray);
    tick_before = clk ? !dut.tick : dut.tick;
    if (!tick_before) model.swallow = 1;
    wait_lock(1'b1, 15.0, reached);
    check(reached, "no lock with the counting edge on the sampling edge");
    lock_dropped     = 1'b0;
    difference_moves = 0;
    repeat (60) pause_us(0.8192);
    reg_get(STATUS, status);
    check(!lock_dropped && status[3:0] == 4'b0011,
          $sformatf("STATUS reads %02h after 60 windows", status));
    check(difference_moves > 100,
          $sformatf("the count difference moved only %0d times in lock", difference_moves));
    $display("  %s: the count difference moved %0d times in 60 windows", case_name, difference_moves);
    end_case();
  endtask

  // The bias filters stay bypassed from reset through the last search window, and settle
  // falls no later than the pumps start.
  task automatic case_settle();
    bit reached;
    begin_case("settle");
    calibrate_and_lock(NSEL20, BAND_N20);
    check(!settle_early, "settle low before the loop tracked");
    check(window_end > 20.0 && settle_fall >= window_end && settle_fall < window_end + 0.02,
          $sformatf("settle fell %0.3f us after reset, last window ended at %0.3f us", settle_fall, window_end));
    check(pump_start >= settle_fall, $sformatf("pumps started at %0.3f us, settle fell at %0.3f us",
                                               pump_start, settle_fall));
    pause_us(10.0);
    check(!settle && !settle_rose && cp_en && lock, "settle or controls in TRACK");
    $display("  %s: last window ended %0.3f us, settle fell %0.3f us, pumps started %0.3f us after reset",
             case_name, window_end, settle_fall, pump_start);
    end_case();
  endtask

  task automatic case_override();
    logic [7:0] status;
    logic [7:0] data;
    bit         reached;
    begin_case("override");
    reg_put(BAND, 8'(BAND_N20));
    calibrate(NSEL20 | OVERRIDE, 1.0, status);
    check(status[2:1] == 2'b01 && !high_clamp_seen, $sformatf("STATUS reads %02h", status));
    wait_lock(1'b1, 15.0, reached);
    check(reached && band == 5'(BAND_N20), $sformatf("lock %b on band %0d", lock, band));
    reg_put(BAND, 8'd12);
    reg_get(BAND, data);
    check(data == 8'd12 && band == 5'd12, $sformatf("BAND reads %02h", data));
    end_case();
  endtask

  initial begin
    case_registers();
    case_lock("lock_n16", 8'h00, BAND_N16);
    case_lock("lock_n20", NSEL20, BAND_N20);
    case_settle();
    case_ring_slow();
    case_ring_fast();
    case_stop_search();
    case_stop_lock();
    case_slip();
    case_slip_recal();
    case_shortfall();
    case_shortfall_recal();
    case_pinned();
    case_override();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
