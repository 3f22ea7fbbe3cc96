// Reset test of ppfm_ctrl from unknown inputs.
`timescale 1ns / 1ps

// ONE ORDER OF DEFINITION
// Every input starts unknown. ORDER 0 defines all of them at once with reset held, ORDER 1
// defines rst_n and bias_ok first, and ORDER 2 the other inputs first. Outputs are counted from
// 1 ns after the reset is held, so in ORDER 1 they must be known while the other inputs are not.
module reset_case #(
    parameter int ORDER = 0,
    parameter int SEED  = 1
) (
    output int unknowns
);

  localparam real PERIOD = 1e3 / 6.78;  // ns
  localparam real DWELL = PERIOD;
  localparam real SILENT_TIME = 900.0;  // ns, pol_watch detection time

  logic pol, reg1, reg2, done, mp_win, mn_win, bias_ok, rst_n, silent;
  wire arm_p, arm_n, arm_fw, set_fw, start, watch;

  ppfm_ctrl controller (.*);

  logic checking = 1'b0, clocked = 1'b0;
  int seed = SEED;

  task automatic define_signals();
    pol = 1'b0;
    reg1 = 1'b0;
    reg2 = 1'b1;
    done = 1'b0;
    mp_win = 1'b0;
    mn_win = 1'b0;
    silent = 1'b0;
  endtask

  task automatic hold_reset();
    rst_n = 1'b0;
    bias_ok = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    unknowns = 0;
    #10;
    case (ORDER)
      0: begin
        define_signals();
        hold_reset();
        #1 checking = 1'b1;
      end
      1: begin
        hold_reset();
        #1 checking = 1'b1;
        #49 define_signals();
      end
      default: begin
        define_signals();
        #50 hold_reset();
        #1 checking = 1'b1;
      end
    endcase

    #200 bias_ok = 1'b1;
    #100 rst_n = 1'b1;
    clocked = 1'b1;
    #8000;

    // pol silent for ten periods
    clocked = 1'b0;
    #(10 * PERIOD) clocked = 1'b1;
    #3000;

    // reset again during the run, with the bias dropping out first
    bias_ok = 1'b0;
    #100 rst_n = 1'b0;
    #200 bias_ok = 1'b1;
    #100 rst_n = 1'b1;
    #4000 checking = 1'b0;
  end

  // CARRIER
  always begin
    #(PERIOD / 2);
    if (clocked) pol = !pol;
  end

  // REQUESTS
  // A new random pair every 400 ns, from a fixed seed.
  always begin
    #400;
    if (clocked) begin
      reg1 = $urandom(seed) % 3 != 0;
      reg2 = $urandom(seed) % 2 != 0;
      seed = seed + 1;
    end
  end

  // DWELL TIMER
  real began = 0.0;

  always @(posedge start) began = $realtime;

  always begin
    #0.5;
    if (start === 1'b1 && done === 1'b0 && $realtime - began >= DWELL) done = 1'b1;
  end

  always @(negedge start) #2 done = 1'b0;

  // POL WATCH
  // silent rises once pol has made no edge for SILENT_TIME while watch is high, and falls on the
  // second edge after that or 20 ns after watch falls.
  real quiet_since = 0.0;
  int resumed_edges = 0;

  always @(pol) begin
    quiet_since = $realtime;
    if (silent === 1'b1 && ++resumed_edges >= 2) silent = 1'b0;
  end

  always @(posedge watch) begin
    quiet_since = $realtime;
    if (silent === 1'b1) silent = 1'b0;
  end

  always @(negedge watch) if (silent === 1'b1) silent <= #20 1'b0;

  always begin
    #0.5;
    if (watch === 1'b1 && silent === 1'b0 && $realtime - quiet_since >= SILENT_TIME) begin
      silent = 1'b1;
      resumed_edges = 0;
    end
  end

  // CONDUCTION WINDOWS
  always @(posedge pol) begin
    #(PERIOD / 4 - 5);
    if (arm_p === 1'b1) begin
      mp_win = 1'b1;
      #10 mp_win = 1'b0;
    end
  end

  always @(negedge pol) begin
    #(PERIOD / 4 - 5);
    if (arm_n === 1'b1) begin
      mn_win = 1'b1;
      #10 mn_win = 1'b0;
    end
  end

  // UNKNOWN OUTPUTS
  initial begin
    #0.5;
    forever begin
      if (checking) begin
        if ($isunknown(arm_p) || $isunknown(arm_n) || $isunknown(arm_fw) || $isunknown(set_fw)
            || $isunknown(start) || $isunknown(watch)) begin
          if (unknowns < 5)
            $display("%10.1f ns  order %0d: arms %b%b%b%b start %b watch %b", $realtime, ORDER,
                     arm_p, arm_n, arm_fw, set_fw, start, watch);
          unknowns++;
        end
      end
      #1;
    end
  end

endmodule

module ctrl_reset;

  int unknowns_all, unknowns_reset, unknowns_signals;

  reset_case #(.ORDER(0), .SEED(11)) all_at_once (.unknowns(unknowns_all));
  reset_case #(.ORDER(1), .SEED(12)) reset_first (.unknowns(unknowns_reset));
  reset_case #(.ORDER(2), .SEED(13)) signals_first (.unknowns(unknowns_signals));

  initial begin
    #18000;
    $display("reset_unknowns = %0d", unknowns_all + unknowns_reset + unknowns_signals);
    $finish;
  end

endmodule
