// Logic of the Leytra lane: the last 1:2, votes, loop filter, interpolator encoder, sequencer, PRBS
// checker and registers. clk_half_i is the tree's 250 MHz clock, and we divide it by two here to make the
// 125 MHz word clock, which also leaves on word_clk_o for the slices and the register port.
module leytra_logic
  import leytra_pkg::*;
(
  input  logic                   clk_half_i,
  input  logic                   rst_ni,
  input  logic [TreeOutputs-1:0] tree_i,
  input  logic [RegAddrBits-1:0] reg_addr_i,
  input  logic [31:0]            reg_wdata_i,
  input  logic                   reg_write_i,
  output logic [31:0]            reg_rdata_o,
  output logic                   word_clk_o,
  output logic [WordBits-1:0]    data_o,
  output logic [15:0]            therm_i_o,
  output logic [1:0]             gray_i_o,
  output logic [15:0]            therm_q_o,
  output logic [1:0]             gray_q_o,
  output logic                   locked_o,
  output logic [2:0]             flags_o
);

  logic                             word_clk;
  logic [WordBits-1:0]              data, edges;
  logic [7:0]                       early, late, slips, transitions;
  logic [1:0]                       mode_request, mode;
  logic                             prbs31, check_enable, restart, clear_errors;
  logic [CodeBits-1:0]              fixed_code, target, code;
  logic [GainBits-1:0]              kp, ki;
  logic [TimeoutBits-1:0]           lock_timeout;
  logic signed [1:0]                vote;
  logic signed [IntegratorBits-1:0] integrator_next, integrator, mean;
  logic signed [IntegratorBits-1:0] integrator_up, integrator_down, integrator_still;
  logic [AverageShift-1:0]          mean_fraction;
  logic                             mean_valid, hold_wait;
  logic [ErrorCountBits-1:0]        errors;
  seq_state_e                       state;
  logic                             no_transition_set, lock_timeout_set, lock_lost_set;

  // word clock
  // The divider toggles on the falling edge, so the word clock rises 2 ns after the half-words are
  // registered and 2 ns before they change again. A word clock rising with clk_half_i would race them.
  always_ff @(negedge clk_half_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_clk <= 1'b0;
    end else begin
      word_clk <= ~word_clk;
    end
  end

  // applied mode
  // A hold requested in the first lock window after lock keeps the loop in track until that window ends,
  // because the mean latched at lock still holds the end of the integrator's approach.
  assign mode = (mode_request == 2'(ModeHold) && hold_wait) ? 2'(ModeTrack) : mode_request;

  leytra_demux u_demux (
    .clk_half_i (clk_half_i),
    .clk_i      (word_clk),
    .rst_ni     (rst_ni),
    .tree_i     (tree_i),
    .data_o     (data),
    .edge_o     (edges)
  );

  leytra_votes u_votes (
    .clk_i         (word_clk),
    .rst_ni        (rst_ni),
    .data_i        (data),
    .edge_i        (edges),
    .early_o       (early),
    .late_o        (late),
    .slips_o       (slips),
    .transitions_o (transitions)
  );

  leytra_loop_filter u_filter (
    .clk_i              (word_clk),
    .rst_ni             (rst_ni),
    .early_i            (early),
    .late_i             (late),
    .mode_i             (mode),
    .kp_i               (kp),
    .ki_i               (ki),
    .fixed_code_i       (fixed_code),
    .delivered_code_i   (code),
    .mean_i             (mean),
    .mean_fraction_i    (mean_fraction),
    .mean_valid_i       (mean_valid),
    .vote_o             (vote),
    .integrator_next_o  (integrator_next),
    .integrator_up_o    (integrator_up),
    .integrator_down_o  (integrator_down),
    .integrator_still_o (integrator_still),
    .integrator_o       (integrator),
    .code_o             (target)
  );

  leytra_encoder u_encoder (
    .clk_i     (word_clk),
    .rst_ni    (rst_ni),
    .target_i  (target),
    .therm_i_o (therm_i_o),
    .gray_i_o  (gray_i_o),
    .therm_q_o (therm_q_o),
    .gray_q_o  (gray_q_o),
    .code_o    (code)
  );

  leytra_sequencer u_sequencer (
    .clk_i               (word_clk),
    .rst_ni              (rst_ni),
    .mode_i              (mode),
    .restart_i           (restart),
    .transitions_i       (transitions),
    .slips_i             (slips),
    .vote_i              (vote),
    .integrator_i        (integrator_next),
    .integrator_up_i     (integrator_up),
    .integrator_down_i   (integrator_down),
    .integrator_still_i  (integrator_still),
    .kp_i                (kp),
    .lock_timeout_i      (lock_timeout),
    .state_o             (state),
    .locked_o            (locked_o),
    .no_transition_set_o (no_transition_set),
    .lock_timeout_set_o  (lock_timeout_set),
    .lock_lost_set_o     (lock_lost_set),
    .mean_o              (mean),
    .mean_fraction_o     (mean_fraction),
    .mean_valid_o        (mean_valid),
    .hold_wait_o         (hold_wait)
  );

  leytra_prbs_checker u_checker (
    .clk_i    (word_clk),
    .rst_ni   (rst_ni),
    .data_i   (data),
    .prbs31_i (prbs31),
    .enable_i (check_enable),
    .clear_i  (clear_errors),
    .errors_o (errors)
  );

  leytra_registers u_registers (
    .clk_i               (word_clk),
    .rst_ni              (rst_ni),
    .addr_i              (reg_addr_i),
    .wdata_i             (reg_wdata_i),
    .write_i             (reg_write_i),
    .rdata_o             (reg_rdata_o),
    .mode_o              (mode_request),
    .prbs31_o            (prbs31),
    .check_enable_o      (check_enable),
    .fixed_code_o        (fixed_code),
    .kp_o                (kp),
    .ki_o                (ki),
    .lock_timeout_o      (lock_timeout),
    .restart_o           (restart),
    .clear_errors_o      (clear_errors),
    .state_i             (state),
    .code_i              (code),
    .integrator_i        (integrator),
    .errors_i            (errors),
    .no_transition_set_i (no_transition_set),
    .lock_timeout_set_i  (lock_timeout_set),
    .lock_lost_set_i     (lock_lost_set),
    .flags_o             (flags_o)
  );

  assign word_clk_o = word_clk;
  assign data_o     = data;

endmodule : leytra_logic
