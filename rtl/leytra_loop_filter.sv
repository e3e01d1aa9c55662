// Second-order bang-bang loop filter. Each word votes +1, -1 or 0 from the sign of early minus late; the
// integrator takes Ki a vote and the phase takes Kp a vote plus the integrator, clamped at what the encoder
// sustains. Phase and gains are in 1/256 code. Hold adds the integrator alone, set on entry to the mean that
// the sequencer latched over its last four windows, because the value at any one word carries the limit
// cycle's swing. The mean's fraction builds up in a register of its own, whose carry adds one unit to the
// move. Fixed phase loads the register's code.
module leytra_loop_filter
  import leytra_pkg::*;
(
  input  logic                               clk_i,
  input  logic                               rst_ni,
  input  logic [7:0]                         early_i,
  input  logic [7:0]                         late_i,
  input  logic [1:0]                         mode_i,
  input  logic [GainBits-1:0]                kp_i,
  input  logic [GainBits-1:0]                ki_i,
  input  logic [CodeBits-1:0]                fixed_code_i,
  input  logic [CodeBits-1:0]                delivered_code_i,
  input  logic signed [IntegratorBits-1:0]   mean_i,
  input  logic [AverageShift-1:0]            mean_fraction_i,
  input  logic                               mean_valid_i,
  output logic signed [1:0]                  vote_o,
  output logic signed [IntegratorBits-1:0]   integrator_next_o,
  output logic signed [IntegratorBits-1:0]   integrator_up_o,
  output logic signed [IntegratorBits-1:0]   integrator_down_o,
  output logic signed [IntegratorBits-1:0]   integrator_still_o,
  output logic signed [IntegratorBits-1:0]   integrator_o,
  output logic [CodeBits-1:0]                code_o
);

  localparam logic signed [15:0] IntegratorLimit = 16'(IntegratorClamp);
  localparam logic signed [15:0] MoveLimit = 16'(MoveClamp);
  localparam logic signed [PhaseBits-1:0] LeadLimit = PhaseBits'(LeadClamp);

  // The clamps compare the integrator with limits moved by the gains, so every comparison runs beside the
  // adders instead of after them.
  function automatic logic signed [15:0] integrator_step(logic signed [15:0] integrator,
                                                         logic signed [15:0] step);
    if (integrator > IntegratorLimit - step) begin
      return IntegratorLimit;
    end else if (integrator < -IntegratorLimit - step) begin
      return -IntegratorLimit;
    end
    return integrator + step;
  endfunction

  function automatic logic signed [15:0] move_step(logic signed [15:0] integrator, logic signed [15:0] step,
                                                   logic signed [15:0] gain);
    logic high, low, over, under;
    logic signed [15:0] sum;
    high = integrator > IntegratorLimit - step;
    low  = integrator < -IntegratorLimit - step;
    sum  = high ? gain + IntegratorLimit : low ? gain - IntegratorLimit : gain + integrator + step;
    over  = high ? gain + IntegratorLimit > MoveLimit : low ? gain - IntegratorLimit > MoveLimit :
                   integrator > MoveLimit - gain - step;
    under = high ? gain + IntegratorLimit < -MoveLimit : low ? gain - IntegratorLimit < -MoveLimit :
                   integrator < -MoveLimit - gain - step;
    return over ? MoveLimit : under ? -MoveLimit : sum;
  endfunction

  function automatic logic signed [15:0] clamp(logic signed [15:0] value, logic signed [15:0] limit);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  logic signed [1:0]                vote;
  logic signed [15:0]               kp, ki, integrator_wide;
  logic signed [15:0]               integrator_up, integrator_down, integrator_still;
  logic signed [15:0]               move_up, move_down, move_still, move_hold, move;
  logic signed [IntegratorBits-1:0] integrator_d, integrator_q;
  logic [AverageShift-1:0]          fraction_d, fraction_q;
  logic [AverageShift-1:0]          fraction_low;
  logic                             fraction_carry;
  logic [1:0]                       mode_q;
  logic [PhaseBits-1:0]             phase_d, phase_q, delivered;
  logic signed [PhaseBits-1:0]      lead;

  // vote
  always_comb begin
    vote = 2'sd0;
    if (mode_i == 2'(ModeTrack)) begin
      if (early_i > late_i) begin
        vote = 2'sd1;
      end else if (late_i > early_i) begin
        vote = -2'sd1;
      end
    end
  end

  // request not yet delivered
  assign delivered    = {delivered_code_i, FractionBits'(0)};
  assign lead         = $signed(phase_q - delivered);

  // track and hold arithmetic
  // Each vote's integrator and move are formed side by side and the vote only selects among them, because
  // the comparison of early and late would otherwise head a chain of adders too long for the word clock.
  assign kp = 16'(kp_i);
  assign ki = 16'(ki_i);
  assign integrator_wide = 16'(integrator_q);
  assign integrator_up    = integrator_step(integrator_wide, ki);
  assign integrator_down  = integrator_step(integrator_wide, -ki);
  assign integrator_still = integrator_step(integrator_wide, 16'sd0);
  assign move_up    = move_step(integrator_wide, ki, kp);
  assign move_down  = move_step(integrator_wide, -ki, -kp);
  assign move_still = move_step(integrator_wide, 16'sd0, 16'sd0);

  // Hold runs on the integrator as it stands when no mean has been latched since reset.
  assign {fraction_carry, fraction_low} = (mode_q == 2'(ModeHold) ? {1'b0, fraction_q} : '0) +
                                         (mean_valid_i ? {1'b0, mean_fraction_i} : '0);

  always_comb begin
    integrator_d = integrator_q;
    move = 16'(integrator_q);
    move_hold = '0;
    phase_d = phase_q;
    fraction_d = '0;
    if (mode_i == 2'(ModeFixed)) begin
      phase_d = {fixed_code_i, FractionBits'(0)};
    end else begin
      if (mode_i == 2'(ModeHold)) begin
        if (mode_q != 2'(ModeHold) && mean_valid_i) begin
          integrator_d = mean_i;
        end
        fraction_d = fraction_low;
        // a carry of the mean's fraction adds one unit
        move_hold = 16'(integrator_d) + (fraction_carry ? 16'sd1 : 16'sd0);
        move = clamp(move_hold, MoveLimit);
      end else if (vote == 2'sd1) begin
        integrator_d = IntegratorBits'(integrator_up);
        move = move_up;
      end else if (vote == -2'sd1) begin
        integrator_d = IntegratorBits'(integrator_down);
        move = move_down;
      end else begin
        integrator_d = IntegratorBits'(integrator_still);
        move = move_still;
      end
      // Step from the code the encoder delivered, so a request it cannot follow builds no backlog. The
      // phase's difference from the delivered code keeps what a quadrant crossing held back, which the
      // encoder catches up at four codes a load. Within the clamp, the delivered code plus that difference is
      // the phase itself, so the delivered code only enters the clamped sums, formed beside the comparison.
      if (lead > LeadLimit) begin
        phase_d = delivered + (PhaseBits'(move) + PhaseBits'(LeadLimit));
      end else if (lead < -LeadLimit) begin
        phase_d = delivered + (PhaseBits'(move) - PhaseBits'(LeadLimit));
      end else begin
        phase_d = phase_q + PhaseBits'(move);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integrator_q    <= '0;
      phase_q         <= '0;
      fraction_q      <= '0;
      mode_q          <= 2'(ModeTrack);
    end else begin
      integrator_q    <= integrator_d;
      phase_q         <= phase_d;
      fraction_q      <= fraction_d;
      mode_q          <= mode_i;
    end
  end

  assign vote_o            = vote;
  assign integrator_next_o = integrator_d;
  assign integrator_up_o    = IntegratorBits'(integrator_up);
  assign integrator_down_o  = IntegratorBits'(integrator_down);
  assign integrator_still_o = IntegratorBits'(integrator_still);
  assign integrator_o      = integrator_q;
  assign code_o            = phase_q[PhaseBits-1 -: CodeBits];

endmodule : leytra_loop_filter
