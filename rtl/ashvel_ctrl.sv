// Sequencer, calibrations, lock detection and register block of the Ashvel clock, on the reference clock.
module ashvel_ctrl #(
  parameter int unsigned BIAS_CYCLES   = 64,
  parameter int unsigned SETTLE_CYCLES = 24,   // preset to half a count before a count (83 ns at ss)
  parameter int unsigned BAND_CYCLES   = 4,    // band switch before a table count
  parameter int unsigned TRACK_WINDOWS = 8,
  parameter int unsigned FLAG_CYCLES   = 16,
  parameter int unsigned INJ_WAIT      = 16,
  parameter int unsigned INJ_SETTLE    = 8,    // held ring to its kicked lag, not watched
  parameter int unsigned INJ_WATCH     = 40,   // a free ring drifts past half a 4 GHz period
  parameter int unsigned CONFIRM_LIMIT = 512,
  // trim times SLOPE, the loop gain of trim 9.3 at Kvco/f 0.7 per volt (9.3 x 0.7 x 0.075 V x 1024)
  parameter int unsigned TRIM_PRODUCT  = 500,
  // counts below the target that a band's mid-preset count must read, so that N fref lands clear of the knee
  parameter int unsigned BAND_MARGIN   = 2,
  parameter int unsigned MON_PERIOD    = 64,
  parameter int unsigned MON_RUN       = 4     // flag samples in a row that start a monitor hop
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  // REGISTER PORT
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // FROM THE ANALOG CORE
  input  logic       div_clk,
  input  logic       inj_seen,
  input  logic       phase_lock,
  input  logic       vc_low,
  input  logic       vc_high,

  // TO THE ANALOG CORE, CHANGED ON THE FALLING REFERENCE EDGE
  output logic       bias_en,
  output logic [1:0] preset,
  output logic [4:0] band,
  output logic [3:0] mc,
  output logic [3:0] trim,
  output logic       pump_en,
  output logic       pump_kick,
  output logic       inj_en,
  output logic       mon_clk,

  // STATUS
  output logic       lock,
  output logic       inj_lock,
  output logic       fallback,
  output logic       cal_fail
);

  localparam int unsigned SHORT_WINDOW = 64;   // also the on-frequency count
  localparam int unsigned BAND_TARGET  = SHORT_WINDOW - BAND_MARGIN;
  localparam int unsigned LONG_WINDOW  = 1024;
  localparam int unsigned COUNT_WIDTH  = 12;

  localparam logic [1:0] PRESET_OFF  = 2'd0;
  localparam logic [1:0] PRESET_MID  = 2'd2;
  localparam logic [1:0] PRESET_HIGH = 2'd3;

  localparam logic [1:0] MODE_AUTO      = 2'd0;
  localparam logic [1:0] MODE_FALLBACK  = 2'd1;
  localparam logic [1:0] MODE_INJECTION = 2'd2;

  typedef enum logic [4:0] {
    S_OFF, S_BIAS, S_TABLE, S_SCAN, S_SLOPE_MID, S_SLOPE_HIGH, S_DIVIDE, S_REACH,
    S_HOP, S_MON_COUNT, S_CHECK, S_TRACK, S_INJ_WAIT, S_INJ_TEST, S_INJ_CONFIRM, S_LOCKED, S_FAIL
  } state_t;

  state_t state;

  // RESET
  logic rst_ref_n;

  ashvel_reset_sync u_reset (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_ref_n)
  );

  // REGISTERS
  logic       ctrl_enable, band_override, trim_override;
  logic [1:0] ctrl_mode;
  logic [3:0] ncode;
  logic [4:0] band_value;
  logic [3:0] trim_value;
  logic [7:0] slope;
  logic       lol;
  logic       mon_enable;

  logic write_ctrl, write_ncode, write_band, write_trim, write_mon;
  assign write_ctrl  = reg_we && reg_addr == 3'd0;
  assign write_ncode = reg_we && reg_addr == 3'd1 && reg_wdata[3:0] != 4'd15;
  assign write_band  = reg_we && reg_addr == 3'd2;
  assign write_trim  = reg_we && reg_addr == 3'd3 && reg_wdata[3:0] != 4'd0;
  assign write_mon   = reg_we && reg_addr == 3'd6;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ctrl_enable   <= 1'b1;
      ctrl_mode     <= MODE_AUTO;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      ncode         <= 4'd8;
      band_value    <= 5'd16;
      trim_value    <= 4'd8;
      mon_enable    <= 1'b1;
    end else begin
      if (write_ctrl) begin
        ctrl_enable   <= reg_wdata[0];
        ctrl_mode     <= reg_wdata[2:1];
        band_override <= reg_wdata[3];
        trim_override <= reg_wdata[4];
      end
      if (write_ncode)
        ncode <= reg_wdata[3:0];
      if (write_band)
        band_value <= reg_wdata[4:0];
      if (write_trim)
        trim_value <= reg_wdata[3:0];
      if (write_mon)
        mon_enable <= reg_wdata[0];
    end

  // COUNT WINDOW
  // The request is retimed to the falling edge, so that a window opens and closes away from the
  // div_clk edges, which follow the rising reference edge in lock.
  typedef enum logic [1:0] {W_IDLE, W_OPEN, W_CLOSE} window_t;

  window_t                window_state;
  logic                   window_start, window_long, window_abort;
  logic                   window_done;
  logic [COUNT_WIDTH-1:0] window_count;
  logic [10:0]            window_left;
  logic [4:0]             wait_count;
  logic                   count_request, request_falling, acknowledge, acknowledge_sync, acknowledge_seen;
  logic                   start_held;
  logic [COUNT_WIDTH-1:0] div_count;

  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      request_falling <= 1'b0;
    else
      request_falling <= count_request;

  ashvel_counter #(.WIDTH(COUNT_WIDTH)) u_counter (
    .div_clk    (div_clk),
    .rst_n      (rst_n),
    .request    (request_falling),
    .acknowledge(acknowledge),
    .count      (div_count)
  );

  ashvel_sync u_acknowledge (
    .clk  (ref_clk),
    .rst_n(rst_ref_n),
    .d    (acknowledge),
    .q    (acknowledge_sync)
  );

  // A window that never saw the acknowledge, or whose acknowledge did not fall, had no div_clk and
  // reads zero. So does a start whose previous acknowledge stays high, as it does when div_clk stopped
  // inside the last window.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      window_state     <= W_IDLE;
      count_request    <= 1'b0;
      window_left      <= '0;
      wait_count       <= '0;
      acknowledge_seen <= 1'b0;
      window_done      <= 1'b0;
      window_count     <= '0;
      start_held       <= 1'b0;
    end else if (window_abort) begin
      window_state  <= W_IDLE;
      count_request <= 1'b0;
      window_done   <= 1'b0;
      start_held    <= 1'b0;
      wait_count    <= '0;
    end else begin
      window_done <= 1'b0;
      if (window_start)
        start_held <= 1'b1;
      case (window_state)
        W_IDLE:
          if (start_held && !acknowledge_sync) begin
            start_held       <= 1'b0;
            count_request    <= 1'b1;
            window_left      <= window_long ? 11'(LONG_WINDOW - 1) : 11'(SHORT_WINDOW - 1);
            acknowledge_seen <= 1'b0;
            wait_count       <= '0;
            window_state     <= W_OPEN;
          end else if (start_held && wait_count == 5'd31) begin
            start_held   <= 1'b0;
            window_count <= '0;
            window_done  <= 1'b1;
            wait_count   <= '0;
          end else if (start_held)
            wait_count <= wait_count + 1'b1;
        W_OPEN: begin
          if (acknowledge_sync)
            acknowledge_seen <= 1'b1;
          if (window_left == '0) begin
            count_request <= 1'b0;
            window_state  <= W_CLOSE;
          end else
            window_left <= window_left - 1'b1;
        end
        default:
          if (acknowledge_seen && !acknowledge_sync) begin
            window_count <= div_count;
            window_done  <= 1'b1;
            wait_count   <= '0;
            window_state <= W_IDLE;
          end else if (wait_count == 5'd31) begin
            window_count <= '0;
            window_done  <= 1'b1;
            wait_count   <= '0;
            window_state <= W_IDLE;
          end else
            wait_count <= wait_count + 1'b1;
      endcase
    end

  // BAND TABLE
  logic [7:0]  table_count [32];
  logic [3:0]  table_ncode;              // N code at which the table was counted
  logic        table_valid, slope_valid;
  logic [3:0]  mc_next;                  // N code of the loop
  logic [7:0]  short_count;

  assign short_count = window_count > 12'd255 ? 8'd255 : window_count[7:0];

  // BAND RULE
  // Band b serves N when its mid-preset count, scaled from the table's N to the new one, is under
  // BAND_TARGET and its faster neighbour's is at least BAND_TARGET, which puts N fref in the upper part
  // of b, clear of the knee below the low preset.
  // After a monitor hop's first count the table is scaled by that band's drift instead, since the ratios
  // between bands hold while the ring moves with temperature.
  logic [4:0]  scan_band;
  logic        scan_faster_high;
  logic        scan_for_hop, scan_for_monitor;
  logic [7:0]  first_count;
  logic [4:0]  first_band;
  logic        check_ready;              // the first count serves as the check of the band it counted
  logic [15:0] scan_scaled, scan_target;
  logic        scan_below;

  assign scan_scaled = scan_for_monitor ? 16'(table_count[scan_band]) * 16'(first_count)
                                        : 16'(table_count[scan_band]) * 16'(5'd16 + 5'(table_ncode));
  assign scan_target = scan_for_monitor ? 16'(BAND_TARGET) * 16'(table_count[first_band])
                                        : 16'(BAND_TARGET) * 16'(5'd16 + 5'(mc_next));
  assign scan_below  = scan_scaled < scan_target;

  // A band reaches N fref when its mid count, carried along the slope to the window top at 0.45 V
  // (5/3 of the mid-to-high preset span), is at least one count above the target.
  function automatic logic reaches(input logic [7:0] count, input logic [7:0] slope_code);
    return 22'(count) * (22'd3072 + 22'd5 * 22'(slope_code)) >= 22'(SHORT_WINDOW + 1) * 22'd3072;
  endfunction

  // SLOPE AND TRIM
  logic [COUNT_WIDTH-1:0] slope_mid;
  logic [22:0]            divide_rest;
  logic [3:0]             divide_bit;
  logic [8:0]             quotient;
  logic [3:0]             trim_cal;

  // Nearest trim to TRIM_PRODUCT / SLOPE, so that Icp Kvco/N holds the loop gain of the first cut
  always_comb begin
    logic [12:0] best, error;
    best     = 13'h1fff;
    error    = '0;
    trim_cal = 4'd8;
    if (slope_valid) begin
      trim_cal = 4'd15;
      for (int t = 1; t <= 15; t++) begin
        error = 13'(t) * 13'(slope) > 13'(TRIM_PRODUCT) ? 13'(t) * 13'(slope) - 13'(TRIM_PRODUCT)
                                                        : 13'(TRIM_PRODUCT) - 13'(t) * 13'(slope);
        if (slope != '0 && error < best) begin
          best     = error;
          trim_cal = 4'(t);
        end
      end
    end
  end

  // SEQUENCER
  logic [4:0]  band_cal;
  logic [10:0] timer;
  logic        counting;
  logic [3:0]  windows;
  logic [1:0]  on_run, off_run;
  logic [4:0]  flag_run;
  logic [1:0]  pump_history;
  logic        pending, stepped, stepped_slower, first_reaches;
  logic        seen_start, injection_ok, injection_held;
  logic        restart_hop;
  logic        retried;                  // a failed acquisition has counted the table once again
  logic        injection_known;          // a monitor hop from injection lock, whose injector has passed its test

  logic flag_valid, on_frequency, far_off;
  assign flag_valid   = phase_lock && pump_history == 2'b11;
  assign on_frequency = window_count >= 12'(SHORT_WINDOW - 1) && window_count <= 12'(SHORT_WINDOW + 1);
  assign far_off      = window_count <= 12'(SHORT_WINDOW - 2) || window_count >= 12'(SHORT_WINDOW + 2);

  // Check count of a hop. Too fast puts N fref in the lower half, and a faster neighbour whose table
  // count, rescaled by the drift that this count shows, falls short of the target means the band is
  // too slow.
  logic [15:0] neighbour_scaled, band_scaled;
  logic        check_too_fast, check_too_slow;
  assign neighbour_scaled = 16'(table_count[band_cal - 5'd1]) * 16'(short_count);
  assign band_scaled      = 16'(BAND_TARGET) * 16'(table_count[band_cal]);
  assign check_too_fast   = short_count >= 8'(BAND_TARGET);
  assign check_too_slow   = (band_cal != '0 && neighbour_scaled < band_scaled) || !reaches(short_count, slope);

  // After a step the count is judged against the band counted first, which brackets N fref by
  // measurement. A step to the slower band needs only its own count under the target. A step to the
  // faster band that counts at or above the target returns to the first band, unless that band failed
  // its reach. A second miss counts the table again, and the pick from the new table is not stepped.
  logic check_accepts;
  assign check_accepts = !stepped       ? !check_too_fast && !check_too_slow
                       : stepped_slower ? !check_too_fast
                                        : (check_too_fast && first_reaches) || (!check_too_fast && !check_too_slow);

  // Reach of the table's pick, and of its faster neighbour when the pick falls short
  logic       reach_picked, reach_faster;
  logic [4:0] band_reached;
  assign reach_picked = reaches(table_count[band_cal], slope);
  assign reach_faster = band_cal != '0 && reaches(table_count[band_cal - 5'd1], slope);
  assign band_reached = band_override || reach_picked ? band_cal : band_cal - 5'd1;

  // Writes that start a hop or a new start
  logic ctrl_changes, hop_request;
  assign ctrl_changes = write_ctrl && (reg_wdata[2:1] != ctrl_mode || reg_wdata[3] != band_override ||
                                       reg_wdata[4] != trim_override);
  assign hop_request  = write_ncode || ctrl_changes || (write_band && band_override);

  logic cold;
  assign cold = !table_valid || !slope_valid;

  // WINDOW MONITOR
  // The flags are sampled once every MON_PERIOD cycles in lock, a few cycles after mon_clk so that the
  // comparators have decided and the synchronisers have passed it on.
  localparam int unsigned MON_SAMPLE = 4;

  logic       vc_low_sync, vc_high_sync;
  logic [5:0] mon_timer;
  logic [2:0] low_run, high_run;
  logic       mon_low_seen, mon_high_seen, mon_disarmed;
  logic [3:0] mon_hops;
  logic       monitor_hop;
  logic [4:0] band_origin;
  logic [5:0] since_hop;                  // samples since it, saturating
  logic       mon_armed, mon_sample, mon_trigger, mon_slower;

  ashvel_sync u_vc_low (
    .clk  (ref_clk),
    .rst_n(rst_ref_n),
    .d    (vc_low),
    .q    (vc_low_sync)
  );

  ashvel_sync u_vc_high (
    .clk  (ref_clk),
    .rst_n(rst_ref_n),
    .d    (vc_high),
    .q    (vc_high_sync)
  );

  assign mon_armed   = mon_enable && !band_override && !mon_disarmed && state == S_LOCKED;
  assign mon_sample  = mon_armed && mon_timer == 6'(MON_SAMPLE);
  assign mon_slower  = low_run == 3'(MON_RUN - 1) && vc_low_sync;
  assign mon_trigger = mon_sample && (mon_slower || (high_run == 3'(MON_RUN - 1) && vc_high_sync));

  // A flag soon after a monitor hop means that the pick landed outside the window, and hopping again
  // could repeat for ever
  logic mon_again;
  assign mon_again = since_hop != 6'h3f;

  // Band that a hop check accepts, with the return to the first band after a faster step
  logic [4:0] band_accepted;
  assign band_accepted = stepped && !stepped_slower && check_too_fast ? band_cal + 1'b1 : band_cal;

  logic counts_here;
  assign counts_here = state == S_TABLE || state == S_SLOPE_MID || state == S_SLOPE_HIGH || state == S_MON_COUNT ||
                       (state == S_CHECK && !band_override && !check_ready) || state == S_TRACK || state == S_LOCKED;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state          <= S_OFF;
      for (int b = 0; b < 32; b++)
        table_count[b] <= '0;
      table_ncode    <= '0;
      table_valid    <= 1'b0;
      slope_valid    <= 1'b0;
      slope          <= '0;
      slope_mid      <= '0;
      divide_rest    <= '0;
      divide_bit     <= '0;
      quotient       <= '0;
      scan_band      <= '0;
      scan_faster_high <= 1'b1;
      scan_for_hop   <= 1'b0;
      scan_for_monitor <= 1'b0;
      first_count    <= '0;
      first_band     <= 5'd16;
      check_ready    <= 1'b0;
      band_cal       <= 5'd16;
      mc_next        <= 4'd8;
      timer          <= '0;
      counting       <= 1'b0;
      windows        <= '0;
      on_run         <= '0;
      off_run        <= '0;
      flag_run       <= '0;
      pump_history   <= '0;
      pending        <= 1'b0;
      first_reaches  <= 1'b0;
      stepped        <= 1'b0;
      stepped_slower <= 1'b0;
      seen_start     <= 1'b0;
      injection_ok   <= 1'b0;
      injection_held <= 1'b0;
      lol            <= 1'b0;
      window_start   <= 1'b0;
      window_long    <= 1'b0;
      window_abort   <= 1'b0;
      restart_hop    <= 1'b0;
      retried        <= 1'b0;
      injection_known <= 1'b0;
      mon_timer      <= '0;
      low_run        <= '0;
      high_run       <= '0;
      mon_low_seen   <= 1'b0;
      mon_high_seen  <= 1'b0;
      mon_disarmed   <= 1'b0;
      mon_hops       <= '0;
      monitor_hop    <= 1'b0;
      band_origin    <= 5'd16;
      since_hop      <= 6'h3f;
    end else begin
      window_start <= 1'b0;
      window_abort <= 1'b0;
      pump_history <= {pump_history[0], pump_en};
      flag_run     <= !flag_valid ? '0 : flag_run == 5'(FLAG_CYCLES) ? flag_run : flag_run + 1'b1;
      if (timer != '0)
        timer <= timer - 1'b1;

      // MONITOR SAMPLES
      mon_timer <= state == S_LOCKED && mon_timer != 6'(MON_PERIOD - 1) ? mon_timer + 1'b1 : '0;
      if (!mon_armed) begin
        low_run  <= '0;
        high_run <= '0;
      end else if (mon_sample) begin
        mon_low_seen  <= vc_low_sync;
        mon_high_seen <= vc_high_sync;
        low_run       <= vc_low_sync ? low_run + 1'b1 : '0;
        high_run      <= vc_high_sync ? high_run + 1'b1 : '0;
        if (since_hop != 6'h3f)
          since_hop <= since_hop + 1'b1;
      end
      if (write_ncode) begin
        mon_disarmed <= 1'b0;
        since_hop    <= 6'h3f;
      end

      // WRITES
      // A write while the table or slope is missing is held until both are counted.
      if (write_ncode || write_ctrl)
        lol <= 1'b0;
      restart_hop <= 1'b0;
      if (hop_request && state != S_OFF && !(write_ctrl && !reg_wdata[0])) begin
        if (cold && state != S_FAIL)
          pending <= 1'b1;
        else
          restart_hop <= 1'b1;
      end

      if (write_ctrl && !reg_wdata[0]) begin
        state       <= S_OFF;
        table_valid <= 1'b0;
        slope_valid <= 1'b0;
        pending     <= 1'b0;
        counting    <= 1'b0;
        window_abort <= 1'b1;
      end else if (restart_hop && ctrl_enable) begin
        // One cycle after the write, so that the new code and modes are in the registers
        window_abort <= 1'b1;
        monitor_hop  <= 1'b0;
        retried      <= 1'b0;
        check_ready  <= 1'b0;
        injection_known <= 1'b0;
        if (cold) begin
          state    <= S_TABLE;
          mc_next  <= ncode;
          scan_band <= '0;
          timer    <= 11'(SETTLE_CYCLES);
          counting <= 1'b0;
          pending  <= 1'b0;
        end else begin
          state <= S_HOP;
        end
      end else begin
        // Each counting state starts its next window once its settling time has passed
        if (counts_here && !counting && timer == '0) begin
          window_start <= 1'b1;
          window_long  <= state == S_SLOPE_MID || state == S_SLOPE_HIGH;
          counting     <= 1'b1;
        end

        case (state)
          S_OFF:
            if (ctrl_enable) begin
              state   <= S_BIAS;
              mc_next <= ncode;
              timer   <= 11'(BIAS_CYCLES);
              pending <= 1'b0;
            end

          // A write during the bias wait is simply taken, since nothing has been counted yet
          S_BIAS: begin
            mc_next <= ncode;
            if (timer == '0) begin
              state     <= S_TABLE;
              scan_band <= '0;
              counting  <= 1'b0;
            end
          end

          // Every band counted once at the mid preset, at the N in use
          S_TABLE:
            if (counting && window_done) begin
              counting               <= 1'b0;
              table_count[scan_band] <= short_count;
              if (scan_band == 5'd31) begin
                band_cal         <= scan_band;
                table_valid      <= 1'b1;
                table_ncode      <= mc_next;
                state            <= S_SCAN;
                scan_band        <= '0;
                scan_faster_high <= 1'b1;
                scan_for_hop     <= 1'b0;
              end else begin
                scan_band <= scan_band + 1'b1;
                timer     <= 11'(BAND_CYCLES);
              end
            end

          // One band a cycle, fastest first; with no band firing the ring is too fast for N
          S_SCAN:
            if (scan_below && scan_faster_high && scan_for_monitor && scan_band == band_origin) begin
              // The re-pick is the band in use, so the hop goes no further and the monitor waits for a write
              band_cal         <= band_origin;
              scan_for_monitor <= 1'b0;
              monitor_hop      <= 1'b0;
              mon_disarmed     <= 1'b1;
              state            <= S_TRACK;
              windows          <= '0;
              on_run           <= '0;
            end else if (scan_below && scan_faster_high) begin
              band_cal         <= scan_band;
              scan_for_monitor <= 1'b0;
              check_ready      <= scan_for_monitor && scan_band == first_band;
              if (scan_for_hop)
                state <= S_CHECK;
              else if (!slope_valid) begin
                state    <= S_SLOPE_MID;
                timer    <= 11'(SETTLE_CYCLES);
                counting <= 1'b0;
              end else
                state <= S_REACH;
            end else if (scan_band == 5'd31 && scan_for_hop) begin
              scan_for_monitor <= 1'b0;
              table_valid <= 1'b0;
              state       <= S_TABLE;
              scan_band   <= '0;
              timer       <= 11'(BAND_CYCLES);
            end else if (scan_band == 5'd31) begin
              band_cal <= 5'd31;
              state    <= S_FAIL;
            end else begin
              scan_faster_high <= !scan_below;
              scan_band        <= scan_band + 1'b1;
            end

          // Slope at cold start: two long counts at the mid and high presets
          S_SLOPE_MID:
            if (counting && window_done) begin
              counting  <= 1'b0;
              slope_mid <= window_count;
              state     <= S_SLOPE_HIGH;
              timer     <= 11'(SETTLE_CYCLES);
            end

          S_SLOPE_HIGH:
            if (counting && window_done) begin
              counting    <= 1'b0;
              state       <= S_DIVIDE;
              divide_bit  <= 4'd8;
              quotient    <= '0;
              divide_rest <= window_count > slope_mid
                             ? 23'({window_count - slope_mid, 10'b0}) + 23'(slope_mid >> 1) : '0;
            end

          // SLOPE = round(1024 (high - mid) / mid), one quotient bit a cycle
          // The numerator carries half of mid, so the quotient is rounded; bit 15 marks the end
          S_DIVIDE:
            if (divide_bit == 4'd15) begin
              slope       <= quotient[8] ? 8'hff : quotient[7:0];
              slope_valid <= 1'b1;
              state       <= S_REACH;
            end else begin
              if (slope_mid != '0 && divide_rest >= (23'(slope_mid) << divide_bit)) begin
                divide_rest          <= divide_rest - (23'(slope_mid) << divide_bit);
                quotient[divide_bit] <= 1'b1;
              end
              divide_bit <= divide_bit - 1'b1;
            end

          // Table pick done; serve a held write first. A pick that falls short of its reach gives way
          // to its faster neighbour, whose count at or above the target fired the band rule, because a
          // count one short by the divider's phase can fail a band that works.
          S_REACH:
            if (pending && ncode != mc_next) begin
              pending <= 1'b0;
              state   <= S_HOP;
            end else begin
              pending <= 1'b0;
              if (band_override || reach_picked || reach_faster) begin
                state       <= S_TRACK;
                windows     <= '0;
                on_run      <= '0;
                monitor_hop <= 1'b0;
                band_cal    <= band_reached;
                if (monitor_hop && band_reached == band_origin)
                  mon_disarmed <= 1'b1;
              end else
                state <= S_FAIL;
            end

          // Band from the table rescaled to the new N, while the preset settles
          S_HOP: begin
            mc_next          <= ncode;
            stepped          <= 1'b0;
            counting         <= 1'b0;
            timer            <= 11'(SETTLE_CYCLES);
            scan_band        <= '0;
            scan_faster_high <= 1'b1;
            scan_for_hop     <= 1'b1;
            scan_for_monitor <= 1'b0;
            if (band_override)
              state <= S_CHECK;
            else
              state <= S_SCAN;
          end

          // First count of a monitor hop, on the neighbour on the flag's side, which scales the table
          S_MON_COUNT:
            if (counting && window_done) begin
              counting         <= 1'b0;
              first_count      <= short_count;
              first_band       <= band_cal;
              state            <= S_SCAN;
              scan_band        <= '0;
              scan_faster_high <= 1'b1;
              scan_for_hop     <= 1'b1;
              scan_for_monitor <= 1'b1;
              timer            <= 11'(BAND_CYCLES);
            end

          // One check count; a count that is off steps one band and counts again, and a second miss
          // rebuilds the table once
          S_CHECK:
            if (band_override) begin
              if (timer == '0) begin
                state   <= S_TRACK;
                windows <= '0;
                on_run  <= '0;
              end
            end else if ((counting && window_done) || check_ready) begin
              counting    <= 1'b0;
              check_ready <= 1'b0;
              if (check_accepts) begin
                band_cal    <= band_accepted;
                state       <= S_TRACK;
                windows     <= '0;
                on_run      <= '0;
                monitor_hop <= 1'b0;
                // A monitor hop that comes back to its own band cannot help, so the monitor waits for a write
                if (monitor_hop && band_accepted == band_origin)
                  mon_disarmed <= 1'b1;
              end else if (!stepped && (check_too_fast ? band_cal != 5'd31 : band_cal != '0)) begin
                stepped        <= 1'b1;
                stepped_slower <= check_too_fast;
                first_reaches  <= reaches(short_count, slope);
                band_cal       <= check_too_fast ? band_cal + 1'b1 : band_cal - 1'b1;
                timer          <= 11'(BAND_CYCLES);
              end else begin
                table_valid <= 1'b0;
                state       <= S_TABLE;
                scan_band   <= '0;
                timer       <= 11'(BAND_CYCLES);
              end
            end

          // Two on-frequency windows in a row and FLAG_CYCLES of the flag
          S_TRACK: begin
            if (counting && window_done) begin
              counting <= 1'b0;
              windows  <= windows + 1'b1;
              on_run   <= !on_frequency ? '0 : on_run == 2'd2 ? on_run : on_run + 1'b1;
            end
            if (on_run == 2'd2 && flag_run == 5'(FLAG_CYCLES)) begin
              counting     <= 1'b0;
              window_abort <= 1'b1;
              if (ctrl_mode == MODE_FALLBACK) begin
                state        <= S_LOCKED;
                injection_ok <= 1'b0;
                off_run      <= '0;
                retried      <= 1'b0;
              end else if (injection_known) begin
                // The same N on a neighbouring band, so injection is enabled without a second test
                state           <= S_INJ_CONFIRM;
                injection_ok    <= 1'b1;
                injection_known <= 1'b0;
                timer           <= 11'(CONFIRM_LIMIT);
              end else begin
                state <= S_INJ_WAIT;
                timer <= 11'(INJ_WAIT);
              end
            end else if (windows == 4'(TRACK_WINDOWS)) begin
              counting     <= 1'b0;
              window_abort <= 1'b1;
              if (retried || band_override)
                state <= S_FAIL;
              else begin
                // A ring that moved during the hop, as a fast temperature swing moves it, gets one
                // fresh table before cal_fail
                retried     <= 1'b1;
                table_valid <= 1'b0;
                state       <= S_TABLE;
                scan_band   <= '0;
                timer       <= 11'(SETTLE_CYCLES);
              end
            end
          end

          S_INJ_WAIT:
            if (timer == '0) begin
              state      <= S_INJ_TEST;
              seen_start <= inj_seen;
              timer      <= 11'(INJ_SETTLE + INJ_WATCH);
            end

          // Pump held and kicked towards the injector's strong side. A ring that injection holds settles
          // at a new lag and keeps inj_seen from then on. The first cycles are not watched, because at ss
          // the sample lands near an n1 edge around 6.5 GHz and the held ring's step in lag can cross it.
          S_INJ_TEST:
            if (timer > 11'(INJ_WATCH))
              seen_start <= inj_seen;
            else if (inj_seen != seen_start && ctrl_mode == MODE_INJECTION) begin
              injection_held <= 1'b1;
              state          <= S_FAIL;
            end else if (inj_seen != seen_start || timer == '0) begin
              injection_ok <= inj_seen == seen_start;
              state        <= S_INJ_CONFIRM;
              timer        <= 11'(CONFIRM_LIMIT);
            end

          S_INJ_CONFIRM:
            if (flag_run == 5'(FLAG_CYCLES) && pump_history == 2'b11) begin
              state    <= S_LOCKED;
              off_run  <= '0;
              counting <= 1'b0;
              timer    <= '0;
              retried  <= 1'b0;
            end else if (timer == '0 && !retried && !band_override && ctrl_mode != MODE_INJECTION) begin
              retried     <= 1'b1;
              table_valid <= 1'b0;
              state       <= S_TABLE;
              scan_band   <= '0;
              timer       <= 11'(SETTLE_CYCLES);
            end else if (timer == '0) begin
              injection_held <= ctrl_mode == MODE_INJECTION;
              state          <= S_FAIL;
            end

          // Loss of lock, two counts in a row off by two or more, recounts the bands. A lock point that
          // the monitor finds outside the window starts a hop to the same N, counting the slower band
          // first after vc_low and the faster after vc_high.
          S_LOCKED:
            if (mon_trigger) begin
              counting     <= 1'b0;
              window_abort <= 1'b1;
              if (mon_again || (mon_slower ? band_cal == 5'd31 : band_cal == '0))
                mon_disarmed <= 1'b1;
              else begin
                mon_hops      <= mon_hops == 4'hf ? mon_hops : mon_hops + 1'b1;
                since_hop     <= '0;
                monitor_hop   <= 1'b1;
                band_origin   <= band_cal;
                band_cal      <= mon_slower ? band_cal + 1'b1 : band_cal - 1'b1;
                stepped       <= 1'b0;
                injection_known <= injection_ok && ctrl_mode == MODE_AUTO;
                injection_ok  <= 1'b0;
                timer         <= 11'(SETTLE_CYCLES);
                state         <= S_MON_COUNT;
              end
            end else if (counting && window_done) begin
              counting <= 1'b0;
              off_run  <= far_off ? off_run + 1'b1 : '0;
              if (far_off && off_run == 2'd1) begin
                lol          <= 1'b1;
                table_valid  <= 1'b0;
                injection_ok <= 1'b0;
                state        <= S_TABLE;
                scan_band    <= '0;
                timer        <= 11'(SETTLE_CYCLES);
              end
            end

          // The nearest band is held in fallback until a write or reset. A write held from the cold
          // start is served now.
          default:
            if (pending) begin
              pending     <= 1'b0;
              restart_hop <= 1'b1;
            end
        endcase
      end

      if (state == S_OFF || restart_hop)
        injection_held <= 1'b0;
    end

  // OUTPUTS
  // Every control of the analog core changes on the falling reference edge, as the count windows do.
  logic       bias_next, pump_next, kick_next, inj_next, mon_next;
  logic [1:0] preset_next;
  logic [4:0] band_next;

  always_comb begin
    bias_next   = state != S_OFF;
    preset_next = PRESET_OFF;
    pump_next   = 1'b0;
    kick_next   = 1'b0;
    inj_next    = 1'b0;
    case (state)
      S_BIAS, S_TABLE, S_SCAN, S_SLOPE_MID, S_DIVIDE, S_REACH, S_HOP, S_MON_COUNT, S_CHECK:
        preset_next = PRESET_MID;
      S_SLOPE_HIGH:
        preset_next = PRESET_HIGH;
      S_TRACK:
        pump_next = 1'b1;
      S_INJ_WAIT: begin
        pump_next = 1'b1;
        inj_next  = 1'b1;
      end
      S_INJ_TEST: begin
        kick_next = 1'b1;
        inj_next  = 1'b1;
      end
      S_INJ_CONFIRM, S_LOCKED: begin
        pump_next = 1'b1;
        inj_next  = injection_ok;
      end
      S_FAIL: begin
        pump_next = 1'b1;
        inj_next  = injection_held;
      end
      default: ;
    endcase
    // The table counts every band under band override too, so that it is valid once the override ends
    band_next = state == S_TABLE ? scan_band : band_override ? band_value : band_cal;
    mon_next  = mon_armed && mon_timer == '0;
  end

  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      bias_en   <= 1'b0;
      preset    <= PRESET_OFF;
      band      <= 5'd16;
      mc        <= 4'd8;
      trim      <= 4'd8;
      pump_en   <= 1'b0;
      pump_kick <= 1'b0;
      inj_en    <= 1'b0;
      mon_clk   <= 1'b0;
    end else begin
      bias_en   <= bias_next;
      preset    <= preset_next;
      band      <= band_next;
      mc        <= mc_next;
      trim      <= trim_override ? trim_value : trim_cal;
      pump_en   <= pump_next;
      pump_kick <= kick_next;
      inj_en    <= inj_next;
      mon_clk   <= mon_next;
    end

  // STATUS
  logic [2:0] phase;

  always_comb
    case (state)
      S_OFF:                                     phase = 3'd0;
      S_BIAS:                                    phase = 3'd1;
      S_TABLE, S_SCAN:                           phase = scan_for_hop && state == S_SCAN ? 3'd4 : 3'd2;
      S_SLOPE_MID, S_SLOPE_HIGH, S_DIVIDE:       phase = 3'd3;
      S_REACH:                                   phase = 3'd2;
      S_HOP, S_MON_COUNT, S_CHECK:               phase = 3'd4;
      S_TRACK:                                   phase = 3'd5;
      S_INJ_WAIT, S_INJ_TEST, S_INJ_CONFIRM:     phase = 3'd6;
      default:                                   phase = 3'd7;
    endcase

  assign lock     = state == S_INJ_WAIT || state == S_INJ_TEST || state == S_INJ_CONFIRM || state == S_LOCKED;
  assign inj_lock = state == S_LOCKED && injection_ok;
  assign fallback = (state == S_LOCKED && !injection_ok) || (state == S_FAIL && !injection_held);
  assign cal_fail = state == S_FAIL;

  // READ PORT
  always_comb
    case (reg_addr)
      3'd0:    reg_rdata = {3'b0, trim_override, band_override, ctrl_mode, ctrl_enable};
      3'd1:    reg_rdata = {4'b0, ncode};
      3'd2:    reg_rdata = {3'b0, band};
      3'd3:    reg_rdata = {4'b0, trim};
      3'd4:    reg_rdata = {phase, lol, cal_fail, fallback, inj_lock, lock};
      3'd5:    reg_rdata = slope;
      3'd6:    reg_rdata = {mon_hops, mon_disarmed, mon_high_seen, mon_low_seen, mon_enable};
      default: reg_rdata = 8'b0;
    endcase

endmodule
