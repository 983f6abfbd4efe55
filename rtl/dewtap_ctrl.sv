// Start-up sequencer, lock supervision and register block of the Dewtap DLL.

module dewtap_ctrl #(
  parameter int unsigned BIAS_CYCLES         = 8,
  parameter int unsigned FLUSH_CYCLES        = 1,
  parameter int unsigned RACE_READ_CYCLES    = 3,
  parameter int unsigned TRIM_WAIT_CYCLES    = 16,
  parameter int unsigned LOCK_COUNT_CYCLES   = 32,
  parameter int unsigned LOSS_CYCLES         = 8,
  parameter int unsigned VMON_LOSS_CYCLES    = 4,
  parameter int unsigned CAL_FAIL_CYCLES     = 128,
  parameter int unsigned LOCK_TIMEOUT_CYCLES = 224,
  parameter int unsigned LOCK_RESTARTS       = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clk_lost,
  input  logic       vhigh,
  input  logic       vlow,
  input  logic       early,
  input  logic       late,
  input  logic       duty_high,
  input  logic       harm_high,
  output logic [2:0] band,
  output logic [6:0] trim,
  output logic       gate,
  output logic       mode,
  output logic       preset,
  output logic       pump_en,
  output logic       locked,
  output logic       cal_fail,
  input  logic [2:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,  // bit 7 is never written
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       reg_write,
  output logic [7:0] reg_rdata
);

  // COUNTER WIDTHS
  // A trim step reads the comparator fired half a cycle after the wait, behind its two-flop synchroniser.
  localparam int unsigned TRIM_READ    = TRIM_WAIT_CYCLES + 2;
  localparam int unsigned STEP_MAX     = (TRIM_READ > LOCK_COUNT_CYCLES) ? TRIM_READ : LOCK_COUNT_CYCLES;
  localparam int unsigned COUNT_MAX    = (STEP_MAX > BIAS_CYCLES) ? STEP_MAX : BIAS_CYCLES;
  localparam int unsigned COUNT_BITS   = $clog2(COUNT_MAX + 1);
  localparam int unsigned TIMER_BITS   = $clog2(LOCK_TIMEOUT_CYCLES + 1);
  localparam int unsigned RUN_BITS     = $clog2(CAL_FAIL_CYCLES + 1);
  localparam int unsigned LOSS_BITS    = $clog2(LOSS_CYCLES + 1);
  localparam int unsigned VMON_BITS    = $clog2(VMON_LOSS_CYCLES + 1);
  localparam int unsigned RESTART_BITS = $clog2(LOCK_RESTARTS + 1);

  localparam logic [6:0] TRIM_MID = 7'd64;

  typedef enum logic [3:0] {
    S_BIAS,         // vctrl to vpre after reset, gate shut
    S_SETTLE,       // vctrl back to vpre before a repeated band search
    S_PROBE_FLUSH,  // probe band set, line flushed
    S_PROBE_RACE,   // gate open, waiting for the race verdict
    S_PRETRIM,      // duty pre-trim at vpre on the kept band
    S_LOCK_FLUSH,   // preset released, line flushed
    S_LOCK_FILL,    // gate open, line filling before the pump starts
    S_LOCK,         // loop running, counting clean cycles
    S_FINAL,        // final duty trim with the loop running
    S_LOCKED,
    S_LOST,         // loss of lock with restart disabled
    S_FAIL
  } state_t;

  // RESET SYNCHRONISERS
  logic [1:0] reset_sync;
  logic [1:0] seq_reset_sync;
  logic       reset_n;
  logic       seq_reset_n;
  logic       seq_async_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // clk_lost clears the sequencer at once, and its release waits for two edges of the returning clock.
  assign seq_async_n = rst_n & ~clk_lost;

  always_ff @(posedge clk or negedge seq_async_n)
    if (!seq_async_n) seq_reset_sync <= 2'b00;
    else              seq_reset_sync <= {seq_reset_sync[0], 1'b1};

  assign seq_reset_n = seq_reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [5:0] sync_meta;
  logic [5:0] sync_out;
  logic       vhigh_s, vlow_s, early_s, late_s, duty_s, harm_s;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_meta <= '0;
      sync_out  <= '0;
    end else begin
      sync_meta <= {harm_high, duty_high, late, early, vlow, vhigh};
      sync_out  <= sync_meta;
    end

  assign {harm_s, duty_s, late_s, early_s, vlow_s, vhigh_s} = sync_out;

  // REGISTER BLOCK
  logic       ctl_enable;
  logic       ctl_band_override;
  logic       ctl_trim_override;
  logic       ctl_restart_on_loss;
  logic [2:0] band_override;
  logic [6:0] trim_override;
  logic       status_lost;
  logic       status_harmonic;
  logic [7:0] loss_count;
  logic       restart_request;   // one cycle, from a write of control bit1
  logic       override_request;  // one cycle, from setting bit2 or a band write under it
  logic       was_locked;

  logic       loss_event;        // from the sequencer, as locked falls
  logic       harmonic_event;
  logic       locked_d;
  logic       searching;
  logic       trimming;

  logic write_control, write_band, write_trim, write_status, write_count;
  logic clock_loss_event;
  logic loss_any;

  assign write_control = reg_write && (reg_addr == 3'd0);
  assign write_band    = reg_write && (reg_addr == 3'd1);
  assign write_trim    = reg_write && (reg_addr == 3'd2);
  assign write_status  = reg_write && (reg_addr == 3'd3);
  assign write_count   = reg_write && (reg_addr == 3'd4);

  // A clock loss while locked counts as a loss of lock. clk_lost clears locked with no clock edge, so
  // the loss is seen at the next edge as the sequencer's reset while was_locked still holds.
  assign clock_loss_event = was_locked && !seq_reset_n;
  assign loss_any         = loss_event || clock_loss_event;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ctl_enable          <= 1'b1;
      ctl_band_override   <= 1'b0;
      ctl_trim_override   <= 1'b0;
      ctl_restart_on_loss <= 1'b1;
      band_override       <= 3'd0;
      trim_override       <= TRIM_MID;
      status_lost         <= 1'b0;
      status_harmonic     <= 1'b0;
      loss_count          <= 8'd0;
      restart_request     <= 1'b0;
      override_request    <= 1'b0;
      was_locked          <= 1'b0;
    end else begin
      restart_request  <= write_control && reg_wdata[1];
      override_request <= (write_control && reg_wdata[2] && !ctl_band_override)
                       || (write_band && ctl_band_override);
      was_locked       <= locked_d;

      // control, band and trim
      if (write_control) begin
        ctl_enable          <= reg_wdata[0];
        ctl_band_override   <= reg_wdata[2];
        ctl_trim_override   <= reg_wdata[3];
        ctl_restart_on_loss <= reg_wdata[4];
      end
      if (write_band)
        band_override <= reg_wdata[2:0];
      if (write_trim) begin
        trim_override     <= reg_wdata[6:0];
        ctl_trim_override <= 1'b1;
      end

      // sticky status, set wins over clear
      if (write_status && reg_wdata[1]) begin
        status_lost     <= 1'b0;
        status_harmonic <= 1'b0;
      end
      if (loss_any)
        status_lost <= 1'b1;
      if (harmonic_event)
        status_harmonic <= 1'b1;

      // loss count
      if (write_count)
        loss_count <= {7'd0, loss_any};
      else if (loss_any && loss_count != 8'hff)
        loss_count <= loss_count + 8'd1;
    end

  always_comb
    case (reg_addr)
      3'd0:    reg_rdata = {3'b000, ctl_restart_on_loss, ctl_trim_override, ctl_band_override, 1'b0, ctl_enable};
      3'd1:    reg_rdata = {5'd0, band};
      3'd2:    reg_rdata = {1'b0, trim};
      3'd3:    reg_rdata = {2'd0, trimming, searching, status_harmonic, cal_fail, status_lost, locked};
      3'd4:    reg_rdata = loss_count;
      default: reg_rdata = 8'd0;
    endcase

  // SEQUENCER STATE
  state_t                  state, state_next;
  logic [COUNT_BITS-1:0]   count, count_next;
  logic [TIMER_BITS-1:0]   lock_timer, lock_timer_next;
  logic [RUN_BITS-1:0]     fast_run, slow_run;
  logic [LOSS_BITS-1:0]    flag_run;
  logic [VMON_BITS-1:0]    vmon_run;
  logic [RESTART_BITS-1:0] restarts, restarts_next;
  logic [2:0]              band_q, band_next;
  logic [2:0]              search_band, search_band_next;
  logic [2:0]              step, step_next;           // probe or trim bit under test
  logic [6:0]              sar, sar_next;             // bits decided so far
  logic [6:0]              trim_code, trim_code_next;
  logic [6:0]              pretrim_code, pretrim_code_next;
  logic                    on_override, on_override_next;  // band came from the override register
  logic                    cal_fail_next;

  // FLAGS
  logic window_flag, vmon_flag, any_flag, fast_side, slow_side;
  logic edge_band, pump_state, fast_fail, slow_fail, cal_fail_hit;
  logic loss_hit;

  assign window_flag = early_s || late_s;
  assign vmon_flag   = vhigh_s || vlow_s;
  assign any_flag    = window_flag || vmon_flag;
  assign fast_side   = (early_s || vlow_s) && !(late_s || vhigh_s);
  assign slow_side   = (late_s || vhigh_s) && !(early_s || vlow_s);

  assign edge_band    = (band_q == 3'd0) || (band_q == 3'd7) || on_override;
  assign pump_state   = (state == S_LOCK) || (state == S_FINAL) || (state == S_LOCKED) || (state == S_LOST);
  assign fast_fail    = fast_side && (fast_run == RUN_BITS'(CAL_FAIL_CYCLES - 1));
  assign slow_fail    = slow_side && (slow_run == RUN_BITS'(CAL_FAIL_CYCLES - 1));
  assign cal_fail_hit = pump_state && edge_band && (fast_fail || slow_fail);
  // vctrl outside the window is never a lock, and vmon's hysteresis lies outside it, so its flags need a shorter run.
  assign loss_hit     = harm_s || (any_flag && flag_run == LOSS_BITS'(LOSS_CYCLES - 1))
                     || (vmon_flag && vmon_run == VMON_BITS'(VMON_LOSS_CYCLES - 1));

  // TRIM CODES
  function automatic logic [6:0] final_code(input logic [6:0] centre, input logic [4:0] offset);
    logic [7:0] sum;
    sum = {1'b0, centre} + {3'b000, offset};
    if (sum < 8'd16)
      return 7'd0;
    else if (sum > 8'd143)
      return 7'd127;
    else
      return 7'(sum - 8'd16);
  endfunction

  logic [6:0] step_mask;
  logic [2:0] probe_mask;
  logic [6:0] sar_read;
  logic [4:0] offset_read;
  logic       step_done;

  assign step_mask   = 7'd1 << step;
  assign probe_mask  = 3'd1 << step;
  assign sar_read    = duty_s ? sar : (sar | step_mask);
  assign offset_read = duty_s ? sar[4:0] : (sar[4:0] | step_mask[4:0]);
  assign step_done   = (count == COUNT_BITS'(TRIM_READ));

  // NEXT STATE
  always_comb begin
    state_next        = state;
    count_next        = count + 1'b1;
    lock_timer_next   = lock_timer;
    restarts_next     = restarts;
    band_next         = band_q;
    search_band_next  = search_band;
    step_next         = step;
    sar_next          = sar;
    trim_code_next    = trim_code;
    pretrim_code_next = pretrim_code;
    on_override_next  = on_override;
    cal_fail_next     = cal_fail;
    loss_event        = 1'b0;
    harmonic_event    = 1'b0;

    if (pump_state && lock_timer != TIMER_BITS'(LOCK_TIMEOUT_CYCLES))
      lock_timer_next = lock_timer + 1'b1;

    case (state)
      S_BIAS, S_SETTLE:
        if (count == COUNT_BITS'(BIAS_CYCLES - 1)) begin
          count_next = '0;
          if (ctl_band_override) begin
            state_next       = S_PRETRIM;
            band_next        = band_override;
            on_override_next = 1'b1;
            step_next        = 3'd6;
            sar_next         = '0;
            trim_code_next   = TRIM_MID;
          end else begin
            state_next       = S_PROBE_FLUSH;
            on_override_next = 1'b0;
            search_band_next = 3'd0;
            step_next        = 3'd2;
            band_next        = 3'd4;
          end
        end

      S_PROBE_FLUSH:
        if (count == COUNT_BITS'(FLUSH_CYCLES - 1)) begin
          state_next = S_PROBE_RACE;
          count_next = '0;
        end

      // Only early counts as early. Late and no verdict both read as late.
      S_PROBE_RACE:
        if (count == COUNT_BITS'(RACE_READ_CYCLES)) begin
          count_next = '0;
          if (early_s)
            search_band_next = search_band | probe_mask;
          if (step == 3'd0) begin
            band_next      = search_band_next;
            state_next     = S_PRETRIM;
            step_next      = 3'd6;
            sar_next       = '0;
            trim_code_next = TRIM_MID;
          end else begin
            step_next  = step - 1'b1;
            band_next  = search_band_next | (3'd1 << step_next);
            state_next = S_PROBE_FLUSH;
          end
        end

      S_PRETRIM:
        if (ctl_trim_override) begin
          state_next        = S_LOCK_FLUSH;
          count_next        = '0;
          trim_code_next    = trim_override;
          pretrim_code_next = trim_override;
        end else if (step_done) begin
          count_next = '0;
          sar_next   = sar_read;
          if (step == 3'd0) begin
            trim_code_next    = sar_read;
            pretrim_code_next = sar_read;
            state_next        = S_LOCK_FLUSH;
          end else begin
            step_next      = step - 1'b1;
            trim_code_next = sar_read | (7'd1 << step_next);
          end
        end

      S_LOCK_FLUSH:
        if (count == COUNT_BITS'(FLUSH_CYCLES - 1)) begin
          state_next      = S_LOCK_FILL;
          count_next      = '0;
          lock_timer_next = '0;
        end

      S_LOCK_FILL: begin
        state_next = S_LOCK;
        count_next = '0;
      end

      S_LOCK:
        if (cal_fail_hit) begin
          state_next    = S_FAIL;
          cal_fail_next = 1'b1;
        end else if (lock_timer == TIMER_BITS'(LOCK_TIMEOUT_CYCLES)) begin
          count_next = '0;
          if (restarts == RESTART_BITS'(LOCK_RESTARTS)) begin
            state_next    = S_FAIL;
            cal_fail_next = 1'b1;
          end else begin
            state_next    = S_SETTLE;
            restarts_next = restarts + 1'b1;
          end
        end else if (any_flag || harm_s) begin
          count_next = '0;
        end else if (count == COUNT_BITS'(LOCK_COUNT_CYCLES - 1)) begin
          count_next = '0;
          if (ctl_trim_override) begin
            state_next    = S_LOCKED;
            restarts_next = '0;
          end else begin
            state_next     = S_FINAL;
            step_next      = 3'd4;
            sar_next       = '0;
            trim_code_next = final_code(pretrim_code, 5'd16);
          end
        end

      // A loss during the final trim returns to lock counting on the pre-trim code.
      S_FINAL:
        if (cal_fail_hit) begin
          state_next    = S_FAIL;
          cal_fail_next = 1'b1;
        end else if (loss_hit) begin
          state_next     = S_LOCK;
          count_next     = '0;
          trim_code_next = pretrim_code;
        end else if (ctl_trim_override) begin
          state_next    = S_LOCKED;
          restarts_next = '0;
        end else if (step_done) begin
          count_next = '0;
          sar_next   = sar_read;
          if (step == 3'd0) begin
            trim_code_next = final_code(pretrim_code, offset_read);
            state_next     = S_LOCKED;
            restarts_next  = '0;
          end else begin
            step_next      = step - 1'b1;
            trim_code_next = final_code(pretrim_code, offset_read | (5'd1 << step_next));
          end
        end

      S_LOCKED: begin
        count_next = count;
        if (cal_fail_hit) begin
          state_next    = S_FAIL;
          cal_fail_next = 1'b1;
        end else if (loss_hit) begin
          loss_event     = 1'b1;
          harmonic_event = harm_s;
          count_next     = '0;
          if (ctl_restart_on_loss)
            state_next = S_SETTLE;
          else
            state_next = S_LOST;
        end
      end

      S_LOST: begin
        count_next = count;
        if (cal_fail_hit) begin
          state_next    = S_FAIL;
          cal_fail_next = 1'b1;
        end
      end

      S_FAIL:
        count_next = count;

      default: begin
        state_next = S_BIAS;
        count_next = '0;
      end
    endcase

    // Register commands override the sequence. A disabled sequencer idles in bias settle.
    if (!ctl_enable || restart_request) begin
      state_next    = S_BIAS;
      count_next    = '0;
      cal_fail_next = 1'b0;
      restarts_next = '0;
      loss_event     = 1'b0;
      harmonic_event = 1'b0;
    end else if (override_request && state != S_BIAS) begin
      state_next       = S_PRETRIM;
      count_next       = '0;
      band_next        = band_override;
      on_override_next = 1'b1;
      step_next        = 3'd6;
      sar_next         = '0;
      trim_code_next   = TRIM_MID;
      cal_fail_next    = 1'b0;
      restarts_next    = '0;
      loss_event       = 1'b0;
      harmonic_event   = 1'b0;
    end
  end

  // SEQUENCER REGISTERS
  always_ff @(posedge clk or negedge seq_reset_n)
    if (!seq_reset_n) begin
      state        <= S_BIAS;
      count        <= '0;
      lock_timer   <= '0;
      restarts     <= '0;
      band_q       <= 3'd0;
      search_band  <= 3'd0;
      step         <= 3'd0;
      sar          <= '0;
      trim_code    <= TRIM_MID;
      pretrim_code <= TRIM_MID;
      on_override  <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      lock_timer   <= lock_timer_next;
      restarts     <= restarts_next;
      band_q       <= band_next;
      search_band  <= search_band_next;
      step         <= step_next;
      sar          <= sar_next;
      trim_code    <= trim_code_next;
      pretrim_code <= pretrim_code_next;
      on_override  <= on_override_next;
      cal_fail     <= cal_fail_next;
    end

  // RUN COUNTERS
  always_ff @(posedge clk or negedge seq_reset_n)
    if (!seq_reset_n) begin
      fast_run <= '0;
      slow_run <= '0;
      flag_run <= '0;
      vmon_run <= '0;
    end else if (!pump_state) begin
      fast_run <= '0;
      slow_run <= '0;
      flag_run <= '0;
      vmon_run <= '0;
    end else begin
      fast_run <= (fast_side && fast_run != RUN_BITS'(CAL_FAIL_CYCLES - 1)) ? fast_run + 1'b1 : '0;
      slow_run <= (slow_side && slow_run != RUN_BITS'(CAL_FAIL_CYCLES - 1)) ? slow_run + 1'b1 : '0;
      flag_run <= (any_flag && flag_run != LOSS_BITS'(LOSS_CYCLES - 1)) ? flag_run + 1'b1 : '0;
      vmon_run <= (vmon_flag && vmon_run != VMON_BITS'(VMON_LOSS_CYCLES - 1)) ? vmon_run + 1'b1 : '0;
    end

  // OUTPUTS
  // Every analog control is a flop loaded from the next state, so none can glitch.
  logic gate_q, mode_q, preset_q, pump_q, locked_q;
  logic gate_d, mode_d, preset_d, pump_d;
  logic [6:0] trim_q;

  always_comb
    case (state_next)
      S_PROBE_RACE, S_PRETRIM, S_FAIL:   {gate_d, mode_d, preset_d, pump_d} = 4'b1010;
      S_LOCK_FLUSH:                      {gate_d, mode_d, preset_d, pump_d} = 4'b0100;
      S_LOCK_FILL:                       {gate_d, mode_d, preset_d, pump_d} = 4'b1100;
      S_LOCK, S_FINAL, S_LOCKED, S_LOST: {gate_d, mode_d, preset_d, pump_d} = 4'b1101;
      default:                           {gate_d, mode_d, preset_d, pump_d} = 4'b0010;
    endcase

  always_ff @(posedge clk or negedge seq_reset_n)
    if (!seq_reset_n) begin
      gate_q   <= 1'b0;
      mode_q   <= 1'b0;
      preset_q <= 1'b1;
      pump_q   <= 1'b0;
      locked_q <= 1'b0;
      trim_q   <= TRIM_MID;
    end else begin
      gate_q   <= gate_d;
      mode_q   <= mode_d;
      preset_q <= preset_d;
      pump_q   <= pump_d;
      locked_q <= locked_d;
      trim_q   <= ctl_trim_override ? trim_override : trim_code_next;
    end

  assign locked_d  = state_next == S_LOCKED;
  assign band      = band_q;
  assign trim      = trim_q;
  assign gate      = gate_q;
  assign mode      = mode_q;
  assign preset    = preset_q;
  assign pump_en   = pump_q;
  assign locked    = locked_q;
  assign searching = (state == S_SETTLE) || (state == S_PROBE_FLUSH) || (state == S_PROBE_RACE);
  assign trimming  = (state == S_PRETRIM) || (state == S_FINAL);

endmodule
