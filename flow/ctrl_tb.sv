// Stimulus of the controller in a coarse receiver model, for its switching activity.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 147.5;      // 6.78 MHz carrier
  localparam real WINDOW = 15.0;       // conduction window at a tank peak
  localparam real TIMER = 150.0;       // dwell timer period
  localparam real STEP = 10.0;         // rail update
  localparam real C_OUT = 10e-9;       // each rail's capacitor
  localparam real Q_MP = 60e-12;       // charge into VDC1 a window
  localparam real Q_MN = 60e-12;       // charge into VDC2 a window
  localparam real HYSTERESIS1 = 30e-3;
  localparam real HYSTERESIS2 = 20e-3;
  localparam real RUN_NS = 40000.0;

  logic pol = 1'b0, reg1 = 1'b0, reg2 = 1'b0, done = 1'b0, mp_win = 1'b0, mn_win = 1'b0;
  logic bias_ok = 1'b1, rst_n = 1'b1;
  logic arm_p, arm_n, arm_fw, set_fw, start;
  logic fw_closed = 1'b1;
  real vdc1 = 2.95, vdc2 = 1.18;
  real load1 = 100e-6, load2 = 250e-6;
  int periods = 0, mp_windows = 0, mn_windows = 0, fw_closings = 0;

  ppfm_ctrl dut (
      .pol(pol), .reg1(reg1), .reg2(reg2), .done(done), .mp_win(mp_win), .mn_win(mn_win),
      .bias_ok(bias_ok), .rst_n(rst_n),
      .arm_p(arm_p), .arm_n(arm_n), .arm_fw(arm_fw), .set_fw(set_fw), .start(start)
  );

  // RESET AND BIAS
  // Both fall just after time 0, because the RTL's reset acts on an edge.
  initial begin
    #1 {bias_ok, rst_n} = 2'b00;
    #200 bias_ok = 1'b1;
    #100 rst_n = 1'b1;
  end

  // VDC1 LOAD STEP
  // The light load in the second half lets VDC2 alone ask, so that 0X takes its share.
  initial #(RUN_NS / 2) load1 = 30e-6;

  // TANK
  // FW closes on a rising pol edge once armed, or at once under set_fw, and opens as soon as
  // the arm falls. pol holds its level while FW shorts the tank.
  always @(posedge set_fw) fw_closed = 1'b1;
  always @(negedge arm_fw) fw_closed = 1'b0;

  always begin
    #(PERIOD / 2) pol = 1'b1;
    periods++;
    if (arm_fw) fw_closed = 1'b1;
    wait (!fw_closed);
    #(PERIOD / 2) pol = 1'b0;
  end

  // CONDUCTION WINDOWS
  // An armed switch conducts around its peak, a quarter period after the pol edge.
  always @(posedge pol) begin
    #(PERIOD / 4 - WINDOW / 2);
    if (arm_p && !fw_closed) begin
      mp_win = 1'b1;
      vdc1 += Q_MP / C_OUT;
      mp_windows++;
      #(WINDOW) mp_win = 1'b0;
    end
  end

  always @(negedge pol) begin
    #(PERIOD / 4 - WINDOW / 2);
    if (arm_n && !fw_closed) begin
      mn_win = 1'b1;
      vdc2 += Q_MN / C_OUT;
      mn_windows++;
      #(WINDOW) mn_win = 1'b0;
    end
  end

  // DWELL TIMER
  // done rises one timer period after start and falls within a nanosecond of its release.
  always @(posedge start) begin : ramp
    #(TIMER) done = 1'b1;
  end

  always @(negedge start) begin
    disable ramp;
    #0.3 done = 1'b0;
  end

  always @(posedge fw_closed) fw_closings++;

  // LOADS AND REGULATION COMPARATORS
  always begin
    #(STEP);
    vdc1 -= load1 * STEP * 1e-9 / C_OUT;
    vdc2 -= load2 * STEP * 1e-9 / C_OUT;
    if (vdc1 < 3.0 - HYSTERESIS1 / 2) reg1 = 1'b1;
    else if (vdc1 > 3.0 + HYSTERESIS1 / 2) reg1 = 1'b0;
    if (vdc2 < 1.2 - HYSTERESIS2 / 2) reg2 = 1'b1;
    else if (vdc2 > 1.2 + HYSTERESIS2 / 2) reg2 = 1'b0;
  end

  // RECORD
  initial begin
    string file;
    if (!$value$plusargs("vcd=%s", file)) file = "ctrl.vcd";
    $dumpfile(file);
    $dumpvars(0, dut);
    #(RUN_NS);
    $display("pol periods %0d, MP windows %0d, MN windows %0d, FW closings %0d", periods, mp_windows,
             mn_windows, fw_closings);
    $display("VDC1 %.3f V, VDC2 %.3f V", vdc1, vdc2);
    $finish;
  end

endmodule
