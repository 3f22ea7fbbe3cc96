// Self-checking testbench of ppfm_ctrl in the real-number model.
`timescale 1ns / 1ps

module ctrl_bench;

  localparam real PERIOD = 1e3 / 6.78;  // ns
  localparam int S2_WINDOWS = 6;
  localparam real SILENT_MARGIN = 5.0;  // ns past pol_watch_ns for silent and the fallback arms
  localparam int RESET = 0, S3 = 1, S2 = 2, DWELL = 3, ZX = 4;

  logic rst_n;

  enkapo dut (.rst_n);

  wire arm_p = dut.arm_p;
  wire arm_n = dut.arm_n;
  wire arm_fw = dut.arm_fw;
  wire set_fw = dut.set_fw;
  wire watch = dut.watch;
  wire silent = dut.silent;
  wire request = dut.reg1 | dut.reg2;
  wire run = rst_n & dut.bias_ok;
  int state;
  always @* state = dut.controller.state;

  // RULES AND COVERAGE
  typedef enum int {
    ONE_ARM,
    KNOWN_ARMS,
    WATCH_STATES,
    RESET_HOLD,
    STATE_ON_POL,
    S3_ARMS,
    S3_EXIT,
    S2_ARMS,
    S2_LENGTH,
    S2_EXIT,
    DWELL_HOLD,
    DWELL_RELEASE,
    DWELL_EXIT,
    ZX_ARMS,
    ZX_EXIT,
    ARM_IN_WINDOW,
    FALLBACK_ARMS,
    FALLBACK_TIME,
    COVERAGE_HOLE,
    STALLED,
    RULES
  } rule_t;

  typedef enum int {
    FW_UNTIL_BIAS_OK,
    RESET_TO_S3,
    S3_TO_S2,
    S3_TO_ZX,
    S2_END_REG1,
    S2_END_WINDOWS,
    DWELL_REQUEST_IGNORED,
    DWELL_TO_S3,
    DWELL_TO_ZX,
    ZX_TO_S3,
    RESET_IN_RUN,
    FALLBACK_POL_HIGH,
    FALLBACK_POL_LOW,
    FALLBACK_FW_HIGH,
    FALLBACK_FW_LOW,
    FALLBACK_EXIT,
    TRANSITIONS
  } transition_t;

  int failures[RULES];
  int hits[TRANSITIONS];

  initial begin
    for (int i = 0; i < RULES; i++) failures[i] = 0;
    for (int i = 0; i < TRANSITIONS; i++) hits[i] = 0;
  end

  task automatic fail(input rule_t rule, input string message);
    if (failures[rule] < 5) $display("%10.1f ns  FAIL %s: %s", $realtime, rule.name(), message);
    failures[rule]++;
  endtask

  // POL FREEZE
  // The model's pol_comp output is held at one level, as if the comparator had lost its bias.
  // pol_watch in the model then raises silent after pol_watch_ns.
  logic frozen = 1'b0, resuming = 1'b0;
  logic frozen_level;
  real last_pol_edge = 0.0, last_pol_fall = -1.0, thawed_at = -1e9, resumed_at = -1e9;

  always @(dut.pol) begin
    last_pol_edge = $realtime;
    if (dut.pol === 1'b0) last_pol_fall = $realtime;
    if (resuming && $realtime > thawed_at) begin
      resuming   = 1'b0;
      resumed_at = $realtime;
    end
  end

  task automatic freeze_pol(input logic level, input real periods);
    frozen = 1'b1;
    frozen_level = level;
    dut.pol_stuck_level = level;
    dut.pol_stuck = 1'b1;
    #(periods * PERIOD);
    frozen = 1'b0;
    resuming = 1'b1;
    thawed_at = $realtime;
    dut.pol_stuck = 1'b0;
  endtask

  // The sequence rules hold again two periods after pol resumes. A fallback that has set FW
  // keeps the tank, and so pol, dead after the freeze until VDC2 asks, and the step of pol at the
  // end of the freeze is no sign of a swinging tank.
  function automatic logic regular();
    return run && !frozen && !resuming && ($realtime - resumed_at > 2 * PERIOD);
  endfunction

  // STATE CHANGES
  int previous_state = -1;
  int mp_windows = 0, mn_windows = 0;
  logic dwell_timed = 1'b0;  // done seen after FW closed in this dwell

  always @(state) begin
    if (previous_state >= 0 && state != RESET && regular()) begin
      if ($realtime != last_pol_fall)
        fail(STATE_ON_POL, $sformatf("state %0d to %0d away from a falling pol edge",
                                     previous_state, state));
      case (8 * previous_state + state)
        8 * RESET + S3: hits[RESET_TO_S3]++;
        8 * S3 + S2: begin
          if (dut.reg2 || !dut.reg1 || mn_windows == 0)
            fail(S3_EXIT, $sformatf("S3 to S2 with reg1 %b reg2 %b after %0d MN windows",
                                    dut.reg1, dut.reg2, mn_windows));
          hits[S3_TO_S2]++;
        end
        8 * S3 + ZX: begin
          if (dut.reg2 || dut.reg1 || mn_windows == 0)
            fail(S3_EXIT, $sformatf("S3 to 0X with reg1 %b reg2 %b after %0d MN windows",
                                    dut.reg1, dut.reg2, mn_windows));
          hits[S3_TO_ZX]++;
        end
        8 * S2 + DWELL: begin
          if (!dut.reg1) hits[S2_END_REG1]++;
          else if (mp_windows >= S2_WINDOWS) hits[S2_END_WINDOWS]++;
          else fail(S2_EXIT, $sformatf("S2 ended with reg1 asking after %0d windows", mp_windows));
        end
        8 * DWELL + S3: begin
          if (!dwell_timed || !request) fail(DWELL_EXIT, "dwell left for S3 early or unasked");
          hits[DWELL_TO_S3]++;
        end
        8 * DWELL + ZX: begin
          if (!dwell_timed || request) fail(DWELL_EXIT, "dwell left for 0X early or with a request");
          hits[DWELL_TO_ZX]++;
        end
        8 * ZX + S3: begin
          if (!request) fail(ZX_EXIT, "0X left without a request");
          hits[ZX_TO_S3]++;
        end
        default:
        fail(STATE_ON_POL, $sformatf("state %0d to %0d is no step of the sequence",
                                     previous_state, state));
      endcase
    end
    if (state == RESET && previous_state > RESET && dut.bias_ok) hits[RESET_IN_RUN]++;
    previous_state = state;
    mp_windows = 0;
    mn_windows = 0;
  end

  always @(posedge dut.mp_on) begin
    mp_windows++;
    if (regular() && state == S2 && mp_windows > S2_WINDOWS)
      fail(S2_LENGTH, $sformatf("MP window %0d in one S2 burst", mp_windows));
  end

  always @(posedge dut.mn_on) mn_windows++;

  // Arms change between conduction windows, never inside one.
  always @(negedge arm_p) if (regular() && dut.mp_on) fail(ARM_IN_WINDOW, "MP disarmed while it conducts");
  always @(negedge arm_n) if (regular() && dut.mn_on) fail(ARM_IN_WINDOW, "MN disarmed while it conducts");

  // DWELL
  // Black-box view: an S2 burst ends when arm_p falls, FW must be armed at once, and arm_fw
  // must hold until the dwell timer has expired once after FW closed.
  localparam int IDLE = 0, ARMED = 1, CLOSED = 2, EXPIRED = 3;
  int dwell_phase = IDLE;
  real fw_closed_at;

  always @(negedge arm_p)
    if (regular()) begin
      #0.01;
      if (arm_fw !== 1'b1) fail(DWELL_HOLD, "FW not armed at the end of an S2 burst");
      else begin
        dwell_phase = ARMED;
        dwell_timed = 1'b0;
      end
    end

  always @(posedge dut.fw_on)
    if (dwell_phase == ARMED) begin
      dwell_phase  = CLOSED;
      fw_closed_at = $realtime;
    end

  always @(posedge dut.done)
    if (dwell_phase == CLOSED) begin
      if ($realtime - fw_closed_at < 0.9 * dut.dwell_ns - dut.fw_on_ns)
        fail(DWELL_HOLD, $sformatf("dwell timed out %.1f ns after FW closed",
                                   $realtime - fw_closed_at));
      dwell_phase = EXPIRED;
      dwell_timed = 1'b1;
    end

  always @(negedge arm_fw)
    if (dwell_phase == ARMED || dwell_phase == CLOSED) begin
      if (run) fail(DWELL_HOLD, "FW released before the dwell expired");
      dwell_phase = IDLE;
    end else if (dwell_phase == EXPIRED) dwell_phase = IDLE;

  always @(negedge run) dwell_phase = IDLE;

  // CHECKS ON EVERY NANOSECOND
  // Samples fall between the model's time steps, so every arm has settled.
  logic request_ignored = 1'b0;
  real request_since = 0.0, reg2_low_since = 0.0;
  logic fallback_closed = 1'b0;

  always @(posedge request) request_since = $realtime;
  always @(negedge dut.reg2) reg2_low_since = $realtime;

  initial begin
    #1.025;
    forever begin
      if ($isunknown(arm_p) || $isunknown(arm_n) || $isunknown(arm_fw) || $isunknown(set_fw))
        fail(KNOWN_ARMS, $sformatf("arms %b%b%b%b", arm_p, arm_n, arm_fw, set_fw));
      if (arm_p + arm_n + arm_fw > 1)
        fail(ONE_ARM, $sformatf("arm_p %b arm_n %b arm_fw %b", arm_p, arm_n, arm_fw));
      if (watch !== (run && (state == RESET || state == S3 || state == S2)))
        fail(WATCH_STATES, $sformatf("watch %b in state %0d", watch, state));

      if (rst_n !== 1'b1 || dut.bias_ok !== 1'b1) begin
        if (arm_p || arm_n || !arm_fw || !set_fw || dut.mp_on || dut.mn_on)
          fail(RESET_HOLD, "a switch armed or FW released before RST_N and IB_OK");
        if (rst_n === 1'b1 && dut.fw_on) hits[FW_UNTIL_BIAS_OK]++;
      end

      if (regular()) begin
        if (state == S3 && !(arm_n && !arm_p && !arm_fw)) fail(S3_ARMS, "S3 without MN alone");
        if (state == S2 && !(arm_p && !arm_n && !arm_fw)) fail(S2_ARMS, "S2 without MP alone");
        if (state == ZX && (arm_fw != !request || arm_n != request))
          fail(ZX_ARMS, "0X arms do not follow the request");
        if ((dwell_phase == ARMED || dwell_phase == CLOSED) && request && !request_ignored) begin
          request_ignored = 1'b1;
          hits[DWELL_REQUEST_IGNORED]++;
        end
        if (dwell_phase == EXPIRED && request && arm_fw && $realtime - request_since > 2.0)
          fail(DWELL_RELEASE, "FW held on a request after the dwell expired");
      end
      if (dwell_phase == IDLE) request_ignored = 1'b0;

      if (run && $realtime - last_pol_edge > dut.pol_watch_ns + SILENT_MARGIN
          && (state == S3 || state == S2 || state == RESET)) begin
        if (arm_p || arm_n != dut.reg2 || arm_fw != !dut.reg2)
          fail(FALLBACK_ARMS, "arms are not those of 0X on reg2 with pol silent");
        if (!dut.reg2 && $realtime - reg2_low_since > 2 * dut.fw_on_ns) begin
          if (!dut.fw_on) fail(FALLBACK_ARMS, "FW open with pol silent and VDC2 satisfied");
          else if (frozen && !fallback_closed) begin
            fallback_closed = 1'b1;
            hits[frozen_level ? FALLBACK_FW_HIGH : FALLBACK_FW_LOW]++;
          end
        end
      end
      if (!frozen) fallback_closed = 1'b0;
      if (run && set_fw && !(silent && !dut.reg2 && (state == S3 || state == S2 || state == RESET)))
        fail(FALLBACK_ARMS, "FW set outside reset without a silent pol");
      #1;
    end
  end

  // SILENT AFTER WATCH
  // silent is held high for pol_watch_clear_ns after every fall of watch, the longest that
  // pol_watch may keep it, and the arms must not follow it.
  logic held = 1'b0;

  always @(negedge watch) begin
    held = 1'b1;
    force dut.silent = 1'b1;
    #(dut.pol_watch_clear_ns);
    release dut.silent;
    dut.silent = 1'b0;
    held = 1'b0;
  end

  logic silent_seen = 1'b0;

  always @(posedge silent)
    if (!held) begin
      silent_seen = 1'b1;
      if (!frozen) fail(FALLBACK_TIME, "silent set while pol switches");
      else if ($realtime - last_pol_edge < dut.pol_watch_ns
               || $realtime - last_pol_edge > dut.pol_watch_ns + SILENT_MARGIN)
        fail(FALLBACK_TIME, $sformatf("silent set %.1f ns after the last pol edge",
                                      $realtime - last_pol_edge));
      else if (frozen_level) hits[FALLBACK_POL_HIGH]++;
      else hits[FALLBACK_POL_LOW]++;
    end

  always @(negedge silent)
    if (silent_seen) begin
      silent_seen = 1'b0;
      if (run && !frozen) hits[FALLBACK_EXIT]++;
    end

  // STIMULUS
  task automatic wait_state(input int wanted, input real limit);
    real began = $realtime;
    while (state != wanted && $realtime - began < limit) #1;
  endtask

  initial begin
    // Reset released before the bias reports up, so FW must stay forced until IB_OK. IB_OK is
    // held only after the model has driven it from unknown to low, because the controller's
    // registers see their reset as an edge in simulation.
    #0.15 force dut.bias_ok = 1'b0;
    #0.05 rst_n = 1'b0;
    #300 rst_n = 1'b1;
    #1200 force dut.bias_ok = 1'b1;
    release dut.bias_ok;

    // Typical coupling and full loads: bursts end on reg1 and on the window count.
    #7500;

    // Light loads: both rails satisfied, so 0X.
    dut.load = 5.0;
    #3000;

    // A request forced inside a dwell must be ignored.
    dut.load = 1.0;
    wait_state(DWELL, 3000);
    #20 force dut.reg2 = 1'b1;
    #100 release dut.reg2;
    dut.reg2 = dut.reg2_sense;

    // Weak coupling: reg1 stays up through six MP windows.
    dut.set_coupling(3.0);
    #3000;

    // Strong coupling: MP windows satisfy reg1 within a burst.
    dut.set_coupling(4.5);
    #3000;
    dut.set_coupling(3.6);

    // A dwell that expires with both rails satisfied, then a request that opens FW and ends
    // inside the pol comparator's delay before the first falling edge. FW re-closes at once
    // while pol is high, so only such a request takes the dwell to 0X.
    dut.load = 5.0;
    wait_state(DWELL, 4000);
    force dut.reg1 = 1'b0;
    force dut.reg2 = 1'b0;
    fork
      wait (dut.controller.done_seen === 1'b1);
      #400;
    join_any
    disable fork;
    #30 force dut.reg2 = 1'b1;
    fork
      wait (dut.pol_sense === 1'b0);
      #400;
    join_any
    disable fork;
    force dut.reg2 = 1'b0;
    wait_state(ZX, 2 * PERIOD);
    release dut.reg1;
    release dut.reg2;
    dut.reg1 = dut.reg1_sense;
    dut.reg2 = dut.reg2_sense;
    dut.load = 1.0;
    #2000;

    // pol silent at each level, in S3 and in S2.
    wait_state(S3, 3000);
    fork
      wait (dut.pol === 1'b1);
      #400;
    join_any
    disable fork;
    #20 freeze_pol(1'b1, dut.pol_watch_ns / PERIOD + 4);
    #1500;
    wait_state(S2, 4000);
    fork
      wait (dut.pol === 1'b0);
      #400;
    join_any
    disable fork;
    #20 freeze_pol(1'b0, dut.pol_watch_ns / PERIOD + 4);
    #1500;

    // Reset during an S2 burst.
    wait_state(S2, 4000);
    #300 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #3000;

    finish();
  end

  // A stimulus that waits for a state that never comes ends the run here.
  initial begin
    #60000;
    fail(STALLED, "the stimulus did not finish");
    finish();
  end

  // RESULTS
  task automatic finish();
    int total = 0;
    transition_t transition;
    rule_t rule;
    for (int i = 0; i < TRANSITIONS; i++) begin
      transition = transition_t'(i);
      $display("coverage %-24s %0d", transition.name(), hits[i]);
      if (hits[i] == 0) fail(COVERAGE_HOLE, $sformatf("%s never seen", transition.name()));
    end
    for (int i = 0; i < RULES; i++) begin
      rule = rule_t'(i);
      if (failures[i] > 0) $display("rule %s failed %0d times", rule.name(), failures[i]);
      total += failures[i];
    end
    $display("failures = %0d", total);
    $finish;
  endtask

endmodule
