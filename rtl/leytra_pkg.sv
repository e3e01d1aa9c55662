// Parameters of the Leytra logic, read also by leytra/rtl.py
package leytra_pkg;

  // words
  localparam int unsigned WordBits = 128;
  localparam int unsigned HalfBits = 64;
  localparam int unsigned TreeOutputs = 128;
  localparam int unsigned Lines = 16;
  localparam int unsigned LineSlots = 8;

  // bit map
  // Tree output 8j + p holds 2 GHz cycle p of line j. In each cycle line j carries the bit at position
  // LinePosition[4j +: 4] of a group of eight, an edge sample where LineIsEdge[j] is set and a data bit
  // otherwise. The maps are vectors because Icarus takes no array parameters. The edge lines hold the
  // crossing two bits before their position, since the retimer passes the edge streams on one 8 GHz
  // period after their data.
  localparam logic [63:0] LinePosition = 64'h7531_7531_6420_6420;
  localparam logic [15:0] LineIsEdge = 16'hf0f0;
  localparam int unsigned EdgeLagBits = 2;

  // phase and code
  localparam int unsigned CodeBits = 6;
  localparam int unsigned Codes = 64;
  localparam int unsigned QuadrantCodes = 16;
  localparam int unsigned QOffsetCodes = 16;
  localparam int unsigned FractionBits = 8;
  localparam int unsigned PhaseBits = 14;
  localparam int unsigned MoveStepCodes = 4;

  // loop gains, in 1/256 code a word
  localparam int unsigned Kp = 128;
  localparam int unsigned Ki = 3;
  localparam int unsigned GainBits = 11;

  // clamps, in 1/256 code a word
  // The encoder sustains 16 codes in five loads, 3.2 codes a word (781 ppm of 128 UI at 32 codes a UI), so
  // the move is clamped there. The integrator stops Kp short of it, so the proportional path keeps its
  // full step on top of the integrator in both directions.
  localparam int unsigned MoveClamp = 819;
  localparam int unsigned IntegratorClamp = MoveClamp - Kp;
  localparam int unsigned IntegratorBits = 12;

  // The accumulator restarts each word from the delivered code, and carries at most two loads of request
  // that the encoder has not delivered yet (a quadrant crossing's stop and flip).
  localparam int unsigned LeadClamp = 2 * MoveStepCodes * 256 - 1;

  // activity windows and no-transition time-out, in every state
  localparam int unsigned ActivityWords = 64;
  localparam int unsigned ActivityMinTransitions = 1024;
  localparam int unsigned NoTransitionTimeoutWords = 256;

  // lock detector
  localparam int unsigned LockWindowWords = 128;
  localparam int unsigned LockWindows = 4;
  localparam int unsigned LockCodePeakToPeak = 2048;
  localparam int unsigned LockIntegratorDrift = 64;
  localparam int unsigned LockSlipsMax = 4;
  localparam int unsigned LockMinTransitions = 2048;

  // integrator mean that hold runs on
  // The mean is summed over the last AverageWindows windows of track, 512 words, and its whole part and
  // fraction are the sum's bits above and below AverageShift, so both round toward minus infinity.
  localparam int unsigned AverageWindowWords = LockWindowWords;
  localparam int unsigned AverageWindows = LockWindows;
  localparam int unsigned AverageShift = 9;
  localparam int unsigned AverageWindowSumBits = 18;
  localparam int unsigned AverageSumBits = 20;

  // lock time-out, 16 us at 8 ns a word
  localparam int unsigned LockTimeoutWords = 2000;
  localparam int unsigned TimeoutBits = 16;

  // PRBS checker
  localparam int unsigned ErrorCountBits = 32;
  localparam int unsigned CheckerSettleWords = 1;

  // sample-to-code latency in word clocks, register by register
  localparam int unsigned LatencyWordSpan = 1;
  localparam int unsigned LatencyTreeAndDemux = 1;
  localparam int unsigned LatencyVotes = 1;
  localparam int unsigned LatencyFilter = 1;
  localparam int unsigned LatencyEncoderAndSlice = 1;
  localparam int unsigned LatencyWords =
      LatencyWordSpan + LatencyTreeAndDemux + LatencyVotes + LatencyFilter + LatencyEncoderAndSlice;
  localparam int unsigned LatencyWordsMax = 5;

  // register map
  localparam int unsigned RegAddrBits = 3;
  localparam int unsigned RegControl = 0;
  localparam int unsigned RegFixedCode = 1;
  localparam int unsigned RegGains = 2;
  localparam int unsigned RegStatus = 3;
  localparam int unsigned RegFlags = 4;
  localparam int unsigned RegErrors = 5;
  localparam int unsigned RegCommand = 6;
  localparam int unsigned RegLockTimeout = 7;

  // modes
  localparam int unsigned ModeTrack = 0;
  localparam int unsigned ModeHold = 1;
  localparam int unsigned ModeFixed = 2;

  typedef enum logic [2:0] {
    SeqActivity = 3'd0,
    SeqAcquire  = 3'd1,
    SeqLocked   = 3'd2,
    SeqTimedOut = 3'd3
  } seq_state_e;

endpackage : leytra_pkg
