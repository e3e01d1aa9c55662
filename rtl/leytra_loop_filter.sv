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
  output logic signed [IntegratorBits-1:0]   integrator_o,
  output logic [CodeBits-1:0]                code_o
);

  localparam logic signed [15:0] IntegratorLimit = 16'(IntegratorClamp);
  localparam logic signed [15:0] MoveLimit = 16'(MoveClamp);
  localparam logic signed [PhaseBits-1:0] LeadLimit = PhaseBits'(LeadClamp);

  logic signed [1:0]                vote;
  logic signed [15:0]               kp, ki, integrator_sum, integrator_limited, proportional_sum;
  logic signed [15:0]               move_request, move;
  logic signed [IntegratorBits-1:0] integrator_d, integrator_q;
  logic [AverageShift-1:0]          fraction_d, fraction_q;
  logic [AverageShift-1:0]          fraction_low;
  logic                             carry, fraction_carry;
  logic [1:0]                       mode_q;
  logic [PhaseBits-1:0]             phase_d, phase_q, delivered;
  logic signed [PhaseBits-1:0]      lead, lead_limited;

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
  assign lead_limited = lead > LeadLimit ? LeadLimit : lead < -LeadLimit ? -LeadLimit : lead;

  // track and hold arithmetic
  assign kp = 16'(kp_i);
  assign ki = 16'(ki_i);
  assign integrator_sum = 16'(integrator_q) + (vote == 2'sd1 ? ki : vote == -2'sd1 ? -ki : 16'sd0);
  assign integrator_limited = integrator_sum > IntegratorLimit  ? IntegratorLimit :
                              integrator_sum < -IntegratorLimit ? -IntegratorLimit : integrator_sum;

  // Hold runs on the integrator as it stands when no mean has been latched since reset.
  assign {fraction_carry, fraction_low} = (mode_q == 2'(ModeHold) ? {1'b0, fraction_q} : '0) +
                                         (mean_valid_i ? {1'b0, mean_fraction_i} : '0);

  always_comb begin
    integrator_d = integrator_q;
    proportional_sum = 16'sd0;
    phase_d = phase_q;
    fraction_d = '0;
    carry = 1'b0;
    if (mode_i == 2'(ModeFixed)) begin
      phase_d = {fixed_code_i, FractionBits'(0)};
    end else begin
      if (mode_i == 2'(ModeHold)) begin
        if (mode_q != 2'(ModeHold) && mean_valid_i) begin
          integrator_d = mean_i;
        end
        fraction_d = fraction_low;
        carry = fraction_carry;
      end else begin
        integrator_d = IntegratorBits'(integrator_limited);
        proportional_sum = vote == 2'sd1 ? kp : vote == -2'sd1 ? -kp : 16'sd0;
      end
      // Step from the code the encoder delivered, so a request it cannot follow builds no backlog. The
      // lead keeps what a quadrant crossing held back, which the encoder catches up at four codes a load.
      phase_d = delivered + PhaseBits'(lead_limited) + PhaseBits'(move);
    end
  end

  // a carry of the mean's fraction adds one unit
  assign move_request = proportional_sum + 16'(integrator_d) + (carry ? 16'sd1 : 16'sd0);
  assign move = move_request > MoveLimit ? MoveLimit : move_request < -MoveLimit ? -MoveLimit : move_request;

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
  assign integrator_o      = integrator_q;
  assign code_o            = phase_q[PhaseBits-1 -: CodeBits];

endmodule : leytra_loop_filter
