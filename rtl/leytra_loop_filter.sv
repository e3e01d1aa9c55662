// Second-order bang-bang loop filter. Each word votes +1, -1 or 0 from the sign of early minus late; the
// integrator takes Ki a vote and the phase takes Kp a vote plus the integrator, clamped at what the encoder
// sustains. Phase and gains are in 1/256 code. Hold adds the integrator alone and starts from its mean over
// the last 128 words, because the value at any one word carries the limit cycle's swing. Fixed phase loads
// the register's code.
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
  output logic signed [1:0]                  vote_o,
  output logic signed [IntegratorBits-1:0]   integrator_next_o,
  output logic signed [IntegratorBits-1:0]   integrator_o,
  output logic [CodeBits-1:0]                code_o
);

  localparam int unsigned AverageCountBits = $clog2(AverageWords);
  localparam logic signed [15:0] IntegratorLimit = 16'(IntegratorClamp);
  localparam logic signed [15:0] MoveLimit = 16'(MoveClamp);
  localparam logic signed [PhaseBits-1:0] LeadLimit = PhaseBits'(LeadClamp);

  logic signed [1:0]                vote;
  logic signed [15:0]               kp, ki, integrator_sum, integrator_limited, proportional_sum, move;
  logic signed [IntegratorBits-1:0] integrator_d, integrator_q;
  logic signed [AverageSumBits-1:0] average_sum_d, average_sum_q, average_total;
  logic signed [IntegratorBits-1:0] average_d, average_q;
  logic [AverageCountBits-1:0]      average_count_q;
  logic                             average_end;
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

  always_comb begin
    integrator_d = integrator_q;
    proportional_sum = 16'sd0;
    phase_d = phase_q;
    if (mode_i == 2'(ModeFixed)) begin
      phase_d = {fixed_code_i, FractionBits'(0)};
    end else begin
      if (mode_i == 2'(ModeHold)) begin
        integrator_d = (mode_q == 2'(ModeHold)) ? integrator_q : average_q;
      end else begin
        integrator_d = IntegratorBits'(integrator_limited);
        proportional_sum = vote == 2'sd1 ? kp : vote == -2'sd1 ? -kp : 16'sd0;
      end
      // Step from the code the encoder delivered, so a request it cannot follow builds no backlog. The
      // lead keeps what a quadrant crossing held back, which the encoder catches up at four codes a load.
      phase_d = delivered + PhaseBits'(lead_limited) + PhaseBits'(move);
    end
  end

  assign move = (proportional_sum + 16'(integrator_d)) > MoveLimit  ? MoveLimit :
                (proportional_sum + 16'(integrator_d)) < -MoveLimit ? -MoveLimit :
                proportional_sum + 16'(integrator_d);

  // integrator mean over AverageWords
  assign average_end   = (average_count_q == AverageCountBits'(AverageWords - 1));
  assign average_total = average_sum_q + AverageSumBits'(integrator_q);
  assign average_sum_d = average_end ? '0 : average_total;
  assign average_d     = average_end ? IntegratorBits'(average_total >>> AverageShift) : average_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integrator_q    <= '0;
      phase_q         <= '0;
      average_sum_q   <= '0;
      average_q       <= '0;
      average_count_q <= '0;
      mode_q          <= 2'(ModeTrack);
    end else begin
      integrator_q    <= integrator_d;
      phase_q         <= phase_d;
      average_sum_q   <= average_sum_d;
      average_q       <= average_d;
      average_count_q <= average_count_q + 1'b1;
      mode_q          <= mode_i;
    end
  end

  assign vote_o            = vote;
  assign integrator_next_o = integrator_d;
  assign integrator_o      = integrator_q;
  assign code_o            = phase_q[PhaseBits-1 -: CodeBits];

endmodule : leytra_loop_filter
