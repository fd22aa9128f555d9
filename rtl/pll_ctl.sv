// Band-calibrating controller of the Rambist PLL.
module pll_ctl #(
  parameter int BIAS_WAIT      = 56,   // clk_ctl cycles from bias_en to the first trial (0.72 us)
  parameter int OSC_WAIT       = 28,   // clk_ctl cycles from bias_en to osc_en (0.36 us), 1 to BIAS_WAIT - 1
  parameter int SETTLE_WAIT    = 8,    // div_rst high before each trial and at loop close (0.1 us), at least 2
  parameter int WINDOW         = 32,   // race length in clk_ctl cycles and in whole fb_half periods
  parameter int LOCK_QUIET     = 32,   // consecutive quiet reads that declare lock
  parameter int LOSS_READS     = 4,    // wide reads that lose lock ...
  parameter int LOSS_SPAN      = 16,   // ... within this many reads
  parameter int TIMEOUT        = 311,  // lock time-out, relock wait and auto_recal hold-off (4 us)
  parameter int REF_LOSS_EDGES = 4,    // fb_half edges tolerated without a change of the reference count
  parameter int MONITOR_CYCLES = 512,  // frequency monitor window in clk_ctl cycles (6.584 us)
  parameter int TRACK_SETTLE   = 2048, // clk_ctl cycles of one window comparator per tracking step (26.3 us), at least 2
  // Pump code of each band, two bits a band from band 0 in [1:0]: 1 for band 6, 3 from band 10
  // up and 2 for every other band (doc/notes/pump-code-by-band.md)
  parameter logic [31:0] ICP_TABLE /*verilator public*/ = 32'hFFFA_9AAA
) (
  input  logic       clk_ctl,          // ref / 2, 77.76 MHz
  input  logic       fb_half,          // oscillator / 64, stops while div_rst is high or the oscillator is off
  input  logic       rst_n,
  input  logic       wide,
  input  logic       vint_hi,          // vint above about 0.95 V, asynchronous
  input  logic       vint_lo,          // vint below about 0.45 V, asynchronous
  input  logic [3:0] reg_addr,
  input  logic       reg_write,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic       osc_en,
  output logic       tail_fast,        // vco_core tail filter bypassed, from reset to the end of the bias wait
  output logic [3:0] band,             // larger code = more capacitance = lower frequency
  output logic [4:0] track,            // vco_track DAC, larger code = higher frequency
  output logic [1:0] icp,              // pump current, 2 = nominal
  output logic       hold,
  output logic       cp_en,
  output logic       div_rst,
  output logic       lock
);

  localparam int STEP_MAX    = (BIAS_WAIT > TIMEOUT) ? BIAS_WAIT : TIMEOUT;
  localparam int STEP_WIDTH  = $clog2(STEP_MAX + 1);
  localparam int RACE_WIDTH  = $clog2(WINDOW + 1);
  localparam int QUIET_WIDTH = $clog2(LOCK_QUIET);
  localparam int SUM_WIDTH   = $clog2(LOSS_SPAN);
  localparam int EDGE_WIDTH  = $clog2(REF_LOSS_EDGES + 1);
  localparam int COUNT_WIDTH = 11;     // FCOUNT, up to four times the window's count
  localparam int CYCLE_WIDTH = $clog2(MONITOR_CYCLES);
  localparam int TRACK_WIDTH = $clog2(TRACK_SETTLE);

  localparam logic [STEP_WIDTH-1:0]  OSC_LAST     = STEP_WIDTH'(OSC_WAIT - 1);
  localparam logic [STEP_WIDTH-1:0]  BIAS_LAST    = STEP_WIDTH'(BIAS_WAIT - 1);
  localparam logic [STEP_WIDTH-1:0]  ENABLE_STEP  = STEP_WIDTH'(SETTLE_WAIT - 2);
  localparam logic [STEP_WIDTH-1:0]  SETTLE_LAST  = STEP_WIDTH'(SETTLE_WAIT - 1);
  localparam logic [STEP_WIDTH-1:0]  DECIDE_STEP  = STEP_WIDTH'(WINDOW + 1);
  localparam logic [STEP_WIDTH-1:0]  TIMEOUT_LAST = STEP_WIDTH'(TIMEOUT - 1);
  localparam logic [STEP_WIDTH-1:0]  TIMEOUT_FULL = STEP_WIDTH'(TIMEOUT);
  localparam logic [RACE_WIDTH-1:0]  RACE_LAST    = RACE_WIDTH'(WINDOW);
  localparam logic [QUIET_WIDTH-1:0] QUIET_LAST   = QUIET_WIDTH'(LOCK_QUIET - 1);
  localparam logic [SUM_WIDTH-1:0]   DROP_SUM     = SUM_WIDTH'(LOSS_READS - 1);
  localparam logic [EDGE_WIDTH-1:0]  EDGES_FULL   = EDGE_WIDTH'(REF_LOSS_EDGES);
  localparam logic [CYCLE_WIDTH-1:0] CYCLE_LAST   = CYCLE_WIDTH'(MONITOR_CYCLES - 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_LOCKED = COUNT_WIDTH'(MONITOR_CYCLES);
  localparam logic [TRACK_WIDTH-1:0] TRACK_LAST   = TRACK_WIDTH'(TRACK_SETTLE - 1);
  localparam logic [4:0]             TRACK_MID    = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    SETTLE,
    RACE,
    CLOSE,
    ACQUIRE,
    TRACK,
    FAILED
  } state_t;

  // RESET SYNCHRONISERS

  logic rst_ctl_n;
  logic rst_fb_n;

  reset_sync u_reset_ctl (
    .clk        (clk_ctl),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ctl_n)
  );

  reset_sync u_reset_fb (
    .clk        (fb_half),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fb_n)
  );

  // REGISTER WRITES

  logic       auto_recal;
  logic       force_band;
  logic       monitor_en;
  logic [3:0] forced_band;
  logic [7:0] freq_threshold;
  logic       track_enable;
  logic       icp_force;
  logic [1:0] forced_icp;
  logic       start_request;
  logic       write_ctrl;
  logic       write_clear;

  assign write_ctrl  = reg_write && reg_addr == 4'd0;
  assign write_clear = reg_write && reg_addr == 4'd3;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      auto_recal     <= 1'b0;
      force_band     <= 1'b0;
      monitor_en     <= 1'b0;
      forced_band    <= 4'd0;
      freq_threshold <= 8'd3;
      track_enable   <= 1'b1;
      icp_force      <= 1'b0;
      forced_icp     <= 2'd2;
      start_request  <= 1'b0;
    end else begin
      start_request <= write_ctrl && reg_wdata[0];
      if (write_ctrl) begin
        auto_recal <= reg_wdata[1];
        force_band <= reg_wdata[2];
        monitor_en <= reg_wdata[3];
      end
      if (reg_write && reg_addr == 4'd1) forced_band <= reg_wdata[3:0];
      if (reg_write && reg_addr == 4'd6) freq_threshold <= reg_wdata;
      if (reg_write && reg_addr == 4'd7) track_enable <= reg_wdata[7];
      if (reg_write && reg_addr == 4'd8) begin
        icp_force  <= reg_wdata[7];
        forced_icp <= reg_wdata[1:0];
      end
    end
  end

  // REFERENCE-LOSS HANDSHAKE

  // The fb_half side keeps ref_missing set until loss_ack comes back, so lock
  // stays low until lock_state has been cleared here.
  logic [1:0]            ref_gray;
  logic                  ref_missing;
  logic                  ref_loss_seen;
  logic                  loss_ack;
  logic                  loss_event;
  logic [STEP_WIDTH-1:0] holdoff_count;

  sync_2ff u_sync_ref_loss (
    .clk   (clk_ctl),
    .rst_n (rst_ctl_n),
    .d     (ref_missing),
    .q     (ref_loss_seen)
  );

  assign loss_event = ref_loss_seen && !loss_ack;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      ref_gray      <= 2'b00;
      loss_ack      <= 1'b0;
      holdoff_count <= '0;
    end else begin
      ref_gray   <= {ref_gray[0], !ref_gray[1]};
      loss_ack   <= ref_loss_seen;
      if (loss_event) holdoff_count <= TIMEOUT_FULL;
      else if (holdoff_count != '0) holdoff_count <= holdoff_count - 1'b1;
    end
  end

  // SEQUENCER EVENTS

  state_t                 state;
  logic [STEP_WIDTH-1:0]  step_count;
  logic [3:0]             result;
  logic [3:0]             trial_mask;
  logic                   fb_enable;
  logic                   retried;
  logic                   cal_done;
  logic                   cal_fail;
  logic                   armed;
  logic                   race_fast;

  logic                   wide_read;
  logic                   lock_state;
  logic [QUIET_WIDTH-1:0] quiet_count;
  logic [LOSS_SPAN-2:0]   wide_history;
  logic [SUM_WIDTH-1:0]   wide_sum;

  logic       detect_active;
  logic       lock_declare;
  logic       lock_drop;
  logic       timeout;
  logic       auto_trigger;
  logic       start_now;
  logic       bias_done;
  logic       calibrate;
  logic [3:0] kept;
  logic       freq_event;
  logic       track_event;
  logic       icp_pinned;   // icp forced at this calibration's start

  assign detect_active = state == ACQUIRE || state == TRACK;
  assign lock_declare  = detect_active && !lock_state && !wide_read && quiet_count == QUIET_LAST;
  assign lock_drop     = lock_state && wide_read && wide_sum >= DROP_SUM;
  assign timeout       = state == ACQUIRE && step_count == TIMEOUT_LAST && !lock_declare && !loss_event;
  assign auto_trigger  = state == TRACK && auto_recal && !lock_state && step_count == TIMEOUT_FULL
                         && holdoff_count == '0;
  assign start_now     = start_request && state != IDLE && state != BIAS;
  assign bias_done     = state == BIAS && step_count == BIAS_LAST;
  assign calibrate     = start_now || bias_done || auto_trigger || (auto_recal && (freq_event || track_event)) ||
                         (timeout && !retried);
  assign kept          = race_fast ? (result | trial_mask) : result;

  function automatic logic [1:0] icp_for(input logic [3:0] code);
    return ICP_TABLE[{code, 1'b0} +: 2];
  endfunction

  // SEQUENCER

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      state      <= IDLE;
      step_count <= '0;
      bias_en    <= 1'b0;
      osc_en     <= 1'b0;
      tail_fast  <= 1'b1;
      band       <= 4'd0;
      icp        <= 2'd2;
      icp_pinned <= 1'b0;
      hold       <= 1'b0;
      cp_en      <= 1'b0;
      div_rst    <= 1'b1;
      fb_enable  <= 1'b0;
      result     <= 4'd0;
      trial_mask <= 4'd0;
      retried    <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      armed      <= 1'b0;
    end else if (calibrate) begin
      // Calibration start
      osc_en     <= 1'b1;
      tail_fast  <= 1'b0;
      cp_en      <= 1'b0;
      div_rst    <= 1'b1;
      fb_enable  <= 1'b0;
      step_count <= '0;
      retried    <= timeout && !start_now;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      armed      <= 1'b0;
      icp_pinned <= icp_force;
      if (icp_force) icp <= forced_icp;
      if (force_band) begin
        band  <= forced_band;
        hold  <= 1'b0;
        state <= CLOSE;
        if (!icp_force) icp <= icp_for(forced_band);
      end else begin
        band       <= 4'b1000;
        result     <= 4'd0;
        trial_mask <= 4'b1000;
        hold       <= 1'b1;
        state      <= SETTLE;
      end
    end else begin
      case (state)
        IDLE: begin
          bias_en <= 1'b1;
          state   <= BIAS;
        end

        // vint charges through R1 far slower than one trial, so hold starts
        // with the bias wait unless a forced band will skip the search.
        // osc_en rises OSC_WAIT cycles in, while tail_fast still bypasses the
        // tail filter, so the oscillator starts on a settled bias and has the
        // rest of the wait to settle before the filter is switched in.
        BIAS: begin
          hold       <= !force_band;
          step_count <= step_count + 1'b1;
          if (step_count == OSC_LAST) osc_en <= 1'b1;
        end

        // Trial code settles with the divider held
        SETTLE: begin
          if (loss_event) begin
            fb_enable  <= 1'b0;
            step_count <= '0;
          end else if (step_count == SETTLE_LAST) begin
            div_rst    <= 1'b0;
            step_count <= '0;
            state      <= RACE;
          end else begin
            if (step_count == ENABLE_STEP) fb_enable <= 1'b1;
            step_count <= step_count + 1'b1;
          end
        end

        // Decide one bit from the captured race flag
        RACE: begin
          if (loss_event) begin
            div_rst    <= 1'b1;
            fb_enable  <= 1'b0;
            step_count <= '0;
            state      <= SETTLE;
          end else if (step_count == DECIDE_STEP) begin
            result     <= kept;
            step_count <= '0;
            // Target outside the bank
            if ((trial_mask == 4'b0001 && kept == 4'b1111) || (trial_mask == 4'b0000 && !race_fast)) begin
              band     <= kept;
              cal_fail <= 1'b1;
              state    <= FAILED;
            // Every trial slow, so try code 0 itself
            end else if (trial_mask == 4'b0001 && kept == 4'b0000) begin
              trial_mask <= 4'b0000;
              band       <= 4'b0000;
              div_rst    <= 1'b1;
              fb_enable  <= 1'b0;
              state      <= SETTLE;
            // Search done
            end else if (trial_mask == 4'b0001 || trial_mask == 4'b0000) begin
              band      <= kept;
              hold      <= 1'b0;
              if (!icp_pinned) icp <= icp_for(kept);
              div_rst   <= 1'b1;
              fb_enable <= 1'b0;
              state     <= CLOSE;
            // Next bit
            end else begin
              trial_mask <= trial_mask >> 1;
              band       <= kept | (trial_mask >> 1);
              div_rst    <= 1'b1;
              fb_enable  <= 1'b0;
              state      <= SETTLE;
            end
          end else begin
            step_count <= step_count + 1'b1;
          end
        end

        // Loop close, pump enabled on the release edge
        CLOSE: begin
          if (step_count == SETTLE_LAST) begin
            div_rst    <= 1'b0;
            cp_en      <= 1'b1;
            cal_done   <= 1'b1;
            step_count <= '0;
            state      <= ACQUIRE;
          end else begin
            if (step_count == ENABLE_STEP) fb_enable <= 1'b1;
            step_count <= step_count + 1'b1;
          end
        end

        ACQUIRE: begin
          if (loss_event) begin
            step_count <= '0;
          end else if (lock_declare) begin
            armed      <= 1'b1;
            step_count <= '0;
            state      <= TRACK;
          // Second time-out
          end else if (timeout) begin
            cp_en    <= 1'b0;
            hold     <= 1'b1;
            cal_done <= 1'b0;
            cal_fail <= 1'b1;
            state    <= FAILED;
          end else begin
            step_count <= step_count + 1'b1;
          end
        end

        // Time since lock fell, for auto_recal
        TRACK: begin
          if (lock_state || loss_event) step_count <= '0;
          else if (step_count != TIMEOUT_FULL) step_count <= step_count + 1'b1;
        end

        FAILED: ;
      endcase
    end
  end

  // LOCK DETECTOR

  // wide is registered once and every read counts as one pulse. phase_det
  // already keeps each capture for exactly one read, so no edge detection.
  logic detect_restart;

  assign detect_restart = !detect_active || calibrate || loss_event;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      wide_read    <= 1'b0;
      lock_state   <= 1'b0;
      quiet_count  <= '0;
      wide_history <= '0;
      wide_sum     <= '0;
    end else begin
      wide_read <= wide;
      if (detect_restart) begin
        lock_state   <= 1'b0;
        quiet_count  <= '0;
        wide_history <= '0;
        wide_sum     <= '0;
      end else begin
        if (lock_declare) lock_state <= 1'b1;
        else if (lock_drop) lock_state <= 1'b0;

        if (wide_read) quiet_count <= '0;
        else if (quiet_count != QUIET_LAST) quiet_count <= quiet_count + 1'b1;

        wide_history <= {wide_history[LOSS_SPAN-3:0], wide_read};
        wide_sum     <= wide_sum + SUM_WIDTH'(wide_read) - SUM_WIDTH'(wide_history[LOSS_SPAN-2]);
      end
    end
  end

  assign lock = lock_state && !ref_missing;

  // TRACKING

  logic                   vint_high;
  logic                   vint_low;
  logic                   ask_up;
  logic                   ask_down;
  logic                   track_run;
  logic                   track_step;
  logic [TRACK_WIDTH-1:0] track_count;   // consecutive cycles asking for the same step
  logic                   track_count_up;

  sync_2ff u_sync_vint_hi (
    .clk   (clk_ctl),
    .rst_n (rst_ctl_n),
    .d     (vint_hi),
    .q     (vint_high)
  );

  sync_2ff u_sync_vint_lo (
    .clk   (clk_ctl),
    .rst_n (rst_ctl_n),
    .d     (vint_lo),
    .q     (vint_low)
  );

  // clk_ctl stops with the reference, which holds the code through a gap. The
  // gap reaches this domain as loss_event on the third edge after the return
  // and the count restarts there, so only a step already due on the first two
  // edges can land before it.
  assign ask_up      = vint_high && !vint_low;
  assign ask_down    = vint_low && !vint_high;
  assign track_run   = track_enable && lock_state && !loss_event;
  assign track_step  = track_run && (ask_up || ask_down) && track_count == TRACK_LAST && track_count_up == ask_up;
  assign track_event = track_step && (ask_up ? track == 5'd31 : track == 5'd0);

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      track          <= TRACK_MID;
      track_count    <= '0;
      track_count_up <= 1'b0;
    end else if (calibrate) begin
      track       <= TRACK_MID;
      track_count <= '0;
    end else if (!track_run || !(ask_up || ask_down)) begin
      track_count <= '0;
    end else if (track_count != '0 && track_count_up != ask_up) begin
      track_count    <= TRACK_WIDTH'(1);
      track_count_up <= ask_up;
    end else if (track_step) begin
      track_count <= '0;
      if (!track_event) track <= ask_up ? track + 1'b1 : track - 1'b1;
    end else begin
      track_count    <= track_count + 1'b1;
      track_count_up <= ask_up;
    end
  end

  // FREQUENCY MONITOR

  function automatic logic [COUNT_WIDTH-1:0] to_gray(input logic [COUNT_WIDTH-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [COUNT_WIDTH-1:0] to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  logic [COUNT_WIDTH-1:0] fb_binary;
  logic [COUNT_WIDTH-1:0] fb_gray;
  logic [COUNT_WIDTH-1:0] fb_gray_ctl;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic [COUNT_WIDTH-1:0] window_base;
  logic [COUNT_WIDTH-1:0] window_count;
  logic [COUNT_WIDTH-1:0] freq_count;
  logic [COUNT_WIDTH-1:0] deviation;
  logic [CYCLE_WIDTH-1:0] window_cycle;
  logic                   window_restart;
  logic                   window_end;
  logic                   window_done;

  sync_2ff #(.WIDTH(COUNT_WIDTH)) u_sync_fb_count (
    .clk   (clk_ctl),
    .rst_n (rst_ctl_n),
    .d     (fb_gray),
    .q     (fb_gray_ctl)
  );

  // u_sync_fb_count and u_sync_ref_loss have the same latency, so the first
  // sample that holds a reference gap arrives with loss_event, which restarts
  // the window before that sample is compared.
  assign fb_count       = to_binary(fb_gray_ctl);
  assign window_restart = !armed || !monitor_en || div_rst || loss_event;
  assign window_end     = !window_restart && window_cycle == CYCLE_LAST;
  assign window_count   = fb_count - window_base;

  // The count is compared one edge after the window ends, from freq_count,
  // because the Gray decode, the subtraction, the comparison and the
  // sequencer's calibration start do not fit one clk_ctl cycle at ss.
  assign deviation  = freq_count >= COUNT_LOCKED ? freq_count - COUNT_LOCKED : COUNT_LOCKED - freq_count;
  assign freq_event = window_done && armed && deviation >= COUNT_WIDTH'(freq_threshold);

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) window_done <= 1'b0;
    else window_done <= window_end;
  end

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      window_base  <= '0;
      window_cycle <= '0;
      freq_count   <= '0;
    end else if (window_restart) begin
      window_base  <= fb_count;
      window_cycle <= '0;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      if (window_end) begin
        window_base <= fb_count;
        freq_count  <= window_count;
      end
    end
  end

  // STATUS

  logic lost_lock;
  logic ref_lost;
  logic phase_err;
  logic freq_err;
  logic track_end;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      lost_lock <= 1'b0;
      ref_lost  <= 1'b0;
      freq_err  <= 1'b0;
      phase_err <= 1'b0;
      track_end <= 1'b0;
    end else begin
      if (lock_drop || (loss_event && lock_state)) lost_lock <= 1'b1;
      else if (write_clear && reg_wdata[3]) lost_lock <= 1'b0;

      if (loss_event) ref_lost <= 1'b1;
      else if (write_clear && reg_wdata[4]) ref_lost <= 1'b0;

      if (freq_event) freq_err <= 1'b1;
      else if (write_clear && reg_wdata[5]) freq_err <= 1'b0;

      if (armed && wide_read) phase_err <= 1'b1;
      else if (write_clear && reg_wdata[6]) phase_err <= 1'b0;

      if (track_event) track_end <= 1'b1;
      else if (write_clear && reg_wdata[7]) track_end <= 1'b0;
    end
  end

  // READ PORT

  logic [7:0] count_low;
  logic [7:0] count_high;

  assign count_low  = freq_count[7:0];
  assign count_high = {{(16 - COUNT_WIDTH){1'b0}}, freq_count[COUNT_WIDTH-1:8]};

  always_comb begin
    case (reg_addr)
      4'd0:    reg_rdata = {4'd0, monitor_en, force_band, auto_recal, 1'b0};
      4'd1:    reg_rdata = {4'd0, band};
      4'd2:    reg_rdata = {track_end, phase_err, freq_err, ref_lost, lost_lock, cal_fail, cal_done, lock};
      4'd4:    reg_rdata = count_low;
      4'd5:    reg_rdata = count_high;
      4'd6:    reg_rdata = freq_threshold;
      4'd7:    reg_rdata = {track_enable, track == 5'd31, track == 5'd0, track};
      4'd8:    reg_rdata = {icp_force, 5'd0, icp};
      default: reg_rdata = 8'h00;
    endcase
  end

  // BAND SEARCH RACE (fb_half)

  // fb_enable clears the counter asynchronously and is released one clk_ctl
  // cycle before div_rst falls, while fb_half is still held, so the first
  // edge never meets the recovery window. The domain reset is not used here
  // because it releases on fb_half edges inside the first trial.
  logic [RACE_WIDTH-1:0] race_edges;
  logic                  race_done;

  always_ff @(posedge fb_half or negedge fb_enable) begin
    if (!fb_enable) begin
      race_edges <= '0;
      race_done  <= 1'b0;
    end else if (!race_done) begin
      race_edges <= race_edges + 1'b1;
      if (race_edges == RACE_LAST) race_done <= 1'b1;
    end
  end

  // Sampled every cycle, read only on the decision step, two edges after the
  // window's last edge.
  sync_2ff u_sync_race_done (
    .clk   (clk_ctl),
    .rst_n (rst_ctl_n),
    .d     (race_done),
    .q     (race_fast)
  );

  // REFERENCE-LOSS DETECTOR (fb_half)

  // fb_half and clk_ctl rise almost together in lock, so the sampled count
  // often sits on its own transition. A single toggle read there can look
  // still for any number of edges. A 2-bit Gray count reads as the old or the
  // new value and never stands still for two edges while clk_ctl runs.
  logic [1:0]            gray_fb;
  logic [1:0]            gray_last;
  logic                  gray_changed;
  logic                  ack_fb;
  logic [1:0]            warm_edges;
  logic [EDGE_WIDTH-1:0] quiet_edges;

  sync_2ff #(.WIDTH(2)) u_sync_ref_gray (
    .clk   (fb_half),
    .rst_n (fb_enable),
    .d     (ref_gray),
    .q     (gray_fb)
  );

  sync_2ff u_sync_loss_ack (
    .clk   (fb_half),
    .rst_n (rst_fb_n),
    .d     (loss_ack),
    .q     (ack_fb)
  );

  assign gray_changed = gray_fb != gray_last;

  // Cleared while div_rst holds fb_half. The first three edges after a
  // restart compare stale synchroniser stages and are not counted.
  always_ff @(posedge fb_half or negedge fb_enable) begin
    if (!fb_enable) begin
      gray_last   <= 2'b00;
      warm_edges  <= 2'd0;
      quiet_edges <= '0;
    end else begin
      gray_last <= gray_fb;
      if (warm_edges != 2'd3) warm_edges <= warm_edges + 1'b1;
      if (gray_changed || warm_edges != 2'd3) quiet_edges <= '0;
      else if (quiet_edges != EDGES_FULL) quiet_edges <= quiet_edges + 1'b1;
    end
  end

  always_ff @(posedge fb_half or negedge rst_fb_n) begin
    if (!rst_fb_n) ref_missing <= 1'b0;
    else if (ack_fb) ref_missing <= 1'b0;
    else if (!gray_changed && quiet_edges == EDGES_FULL) ref_missing <= 1'b1;
  end

  // FREQUENCY MONITOR COUNT (fb_half)

  // Free-running, so the clk_ctl side takes every window as a difference of
  // two samples and never resets it. The binary count is kept beside the Gray
  // register, so the Gray code is never decoded in this domain.
  always_ff @(posedge fb_half or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 1'b1;
      fb_gray   <= to_gray(fb_binary + 1'b1);
    end
  end

endmodule
