// Parallel pulse-frequency modulation sequencer of the two rails, clocked by the tank polarity.
`timescale 1ns / 1ps

module ppfm_ctrl #(
    parameter int S2_WINDOWS = 6  // MP conduction windows that end an S2 burst
) (
    input  logic pol,     // AC above VDC2
    input  logic reg1,    // VDC1 below its threshold
    input  logic reg2,    // VDC2 below its threshold
    input  logic done,    // dwell timer expired
    input  logic mp_win,  // MP conducting
    input  logic mn_win,  // MN conducting
    input  logic bias_ok, // bias currents up
    input  logic rst_n,
    input  logic silent,  // no pol edge within the detection time
    output logic arm_p,
    output logic arm_n,
    output logic arm_fw,
    output logic set_fw,
    output logic start,
    output logic watch    // pol_watch enable
);

  typedef enum logic [2:0] {
    RESET = 3'd0,
    S3    = 3'd1,
    S2    = 3'd2,
    DWELL = 3'd3,
    ZX    = 3'd4
  } state_t;

  state_t state;
  logic run_n;
  logic request;
  logic in_s2, in_s3, in_dwell;
  logic [2:0] mp_count;
  logic mn_seen;
  logic done_seen;
  logic dwell_start;
  logic fallback;

  // An unbiased comparator could arm a switch, so reset holds until the bias is up.
  assign run_n    = rst_n & bias_ok;
  assign request  = reg1 | reg2;
  assign in_s2    = (state == S2);
  assign in_s3    = (state == S3);
  assign in_dwell = (state == DWELL);

  // CONDUCTION WINDOW COUNTERS
  // Counted in their own pulses and read a quarter period later at the falling pol edge.
  always_ff @(posedge mp_win or negedge in_s2)
    if (!in_s2) mp_count <= '0;
    else if (mp_count != '1) mp_count <= mp_count + 3'd1;

  always_ff @(posedge mn_win or negedge in_s3)
    if (!in_s3) mn_seen <= 1'b0;
    else mn_seen <= 1'b1;

  // DWELL TIMING
  // pol has no edges once FW shorts the tank, so the timer starts on the closing edge and
  // its expiry is taken asynchronously.
  always_ff @(posedge pol or negedge in_dwell)
    if (!in_dwell) dwell_start <= 1'b0;
    else dwell_start <= 1'b1;

  assign start = in_dwell && dwell_start;

  always_ff @(posedge done or negedge in_dwell)
    if (!in_dwell) done_seen <= 1'b0;
    else done_seen <= 1'b1;

  // SILENT POL
  // silent is taken only while watch is high, because pol_watch may hold it for up to 20 ns after
  // watch falls and for a few edges after pol resumes, and it would then arm MN or set FW in the
  // dwell or in 0X.
  assign watch    = run_n && (state == RESET || in_s3 || in_s2);
  assign fallback = watch && silent;

  // STATE SEQUENCE
  // Decisions fall on the falling pol edge, between the MP and MN conduction windows and half
  // a period ahead of the rising edge on which driver_fw closes FW.
  always_ff @(negedge pol or negedge run_n)
    if (!run_n) state <= RESET;
    else
      case (state)
        RESET: state <= S3;
        S3:
        if (!reg2 && mn_seen) begin
          if (reg1) state <= S2;
          else state <= ZX;
        end
        S2:
        if (!reg1 || mp_count >= S2_WINDOWS) state <= DWELL;
        DWELL:
        if (done_seen) begin
          if (request) state <= S3;
          else state <= ZX;
        end
        ZX:
        if (request) state <= S3;
        default: state <= RESET;
      endcase

  // ARMS
  // FW opens on a request without waiting for pol, because pol is dead while FW is closed.
  // A silent pol overrides S3, S2 and the reset exit with the arms of 0X on VDC2's request alone,
  // because S3 without a clock would charge VDC2 for as long as VDC1 asks. FW is then set, not
  // armed, since driver_fw closes on an armed pol edge that will not come.
  always_comb begin
    set_fw = ((state == RESET) && !run_n) || (fallback && !reg2);
    arm_p  = in_s2 && !fallback;
    arm_n  = (fallback && reg2)
          || (!fallback && (in_s3 || (state == RESET && run_n)))
          || (in_dwell && done_seen && request)
          || (state == ZX && request);
    arm_fw = set_fw
          || (fallback && !reg2)
          || (in_dwell && !(done_seen && request))
          || (state == ZX && !request);
  end

endmodule
