// Bring-up sequencer and lock detector. Activity windows of 64 words run in every state, and too long without
// an active one flags the no-transition time-out and sends acquisition or lock back to activity detection.
// Acquisition declares lock after LockWindows good windows of 128 words in a row, judged on the proportional
// path's spread, the integrator's clamp and drift, slips and transitions, while a locked window is judged on
// the clamp, slips and transitions alone. The sequencer runs in track mode only and restarts on a mode change.
// It also sums the integrator over its windows and latches the mean of the last AverageWindows of them, which
// hold runs on. Until the first mean latched in lock, a hold request waits (hold_wait_o).
module leytra_sequencer
  import leytra_pkg::*;
(
  input  logic                             clk_i,
  input  logic                             rst_ni,
  input  logic [1:0]                       mode_i,
  input  logic                             restart_i,
  input  logic [7:0]                       transitions_i,
  input  logic [7:0]                       slips_i,
  input  logic signed [1:0]                vote_i,
  input  logic signed [IntegratorBits-1:0] integrator_i,
  input  logic signed [IntegratorBits-1:0] integrator_up_i,
  input  logic signed [IntegratorBits-1:0] integrator_down_i,
  input  logic signed [IntegratorBits-1:0] integrator_still_i,
  input  logic [GainBits-1:0]              kp_i,
  input  logic [TimeoutBits-1:0]           lock_timeout_i,
  output seq_state_e                       state_o,
  output logic                             locked_o,
  output logic                             no_transition_set_o,
  output logic                             lock_timeout_set_o,
  output logic                             lock_lost_set_o,
  output logic signed [IntegratorBits-1:0] mean_o,
  output logic [AverageShift-1:0]          mean_fraction_o,
  output logic                             mean_valid_o,
  output logic                             hold_wait_o
);

  localparam int unsigned ActivityCountBits = $clog2(ActivityWords);
  localparam int unsigned QuietBits = $clog2(NoTransitionTimeoutWords) + 1;
  localparam int unsigned WindowCountBits = $clog2(LockWindowWords);
  localparam int unsigned SpreadBits = 24;
  localparam logic signed [IntegratorBits-1:0] IntegratorLimit = IntegratorBits'(IntegratorClamp);
  localparam logic signed [IntegratorBits:0] DriftLimit = (IntegratorBits+1)'(LockIntegratorDrift);
  localparam int unsigned FilledBits = $clog2(AverageWindows);

  seq_state_e                       state_d, state_q;
  logic [1:0]                       mode_q;
  logic [ActivityCountBits-1:0]     activity_count_d, activity_count_q;
  logic [13:0]                      activity_sum_d, activity_sum_q, activity_total;
  logic [QuietBits-1:0]             quiet_words_d, quiet_words_q;
  logic [TimeoutBits-1:0]           acquire_words_d, acquire_words_q;
  logic [WindowCountBits-1:0]       window_count_d, window_count_q;
  logic [2:0]                       windows_good_d, windows_good_q, windows_good_next;
  logic signed [SpreadBits-1:0]     proportional_d, proportional_q, proportional_next;
  logic signed [SpreadBits-1:0]     low_d, low_q, low_next, high_d, high_q, high_next;
  logic signed [IntegratorBits-1:0] integrator_start_d, integrator_start_q;
  logic signed [IntegratorBits-1:0] integrator_choice [3];
  logic [SpreadBits-1:0]            step_choice [3];
  logic signed [SpreadBits-1:0]     proportional_choice [3], low_choice [3], high_choice [3];
  logic                             clamp_hit_choice [3], held_choice [3], good_choice [3];
  logic signed [AverageWindowSumBits-1:0] average_choice [3];
  logic signed [AverageSumBits-1:0] mean_sum_choice [3], earlier_sums;
  logic [1:0]                       choice;
  logic                             clamp_hit_d, clamp_hit_q, clamp_hit_next;
  logic [15:0]                      slips_sum_d, slips_sum_q, slips_sum_next;
  logic [15:0]                      transitions_sum_d, transitions_sum_q, transitions_sum_next;
  logic                             mode_change, activity_end, active, quiet_timed_out;
  logic                             window_end, lock_timed_out, held, good;
  logic                             start_windows, restart_activity, restart_mean;
  logic signed [AverageWindowSumBits-1:0] average_sum_d, average_sum_q, average_total;
  logic [AverageWindows-2:0][AverageWindowSumBits-1:0] window_sums_d, window_sums_q;
  logic [FilledBits-1:0]            windows_filled_d, windows_filled_q;
  logic signed [AverageSumBits-1:0] mean_sum;
  logic signed [IntegratorBits-1:0] mean_whole;
  logic [AverageShift-1:0]          mean_low;
  logic signed [IntegratorBits-1:0] mean_d, mean_q;
  logic [AverageShift-1:0]          mean_fraction_d, mean_fraction_q;
  logic                             mean_valid_d, mean_valid_q;
  logic                             mean_in_lock_d, mean_in_lock_q;

  // activity windows
  assign mode_change     = (mode_i != mode_q);
  assign activity_total  = activity_sum_q + 14'(transitions_i);
  assign activity_end    = (activity_count_q == ActivityCountBits'(ActivityWords - 1));
  assign active          = activity_end && activity_total >= 14'(ActivityMinTransitions);
  assign quiet_timed_out = !active && (quiet_words_q == QuietBits'(NoTransitionTimeoutWords - 1));

  // lock window figures
  // In track the filter's next integrator is one of three choices, one for each vote. Each choice's figures
  // are formed side by side and the vote only selects among them, because the vote and the integrator's
  // clamp would otherwise head the judgement of a window and leave it too long for the word clock.
  assign integrator_choice[0] = integrator_up_i;
  assign integrator_choice[1] = integrator_down_i;
  assign integrator_choice[2] = integrator_still_i;
  assign step_choice[0] = SpreadBits'(kp_i);
  assign step_choice[1] = -SpreadBits'(kp_i);
  assign step_choice[2] = '0;
  assign choice = vote_i == 2'sd1 ? 2'd0 : vote_i == -2'sd1 ? 2'd1 : 2'd2;

  assign slips_sum_next       = slips_sum_q + 16'(slips_i);
  assign transitions_sum_next = transitions_sum_q + 16'(transitions_i);
  assign window_end     = (window_count_q == WindowCountBits'(LockWindowWords - 1));
  assign lock_timed_out = (state_q == SeqAcquire) && (acquire_words_q == lock_timeout_i - 1'b1);
  always_comb begin
    earlier_sums = '0;
    for (int index = 0; index < AverageWindows - 1; index++) begin
      earlier_sums = earlier_sums + AverageSumBits'($signed(window_sums_q[index]));
    end
  end

  for (genvar index = 0; index < 3; index++) begin : g_choice
    logic signed [IntegratorBits:0] drift;

    assign proportional_choice[index] = proportional_q + step_choice[index];
    assign low_choice[index]  = (proportional_choice[index] < low_q) ? proportional_choice[index] : low_q;
    assign high_choice[index] = (proportional_choice[index] > high_q) ? proportional_choice[index] : high_q;
    assign clamp_hit_choice[index] = clamp_hit_q || integrator_choice[index] == IntegratorLimit ||
                                     integrator_choice[index] == -IntegratorLimit;
    assign drift = (IntegratorBits+1)'(integrator_choice[index]) - (IntegratorBits+1)'(integrator_start_q);

    // a locked window only needs no clamp, few slips and enough transitions
    assign held_choice[index] = !clamp_hit_choice[index] && (slips_sum_next <= 16'(LockSlipsMax)) &&
                                (transitions_sum_next >= 16'(LockMinTransitions));
    assign good_choice[index] = held_choice[index] &&
                                (high_choice[index] - low_choice[index] <= SpreadBits'(LockCodePeakToPeak)) &&
                                (drift <= DriftLimit) && (drift >= -DriftLimit);
    assign average_choice[index] = average_sum_q + AverageWindowSumBits'(integrator_choice[index]);
    assign mean_sum_choice[index] = AverageSumBits'(average_choice[index]) + earlier_sums;
  end

  assign proportional_next = proportional_choice[choice];
  assign low_next          = low_choice[choice];
  assign high_next         = high_choice[choice];
  assign clamp_hit_next    = clamp_hit_choice[choice];
  assign held              = held_choice[choice];
  assign good              = good_choice[choice];
  assign windows_good_next = good ? windows_good_q + 3'd1 : 3'd0;

  // integrator mean over the last windows
  // The sum is floored by taking its bits above AverageShift, and the fraction is the bits below, so a
  // negative mean keeps a positive fraction.
  assign average_total = average_choice[choice];
  assign mean_sum      = mean_sum_choice[choice];
  assign mean_whole = IntegratorBits'(mean_sum >>> AverageShift);
  assign mean_low   = mean_sum[AverageShift-1:0];

  // next state
  always_comb begin
    state_d             = state_q;
    activity_count_d    = activity_count_q;
    activity_sum_d      = activity_sum_q;
    quiet_words_d       = quiet_words_q;
    acquire_words_d     = acquire_words_q;
    window_count_d      = window_count_q;
    windows_good_d      = windows_good_q;
    proportional_d      = proportional_q;
    low_d               = low_q;
    high_d              = high_q;
    integrator_start_d  = integrator_start_q;
    clamp_hit_d         = clamp_hit_q;
    slips_sum_d         = slips_sum_q;
    transitions_sum_d   = transitions_sum_q;
    average_sum_d       = average_sum_q;
    window_sums_d       = window_sums_q;
    windows_filled_d    = windows_filled_q;
    mean_d              = mean_q;
    mean_fraction_d     = mean_fraction_q;
    mean_valid_d        = mean_valid_q;
    mean_in_lock_d      = mean_in_lock_q;
    start_windows       = 1'b0;
    restart_activity    = 1'b0;
    restart_mean        = 1'b0;
    no_transition_set_o = 1'b0;
    lock_timeout_set_o  = 1'b0;
    lock_lost_set_o     = 1'b0;

    if (restart_i) begin
      state_d          = SeqActivity;
      acquire_words_d  = '0;
      windows_good_d   = '0;
      start_windows    = 1'b1;
      restart_activity = 1'b1;
      restart_mean     = 1'b1;
    end else if (mode_change) begin
      // leaving or entering track: nothing judged in the old mode counts, and lock is found again
      if (state_q == SeqLocked) begin
        state_d = SeqAcquire;
      end
      acquire_words_d  = '0;
      windows_good_d   = '0;
      start_windows    = 1'b1;
      restart_activity = 1'b1;
      restart_mean     = 1'b1;
    end else if (mode_i == 2'(ModeTrack)) begin
      // transitions, in every state
      activity_count_d = activity_end ? '0 : activity_count_q + 1'b1;
      activity_sum_d   = activity_end ? '0 : activity_total;
      if (active) begin
        quiet_words_d = '0;
      end else if (quiet_words_q != QuietBits'(NoTransitionTimeoutWords)) begin
        quiet_words_d = quiet_words_q + 1'b1;
      end
      if (quiet_timed_out) begin
        no_transition_set_o = 1'b1;
      end

      unique case (state_q)
        SeqActivity: begin
          if (active) begin
            state_d         = SeqAcquire;
            acquire_words_d = '0;
            windows_good_d  = '0;
            start_windows   = 1'b1;
            restart_mean    = 1'b1;
          end
        end

        SeqAcquire, SeqLocked: begin
          if (acquire_words_q != '1) begin
            acquire_words_d = acquire_words_q + 1'b1;
          end
          if (quiet_timed_out) begin
            state_d         = SeqActivity;
            lock_lost_set_o = (state_q == SeqLocked);
            acquire_words_d = '0;
            windows_good_d  = '0;
            start_windows   = 1'b1;
            restart_mean    = 1'b1;
          end else if (!window_end) begin
            window_count_d    = window_count_q + 1'b1;
            proportional_d    = proportional_next;
            low_d             = low_next;
            high_d            = high_next;
            clamp_hit_d       = clamp_hit_next;
            slips_sum_d       = slips_sum_next;
            transitions_sum_d = transitions_sum_next;
            average_sum_d     = average_total;
            if (lock_timed_out) begin
              state_d            = SeqTimedOut;
              lock_timeout_set_o = 1'b1;
            end
          end else begin
            start_windows = 1'b1;
            if (windows_filled_q == FilledBits'(AverageWindows - 1)) begin
              mean_d          = mean_whole;
              mean_fraction_d = mean_low;
              mean_valid_d    = 1'b1;
              mean_in_lock_d  = (state_q == SeqLocked);
            end else begin
              windows_filled_d = windows_filled_q + 1'b1;
            end
            window_sums_d[0] = average_total;
            for (int index = 1; index < AverageWindows - 1; index++) begin
              window_sums_d[index] = window_sums_q[index - 1];
            end
            if (state_q == SeqAcquire) begin
              windows_good_d = windows_good_next;
              if (windows_good_next == 3'(LockWindows)) begin
                state_d = SeqLocked;
              end else if (lock_timed_out) begin
                state_d            = SeqTimedOut;
                lock_timeout_set_o = 1'b1;
              end
            end else if (!held) begin
              state_d         = SeqAcquire;
              lock_lost_set_o = 1'b1;
              acquire_words_d = '0;
              windows_good_d  = '0;
            end
          end
        end

        default: ;
      endcase
    end

    if (restart_activity) begin
      activity_count_d = '0;
      activity_sum_d   = '0;
      quiet_words_d    = '0;
    end

    if (start_windows) begin
      window_count_d     = '0;
      proportional_d     = '0;
      low_d              = '0;
      high_d             = '0;
      integrator_start_d = integrator_i;
      clamp_hit_d        = 1'b0;
      slips_sum_d        = '0;
      transitions_sum_d  = '0;
      average_sum_d      = '0;
    end

    if (restart_mean) begin
      windows_filled_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q            <= SeqActivity;
      mode_q             <= 2'(ModeTrack);
      activity_count_q   <= '0;
      activity_sum_q     <= '0;
      quiet_words_q      <= '0;
      acquire_words_q    <= '0;
      window_count_q     <= '0;
      windows_good_q     <= '0;
      proportional_q     <= '0;
      low_q              <= '0;
      high_q             <= '0;
      integrator_start_q <= '0;
      clamp_hit_q        <= 1'b0;
      slips_sum_q        <= '0;
      transitions_sum_q  <= '0;
      average_sum_q      <= '0;
      window_sums_q      <= '0;
      windows_filled_q   <= '0;
      mean_q             <= '0;
      mean_fraction_q    <= '0;
      mean_valid_q       <= 1'b0;
      mean_in_lock_q     <= 1'b0;
    end else begin
      state_q            <= state_d;
      mode_q             <= mode_i;
      activity_count_q   <= activity_count_d;
      activity_sum_q     <= activity_sum_d;
      quiet_words_q      <= quiet_words_d;
      acquire_words_q    <= acquire_words_d;
      window_count_q     <= window_count_d;
      windows_good_q     <= windows_good_d;
      proportional_q     <= proportional_d;
      low_q              <= low_d;
      high_q             <= high_d;
      integrator_start_q <= integrator_start_d;
      clamp_hit_q        <= clamp_hit_d;
      slips_sum_q        <= slips_sum_d;
      transitions_sum_q  <= transitions_sum_d;
      average_sum_q      <= average_sum_d;
      window_sums_q      <= window_sums_d;
      windows_filled_q   <= windows_filled_d;
      mean_q             <= mean_d;
      mean_fraction_q    <= mean_fraction_d;
      mean_valid_q       <= mean_valid_d;
      mean_in_lock_q     <= mean_in_lock_d;
    end
  end

  assign state_o  = state_q;
  assign locked_o = (state_q == SeqLocked) && (mode_i == 2'(ModeTrack));
  assign mean_o          = mean_q;
  assign mean_fraction_o = mean_fraction_q;
  assign mean_valid_o    = mean_valid_q;

  // The window end that declares lock latches the mean over the lock windows, whose first can still hold
  // the integrator's approach. Hold waits for the next one.
  assign hold_wait_o = (state_q == SeqLocked) && !mean_in_lock_q;

endmodule : leytra_sequencer
