// Register block on the word clock. Flags are set by the sequencer and cleared by writing ones to them.
// A write to RegErrors clears the error count, and a write of bit 0 to RegCommand restarts the sequencer.
// Read data is registered on the word clock, so it appears one word edge after the address and shows the
// register as it stood in the word before that edge.
module leytra_registers
  import leytra_pkg::*;
(
  input  logic                             clk_i,
  input  logic                             rst_ni,
  input  logic [RegAddrBits-1:0]           addr_i,
  input  logic [31:0]                      wdata_i,
  input  logic                             write_i,
  output logic [31:0]                      rdata_o,
  output logic [1:0]                       mode_o,
  output logic                             prbs31_o,
  output logic                             check_enable_o,
  output logic [CodeBits-1:0]              fixed_code_o,
  output logic [GainBits-1:0]              kp_o,
  output logic [GainBits-1:0]              ki_o,
  output logic [TimeoutBits-1:0]           lock_timeout_o,
  output logic                             restart_o,
  output logic                             clear_errors_o,
  input  seq_state_e                       state_i,
  input  logic [CodeBits-1:0]              code_i,
  input  logic signed [IntegratorBits-1:0] integrator_i,
  input  logic [ErrorCountBits-1:0]        errors_i,
  input  logic                             no_transition_set_i,
  input  logic                             lock_timeout_set_i,
  input  logic                             lock_lost_set_i,
  output logic [2:0]                       flags_o
);

  logic [1:0]             mode_q;
  logic                   prbs31_q, check_enable_q, restart_q, clear_errors_q;
  logic [CodeBits-1:0]    fixed_code_q;
  logic [GainBits-1:0]    kp_q, ki_q;
  logic [TimeoutBits-1:0] lock_timeout_q;
  logic [2:0]             flags_d, flags_q, flags_set, flags_clear;
  logic                   write_control, write_fixed, write_gains, write_flags, write_errors, write_command;
  logic                   write_timeout;
  logic [31:0]            rdata_d, rdata_q;

  // decode
  assign write_control = write_i && addr_i == RegAddrBits'(RegControl);
  assign write_fixed   = write_i && addr_i == RegAddrBits'(RegFixedCode);
  assign write_gains   = write_i && addr_i == RegAddrBits'(RegGains);
  assign write_flags   = write_i && addr_i == RegAddrBits'(RegFlags);
  assign write_errors  = write_i && addr_i == RegAddrBits'(RegErrors);
  assign write_command = write_i && addr_i == RegAddrBits'(RegCommand);
  assign write_timeout = write_i && addr_i == RegAddrBits'(RegLockTimeout);

  // sticky flags, a set wins over a clear in the same word
  assign flags_set   = {lock_lost_set_i, lock_timeout_set_i, no_transition_set_i};
  assign flags_clear = write_flags ? wdata_i[2:0] : 3'b000;
  assign flags_d     = (flags_q & ~flags_clear) | flags_set;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q         <= 2'(ModeTrack);
      prbs31_q       <= 1'b1;
      check_enable_q <= 1'b0;
      fixed_code_q   <= '0;
      kp_q           <= GainBits'(Kp);
      ki_q           <= GainBits'(Ki);
      lock_timeout_q <= TimeoutBits'(LockTimeoutWords);
      flags_q        <= '0;
      restart_q      <= 1'b0;
      clear_errors_q <= 1'b0;
    end else begin
      if (write_control) begin
        mode_q         <= wdata_i[1:0];
        prbs31_q       <= wdata_i[2];
        check_enable_q <= wdata_i[3];
      end
      if (write_fixed) begin
        fixed_code_q <= wdata_i[CodeBits-1:0];
      end
      if (write_gains) begin
        kp_q <= wdata_i[GainBits-1:0];
        ki_q <= wdata_i[16 +: GainBits];
      end
      if (write_timeout) begin
        lock_timeout_q <= wdata_i[TimeoutBits-1:0];
      end
      flags_q        <= flags_d;
      restart_q      <= write_command && wdata_i[0];
      clear_errors_q <= write_errors;
    end
  end

  // read
  always_comb begin
    rdata_d = '0;
    unique case (addr_i)
      RegAddrBits'(RegControl):     rdata_d = {28'd0, check_enable_q, prbs31_q, mode_q};
      RegAddrBits'(RegFixedCode):   rdata_d = 32'(fixed_code_q);
      RegAddrBits'(RegGains):       rdata_d = {5'd0, ki_q, 5'd0, kp_q};
      RegAddrBits'(RegStatus):      rdata_d = {16'(integrator_i), 6'd0, code_i, 1'b0, state_i};
      RegAddrBits'(RegFlags):       rdata_d = {29'd0, flags_q};
      RegAddrBits'(RegErrors):      rdata_d = 32'(errors_i);
      RegAddrBits'(RegLockTimeout): rdata_d = 32'(lock_timeout_q);
      default:                      rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign rdata_o = rdata_q;

  assign mode_o         = mode_q;
  assign prbs31_o       = prbs31_q;
  assign check_enable_o = check_enable_q;
  assign fixed_code_o   = fixed_code_q;
  assign kp_o           = kp_q;
  assign ki_o           = ki_q;
  assign lock_timeout_o = lock_timeout_q;
  assign restart_o      = restart_q;
  assign clear_errors_o = clear_errors_q;
  assign flags_o        = flags_q;

endmodule : leytra_registers
