// Bring-up sequencer and lock detector. After reset we wait for a 64-word window with enough transitions,
// then acquire, and declare lock after LockWindows good windows of 128 words in a row. A window is good
// when the proportional path's accumulated moves stay within LockCodePeakToPeak, the integrator never sits
// on its clamp and drifts less than LockIntegratorDrift, and the slips stay within LockSlipsMax. The
// sequencer runs in track mode only and stops in SeqTimedOut when lock is not found in time.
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
  input  logic [GainBits-1:0]              kp_i,
  input  logic [TimeoutBits-1:0]           lock_timeout_i,
  output seq_state_e                       state_o,
  output logic                             locked_o,
  output logic                             no_transition_set_o,
  output logic                             lock_timeout_set_o,
  output logic                             lock_lost_set_o
);

  localparam int unsigned ActivityCountBits = $clog2(ActivityWords);
  localparam int unsigned ActivityWordBits = $clog2(NoTransitionTimeoutWords) + 1;
  localparam int unsigned WindowCountBits = $clog2(LockWindowWords);
  localparam int unsigned SpreadBits = 24;
  localparam logic signed [IntegratorBits-1:0] IntegratorLimit = IntegratorBits'(IntegratorClamp);
  localparam logic signed [IntegratorBits:0] DriftLimit = (IntegratorBits+1)'(LockIntegratorDrift);

  seq_state_e                       state_d, state_q;
  logic [ActivityCountBits-1:0]     activity_count_d, activity_count_q;
  logic [13:0]                      activity_sum_d, activity_sum_q, activity_total;
  logic [ActivityWordBits-1:0]      activity_words_d, activity_words_q;
  logic [TimeoutBits-1:0]           acquire_words_d, acquire_words_q;
  logic [WindowCountBits-1:0]       window_count_d, window_count_q;
  logic [2:0]                       windows_good_d, windows_good_q, windows_good_next;
  logic signed [SpreadBits-1:0]     proportional_d, proportional_q, proportional_next;
  logic signed [SpreadBits-1:0]     low_d, low_q, low_next, high_d, high_q, high_next;
  logic signed [IntegratorBits-1:0] integrator_start_d, integrator_start_q;
  logic signed [IntegratorBits:0]   drift;
  logic                             clamp_hit_d, clamp_hit_q, clamp_hit_next;
  logic [15:0]                      slips_sum_d, slips_sum_q, slips_sum_next;
  logic                             activity_end, activity_timed_out, window_end, lock_timed_out, good;
  logic                             start_windows;

  // activity window
  assign activity_total     = activity_sum_q + 14'(transitions_i);
  assign activity_end       = (activity_count_q == ActivityCountBits'(ActivityWords - 1));
  assign activity_timed_out = (activity_words_q == ActivityWordBits'(NoTransitionTimeoutWords - 1));

  // lock window figures
  assign proportional_next = proportional_q + (vote_i == 2'sd1 ? SpreadBits'(kp_i) :
                                               vote_i == -2'sd1 ? -SpreadBits'(kp_i) : '0);
  assign low_next       = (proportional_next < low_q) ? proportional_next : low_q;
  assign high_next      = (proportional_next > high_q) ? proportional_next : high_q;
  assign clamp_hit_next = clamp_hit_q || integrator_i == IntegratorLimit || integrator_i == -IntegratorLimit;
  assign slips_sum_next = slips_sum_q + 16'(slips_i);
  assign drift          = (IntegratorBits+1)'(integrator_i) - (IntegratorBits+1)'(integrator_start_q);
  assign window_end     = (window_count_q == WindowCountBits'(LockWindowWords - 1));
  assign lock_timed_out = (state_q == SeqAcquire) && (acquire_words_q == lock_timeout_i - 1'b1);
  assign good = (high_next - low_next <= SpreadBits'(LockCodePeakToPeak)) && !clamp_hit_next &&
                (drift <= DriftLimit) && (drift >= -DriftLimit) &&
                (slips_sum_next <= 16'(LockSlipsMax));
  assign windows_good_next = good ? windows_good_q + 3'd1 : 3'd0;

  // next state
  always_comb begin
    state_d             = state_q;
    activity_count_d    = activity_count_q;
    activity_sum_d      = activity_sum_q;
    activity_words_d    = activity_words_q;
    acquire_words_d     = acquire_words_q;
    window_count_d      = window_count_q;
    windows_good_d      = windows_good_q;
    proportional_d      = proportional_q;
    low_d               = low_q;
    high_d              = high_q;
    integrator_start_d  = integrator_start_q;
    clamp_hit_d         = clamp_hit_q;
    slips_sum_d         = slips_sum_q;
    start_windows       = 1'b0;
    no_transition_set_o = 1'b0;
    lock_timeout_set_o  = 1'b0;
    lock_lost_set_o     = 1'b0;

    if (restart_i) begin
      state_d          = SeqActivity;
      activity_count_d = '0;
      activity_sum_d   = '0;
      activity_words_d = '0;
      acquire_words_d  = '0;
      windows_good_d   = '0;
      start_windows    = 1'b1;
    end else if (mode_i == 2'(ModeTrack)) begin
      unique case (state_q)
        SeqActivity: begin
          activity_count_d = activity_end ? '0 : activity_count_q + 1'b1;
          activity_sum_d   = activity_end ? '0 : activity_total;
          if (activity_words_q != ActivityWordBits'(NoTransitionTimeoutWords)) begin
            activity_words_d = activity_words_q + 1'b1;
          end
          if (activity_end && activity_total >= 14'(ActivityMinTransitions)) begin
            state_d         = SeqAcquire;
            acquire_words_d = '0;
            windows_good_d  = '0;
            start_windows   = 1'b1;
          end else if (activity_timed_out) begin
            no_transition_set_o = 1'b1;
          end
        end

        SeqAcquire, SeqLocked: begin
          if (acquire_words_q != '1) begin
            acquire_words_d = acquire_words_q + 1'b1;
          end
          if (!window_end) begin
            window_count_d = window_count_q + 1'b1;
            proportional_d = proportional_next;
            low_d          = low_next;
            high_d         = high_next;
            clamp_hit_d    = clamp_hit_next;
            slips_sum_d    = slips_sum_next;
            if (lock_timed_out) begin
              state_d            = SeqTimedOut;
              lock_timeout_set_o = 1'b1;
            end
          end else begin
            start_windows = 1'b1;
            if (state_q == SeqAcquire) begin
              windows_good_d = windows_good_next;
              if (windows_good_next == 3'(LockWindows)) begin
                state_d = SeqLocked;
              end else if (lock_timed_out) begin
                state_d            = SeqTimedOut;
                lock_timeout_set_o = 1'b1;
              end
            end else if (!good) begin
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

    if (start_windows) begin
      window_count_d     = '0;
      proportional_d     = '0;
      low_d              = '0;
      high_d             = '0;
      integrator_start_d = integrator_i;
      clamp_hit_d        = 1'b0;
      slips_sum_d        = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q            <= SeqActivity;
      activity_count_q   <= '0;
      activity_sum_q     <= '0;
      activity_words_q   <= '0;
      acquire_words_q    <= '0;
      window_count_q     <= '0;
      windows_good_q     <= '0;
      proportional_q     <= '0;
      low_q              <= '0;
      high_q             <= '0;
      integrator_start_q <= '0;
      clamp_hit_q        <= 1'b0;
      slips_sum_q        <= '0;
    end else begin
      state_q            <= state_d;
      activity_count_q   <= activity_count_d;
      activity_sum_q     <= activity_sum_d;
      activity_words_q   <= activity_words_d;
      acquire_words_q    <= acquire_words_d;
      window_count_q     <= window_count_d;
      windows_good_q     <= windows_good_d;
      proportional_q     <= proportional_d;
      low_q              <= low_d;
      high_q             <= high_d;
      integrator_start_q <= integrator_start_d;
      clamp_hit_q        <= clamp_hit_d;
      slips_sum_q        <= slips_sum_d;
    end
  end

  assign state_o  = state_q;
  assign locked_o = (state_q == SeqLocked);

endmodule : leytra_sequencer
