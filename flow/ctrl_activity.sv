// Routed controller in the real-number model, for the switching activity of its own sequence.
`timescale 1ns / 1ps

module ctrl_activity;

  logic rst_n;
  string file;
  int periods = 0, mp_windows = 0, mn_windows = 0, fw_closings = 0;

  enkapo receiver (.rst_n);

  // COUNTS AFTER THE RESET RELEASE
  always @(posedge receiver.pol) if ($realtime > receiver.rst_ns) periods++;
  always @(posedge receiver.mp_on) if ($realtime > receiver.rst_ns) mp_windows++;
  always @(posedge receiver.mn_on) if ($realtime > receiver.rst_ns) mn_windows++;
  always @(posedge receiver.fw_on) if ($realtime > receiver.rst_ns) fw_closings++;

  // RECORD
  // The dump starts at the reset release, so the power is that of regulation alone.
  initial begin
    if (!$value$plusargs("vcd=%s", file)) file = "ctrl.vcd";
    #0.2 rst_n = 1'b0;
    #(receiver.rst_ns - 0.2) rst_n = 1'b1;
    $dumpfile(file);
    $dumpvars(0, receiver.controller);
    #(receiver.stop_ns - receiver.rst_ns);
    $display("pol periods %0d, MP windows %0d, MN windows %0d, FW closings %0d", periods,
             mp_windows, mn_windows, fw_closings);
    $display("VDC1 %.3f V, VDC2 %.3f V", receiver.vdc1, receiver.vdc2);
    $finish;
  end

endmodule
