// Start-up sequencer, band search, lock detector and register block of the PLL.
`timescale 1ns / 1ps

module pll_logic (
  input  logic       clk,          // reference, 156.25 MHz
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       reg_sel,
  input  logic       reg_write,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic       nsel,
  output logic       clamp_lo,
  output logic       clamp_hi,
  output logic       cp_en,
  output logic       lock,
  output logic       settle
);

  localparam int WIDTH        = 10;    // feedback/2 counter
  localparam int WAIT_CYCLES  = 3125;  // 20 us of reference cycles
  localparam int STEP_TICKS   = 16;    // ref/2 cycles after a band step
  localparam int CLAMP_TICKS  = 48;    // and after the clamp moves
  localparam int SEARCH_TICKS = 128;
  localparam int LOCK_TICKS   = 64;
  localparam int LOCK_WINDOWS = 8;
  localparam int STALL_TICKS  = 8;

  typedef enum logic [2:0] {
    WAIT        = 3'd0,
    IDLE        = 3'd1,
    SETTLE_HIGH = 3'd2,
    COUNT_HIGH  = 3'd3,
    SETTLE_LOW  = 3'd4,
    COUNT_LOW   = 3'd5,
    TRACK       = 3'd6,
    FAIL        = 3'd7
  } state_t;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] result;
    result = value;
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  // RESET SYNCHRONISER
  logic reset_first;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_first <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      reset_n     <= reset_first;
    end

  // FEEDBACK COUNT AND SAMPLING
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] sync_first;
  logic [WIDTH-1:0] sync_second;
  logic [WIDTH-1:0] fb_now;
  logic [WIDTH-1:0] fb_count;      // sampled feedback/2 count
  logic [WIDTH-1:0] ref_count;     // ref/2 count
  logic [3:0]       stall;
  logic             stalled;
  logic             tick;          // one reference cycle in two

  pll_fb_counter #(.WIDTH(WIDTH)) feedback_counter (
    .fb_clk (fb_clk),
    .rst_n  (rst_n),
    .gray   (fb_gray)
  );

  // The Gray code changes one bit at a time, so a sample taken while it moves is
  // either the old or the new count and no handshake is needed.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= fb_gray;
      sync_second <= sync_first;
    end

  assign fb_now = gray_to_binary(sync_second);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tick      <= 1'b0;
      fb_count  <= '0;
      ref_count <= '0;
      stall     <= '0;
    end else begin
      tick <= ~tick;
      if (tick) begin
        fb_count  <= fb_now;
        ref_count <= ref_count + 1'b1;
        if (fb_now != fb_count) stall <= '0;
        else if (stall != 4'hf) stall <= stall + 1'b1;
      end
    end

  assign stalled = stall >= 4'(STALL_TICKS);

  // REGISTERS
  logic       write_ctrl;
  logic       write_band;
  logic       write_status;
  logic       nsel_q;
  logic       override_q;
  logic       auto_recal_q;
  logic [4:0] override_band;

  assign write_ctrl   = reg_sel && reg_write && reg_addr == 2'd0;
  assign write_band   = reg_sel && reg_write && reg_addr == 2'd1;
  assign write_status = reg_sel && reg_write && reg_addr == 2'd2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      nsel_q        <= 1'b0;
      override_q    <= 1'b0;
      auto_recal_q  <= 1'b0;
      override_band <= '0;
    end else begin
      if (write_ctrl) begin
        nsel_q       <= reg_wdata[1];
        override_q   <= reg_wdata[2];
        auto_recal_q <= reg_wdata[3];
      end
      if (write_band) override_band <= reg_wdata[4:0];
    end

  // SEQUENCER, BAND SEARCH AND LOCK DETECTOR
  state_t                  state;
  logic [11:0]             timer;
  logic [11:0]             settle_end;
  logic [4:0]              band_search;
  logic [WIDTH-1:0]        window_start;
  logic [WIDTH-1:0]        window_count;
  logic signed [WIDTH:0]   count_error;   // window count minus its target of 128
  logic [7:0]              count_q;
  logic                    start_pending;
  logic                    cal_done;
  logic                    cal_fail;
  logic                    lost_lock;
  logic                    locked;
  logic [3:0]              windows;
  logic [WIDTH-1:0]        difference;    // feedback/2 count minus ref/2 count
  logic [WIDTH-1:0]        low;
  logic [WIDTH-1:0]        high;
  logic [WIDTH-1:0]        new_low;
  logic [WIDTH-1:0]        new_high;
  logic                    steady;
  logic [WIDTH-1:0]        lock_value;
  logic signed [WIDTH-1:0] drift;
  logic                    lost;

  // lf_int takes up to 454 ns to settle a clamp change, the ring a few tens of ns a band step
  assign settle_end = state == SETTLE_LOW || band_search == 5'd0 ? 12'(CLAMP_TICKS - 1)
                                                                 : 12'(STEP_TICKS - 1);
  assign window_count = fb_count - window_start;
  assign count_error  = $signed({1'b0, window_count}) - $signed((WIDTH + 1)'(SEARCH_TICKS));

  assign difference = fb_count - ref_count;
  assign new_low    = $signed(difference - low) < 0 ? difference : low;
  assign new_high   = $signed(difference - high) > 0 ? difference : high;
  assign steady     = new_high - new_low <= WIDTH'(1);
  assign drift      = $signed(difference - lock_value);
  assign lost       = drift >= 2 || drift <= -2 || stalled;

  state_t           state_next;
  logic [11:0]      timer_next;
  logic [4:0]       band_search_next;
  logic [WIDTH-1:0] window_start_next;
  logic [7:0]       count_next;
  logic             start_next;
  logic             cal_done_next;
  logic             cal_fail_next;
  logic             lost_lock_next;
  logic             locked_next;
  logic [3:0]       windows_next;
  logic [WIDTH-1:0] low_next;
  logic [WIDTH-1:0] high_next;
  logic [WIDTH-1:0] lock_value_next;
  logic             go_restart;
  logic             go_track;
  logic             go_fail;

  always_comb begin
    state_next        = state;
    timer_next        = timer;
    band_search_next  = band_search;
    window_start_next = window_start;
    count_next        = count_q;
    start_next        = start_pending;
    cal_done_next     = cal_done;
    cal_fail_next     = cal_fail;
    lost_lock_next    = lost_lock;
    locked_next       = locked;
    windows_next      = windows;
    low_next          = low;
    high_next         = high;
    lock_value_next   = lock_value;
    go_restart        = 1'b0;
    go_track          = 1'b0;
    go_fail           = 1'b0;

    if (write_status && reg_wdata[3]) lost_lock_next = 1'b0;

    if (state == WAIT) begin
      if (timer == 12'(WAIT_CYCLES - 1)) begin
        state_next = IDLE;
        timer_next = '0;
      end else begin
        timer_next = timer + 1'b1;
      end
    end else if (tick) begin
      if (start_pending) begin
        start_next = 1'b0;
        go_restart = 1'b1;
      end else begin
        case (state)
          SETTLE_HIGH, SETTLE_LOW:
            if (stalled) begin
              go_fail = 1'b1;
            end else if (timer == settle_end) begin
              if (state == SETTLE_HIGH) state_next = COUNT_HIGH;
              else                      state_next = COUNT_LOW;
              timer_next        = '0;
              window_start_next = fb_count;
            end else begin
              timer_next = timer + 1'b1;
            end

          COUNT_HIGH:
            if (stalled) begin
              go_fail = 1'b1;
            end else if (timer == 12'(SEARCH_TICKS - 1)) begin
              count_next = window_count > WIDTH'(255) ? 8'hff : window_count[7:0];
              timer_next = '0;
              if (count_error < 0) begin
                if (band_search == 5'd31) begin
                  go_fail = 1'b1;
                end else begin
                  band_search_next = band_search + 1'b1;
                  state_next       = SETTLE_HIGH;
                end
              end else begin
                state_next = SETTLE_LOW;
              end
            end else begin
              timer_next = timer + 1'b1;
            end

          COUNT_LOW:
            if (stalled) begin
              go_fail = 1'b1;
            end else if (timer == 12'(SEARCH_TICKS - 1)) begin
              count_next = window_count > WIDTH'(255) ? 8'hff : window_count[7:0];
              if (count_error > 0) begin
                go_fail = 1'b1;
              end else begin
                cal_done_next = 1'b1;
                go_track      = 1'b1;
              end
            end else begin
              timer_next = timer + 1'b1;
            end

          TRACK:
            if (!locked) begin
              if (steady) begin
                low_next  = new_low;
                high_next = new_high;
                if (timer == 12'(LOCK_TICKS - 1)) begin
                  timer_next = '0;
                  if (windows == 4'(LOCK_WINDOWS - 1)) begin
                    locked_next     = 1'b1;
                    lock_value_next = difference;
                    windows_next    = '0;
                  end else begin
                    windows_next = windows + 1'b1;
                  end
                end else begin
                  timer_next = timer + 1'b1;
                end
              end else begin
                go_track = 1'b1;
              end
            end else if (lost) begin
              locked_next    = 1'b0;
              lost_lock_next = 1'b1;
              if (auto_recal_q) go_restart = 1'b1;
              else              go_track   = 1'b1;
            end

          default: ;
        endcase
      end
    end

    // Calibration from band 0, or straight to tracking on the override band
    if (go_restart) begin
      cal_done_next = override_q;
      cal_fail_next = 1'b0;
      locked_next   = 1'b0;
      timer_next    = '0;
      if (override_q) begin
        go_track = 1'b1;
      end else begin
        band_search_next = '0;
        state_next       = SETTLE_HIGH;
      end
    end

    if (go_fail) begin
      state_next    = FAIL;
      cal_fail_next = 1'b1;
      timer_next    = '0;
    end

    // Lock detector starts over from the present difference
    if (go_track) begin
      state_next   = TRACK;
      timer_next   = '0;
      windows_next = '0;
      low_next     = difference;
      high_next    = difference;
    end

    if (write_ctrl && reg_wdata[0]) start_next = 1'b1;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= WAIT;
      timer         <= '0;
      band_search   <= '0;
      window_start  <= '0;
      count_q       <= '0;
      start_pending <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      lost_lock     <= 1'b0;
      locked        <= 1'b0;
      windows       <= '0;
      low           <= '0;
      high          <= '0;
      lock_value    <= '0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      band_search   <= band_search_next;
      window_start  <= window_start_next;
      count_q       <= count_next;
      start_pending <= start_next;
      cal_done      <= cal_done_next;
      cal_fail      <= cal_fail_next;
      lost_lock     <= lost_lock_next;
      locked        <= locked_next;
      windows       <= windows_next;
      low           <= low_next;
      high          <= high_next;
      lock_value    <= lock_value_next;
    end

  // ANALOG CONTROLS
  // Clamps and pumps break before they make, since lf_int shorts its clamp taps when both
  // clamps are on and an enabled pump would fight a clamp.
  logic want_high;
  logic want_low;
  logic want_pump;

  assign want_high = state == SETTLE_HIGH || state == COUNT_HIGH;
  assign want_low  = state == WAIT || state == IDLE || state == SETTLE_LOW
                  || state == COUNT_LOW || state == FAIL;
  assign want_pump = state == TRACK;

  // The bias filters stay bypassed until the loop tracks. Each band step of the search moves
  // the swing reference, and its filter (26 us) would otherwise lag through every window.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band     <= '0;
      clamp_lo <= 1'b1;
      clamp_hi <= 1'b0;
      cp_en    <= 1'b0;
      settle   <= 1'b1;
    end else begin
      band     <= override_q ? override_band : band_search;
      clamp_hi <= want_high && !clamp_lo && !cp_en;
      clamp_lo <= want_low && !clamp_hi && !cp_en;
      cp_en    <= want_pump && !clamp_lo && !clamp_hi;
      settle   <= state != TRACK;
    end

  assign nsel = nsel_q;
  assign lock = locked;

  // READ DATA
  logic [7:0] read_data;

  always_comb
    case (reg_addr)
      2'd0:    read_data = {4'b0, auto_recal_q, override_q, nsel_q, start_pending};
      2'd1:    read_data = {3'b0, band};
      2'd2:    read_data = {1'b0, state, lost_lock, cal_fail, cal_done, locked};
      default: read_data = count_q;
    endcase

  assign reg_rdata = reg_sel ? read_data : 8'h00;

  logic unused_wdata;
  assign unused_wdata = &{1'b0, reg_wdata[7:5]};

endmodule
