// Interpolator controls for the I slice and for the Q slice 16 codes later. Each load moves the code at
// most MoveStepCodes towards the target. A move that would cross a quadrant stops on the boundary code,
// and the next load flips the Gray quadrant with the thermometer unchanged, so that no mixer changes
// polarity while it carries units. The controls are launched on the falling edge of the word clock,
// half a period before the slices register them.
module leytra_encoder
  import leytra_pkg::*;
(
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [CodeBits-1:0] target_i,
  output logic [15:0]         therm_i_o,
  output logic [1:0]          gray_i_o,
  output logic [15:0]         therm_q_o,
  output logic [1:0]          gray_q_o,
  output logic [CodeBits-1:0] code_o
);

  localparam logic signed [6:0] MoveStep = 7'(MoveStepCodes);

  logic [1:0]          quadrant_d, quadrant_q, quadrant_next;
  logic [4:0]          step_d, step_q;
  logic [CodeBits-1:0] code_d, code_q, offset_base_d, offset_base_q, offset;
  logic signed [6:0]   distance;
  logic [4:0]          count_i, count_q;
  logic [15:0]         therm_i_d, therm_q_d;

  // distance to the target, -31 to 32
  // The delivered code and its offset from 31 are registered with the step, so the target meets one adder.
  assign offset   = target_i + offset_base_q;
  assign distance = $signed({1'b0, offset}) - 7'sd31;

  // next load
  always_comb begin
    quadrant_d = quadrant_q;
    step_d     = step_q;
    if (distance > 7'sd0 || (distance == 7'sd0 && step_q == 5'd16)) begin
      if (step_q == 5'd16) begin
        quadrant_d = quadrant_q + 2'd1;
        step_d     = 5'd0;
      end else if (distance >= MoveStep) begin
        step_d = (step_q + 5'(MoveStep) > 5'd16) ? 5'd16 : step_q + 5'(MoveStep);
      end else begin
        step_d = (step_q + 5'(distance) > 5'd16) ? 5'd16 : step_q + 5'(distance);
      end
    end else if (distance < 7'sd0) begin
      if (step_q == 5'd0) begin
        quadrant_d = quadrant_q - 2'd1;
        step_d     = 5'd16;
      end else if (distance <= -MoveStep) begin
        step_d = (step_q < 5'(MoveStep)) ? 5'd0 : step_q - 5'(MoveStep);
      end else begin
        step_d = (step_q < 5'(-distance)) ? 5'd0 : step_q - 5'(-distance);
      end
    end
  end

  assign code_d        = {quadrant_d, 4'b0000} + CodeBits'(step_d);
  assign offset_base_d = CodeBits'(31) - code_d;

  // thermometer words count up in even quadrants and down in odd ones
  assign quadrant_next = quadrant_d + 2'd1;
  assign count_i = quadrant_d[0] ? 5'd16 - step_d : step_d;
  assign count_q = quadrant_d[0] ? step_d : 5'd16 - step_d;

  always_comb begin
    for (int unit = 0; unit < 16; unit++) begin
      therm_i_d[unit] = (5'(unit) < count_i);
      therm_q_d[unit] = (5'(unit) < count_q);
    end
  end

  // launch
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      quadrant_q    <= 2'd0;
      step_q        <= 5'd0;
      code_q        <= '0;
      offset_base_q <= CodeBits'(31);
      therm_i_o     <= '0;
      gray_i_o      <= 2'b00;
      therm_q_o     <= '1;
      gray_q_o      <= 2'b01;
    end else begin
      quadrant_q    <= quadrant_d;
      step_q        <= step_d;
      code_q        <= code_d;
      offset_base_q <= offset_base_d;
      therm_i_o     <= therm_i_d;
      gray_i_o      <= quadrant_d ^ (quadrant_d >> 1);
      therm_q_o     <= therm_q_d;
      gray_q_o      <= quadrant_next ^ (quadrant_next >> 1);
    end
  end

  assign code_o = code_q;

endmodule : leytra_encoder
