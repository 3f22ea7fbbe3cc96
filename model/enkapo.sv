// Real-number model of the receiver, with the controller's own RTL in the loop.
`timescale 1ns / 1ps

module enkapo (
    input logic rst_n
);

  // PARAMETERS
  // The list is read twice: here for the declarations with their typical values, and at time
  // zero to apply a fitted file (ENKAPO_FIT, enkapo_fit.svh on the include path) and plusargs.
`define PARAM(name, value) real name = value;
`include "enkapo_params.svh"
`undef PARAM

  localparam real PI = 3.14159265358979;

  function automatic real knob(input string name, input real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) return given;
    return value;
  endfunction

  // DERIVED CONSTANTS
  real w0, r_rx, r_tx, c_tx, r_tx_loop, v_fundamental, c_tank;
  real mutual, coupling;
  real inverse_tx, inverse_mutual, inverse_rx;  // inverse of the inductance matrix
  real dt;  // s

  // ANALOG STATE
  real i_tx, v_ctx;  // transmitter loop
  real i_rx, v_tank;  // receiver inductor from AC to VDC2, and AC - VDC2
  real v_co1, vdc2;  // VDC1 - VDC2 across C_O1, and VDC2
  real vdc1, ac;
  real i_mp, i_mn, i_fw;

  // LOGIC
  logic pol_sense = 1'b0, reg1_sense = 1'b0, reg2_sense = 1'b0;
  logic pol_out, reg1, reg2;
  logic pol_stuck = 1'b0, pol_stuck_level = 1'b0;  // pol_comp output lost, set by testbenches
  wire pol = pol_stuck ? pol_stuck_level : pol_out;
  logic done = 1'b0, bias_ok;
  logic mp_on = 1'b0, mn_on = 1'b0, fw_on = 1'b0, fw_latch;
  logic arm_p, arm_n, arm_fw, set_fw, start, watch;
  logic silent = 1'b0;

  ppfm_ctrl controller (
      .pol,
      .reg1,
      .reg2,
      .done,
      .mp_win (mp_on),
      .mn_win (mn_on),
      .bias_ok,
      .rst_n,
      .arm_p,
      .arm_n,
      .arm_fw,
      .set_fw,
      .start,
      .silent,
      .watch
  );

  // COUPLING
  // k is solved from the complex impedance of the open receiver tank at f0, as in the coil
  // model of the transistor benches, so vac_oc is the true open-circuit amplitude.
  task automatic set_coupling(input real amplitude);
    real z_c, x_2, z2_sq, q_a, q_b, q_c, a_sq, det;
    vac_oc = amplitude;
    z_c = 1.0 / (w0 * c_tank);
    x_2 = w0 * l_rx - z_c;
    z2_sq = r_rx * r_rx + x_2 * x_2;
    q_a = vac_oc * vac_oc;
    q_b = 2.0 * vac_oc * vac_oc * r_tx_loop * r_rx - z_c * z_c * v_fundamental * v_fundamental;
    q_c = vac_oc * vac_oc * r_tx_loop * r_tx_loop * z2_sq;
    a_sq = (-q_b - $sqrt(q_b * q_b - 4.0 * q_a * q_c)) / (2.0 * q_a);
    mutual = $sqrt(a_sq) / w0;
    coupling = mutual / $sqrt(l_tx * l_rx);
    det = l_tx * l_rx - mutual * mutual;
    inverse_tx = l_rx / det;
    inverse_mutual = -mutual / det;
    inverse_rx = l_tx / det;
  endtask

  // ACTIVE DIODE
  // A switch closes on_ns after its sense crosses the on threshold while armed and opens off_ns
  // after it falls below the off threshold. The on comparison re-arms only once the sense has
  // been below its threshold again, because an off threshold above the on threshold would
  // otherwise retrigger the switch at the end of every window.
  localparam int OPEN = 0, CLOSING = 1, CLOSED = 2, OPENING = 3;

  task diode(input logic armed, input real level, input real on_v, input real off_v,
                       input real on_ns, input real off_ns, inout int phase, inout logic ready,
                       inout real due, output logic closed);
    if (level <= on_v && phase == OPEN) ready = 1'b1;
    if (armed !== 1'b1 || open_tank != 0.0) phase = OPEN;
    else
      case (phase)
        OPEN:
        if (ready && level > on_v) begin
          phase = CLOSING;
          due   = $realtime + on_ns;
          ready = 1'b0;
        end
        CLOSING: if ($realtime >= due) phase = CLOSED;
        CLOSED:
        if (level < off_v) begin
          phase = OPENING;
          due   = $realtime + off_ns;
        end
        default: if ($realtime >= due) phase = OPEN;
      endcase
    closed = (phase == CLOSED || phase == OPENING);
  endtask

  int mp_phase = OPEN, mn_phase = OPEN;
  logic mp_ready = 1'b0, mn_ready = 1'b0;
  real mp_due, mn_due;

  // FREEWHEEL DRIVER
  // driver_fw is a latch: pol sets it while armed, reset sets it directly, and only the fall of
  // both arm and set clears it.
  always @(set_fw, arm_fw, pol) fw_latch = set_fw | (arm_fw & (pol | fw_latch));
  always @(fw_latch) fw_on <= #(fw_latch ? fw_on_ns : fw_off_ns) fw_latch;

  // COMPARATOR DELAYS
  always @(pol_sense) pol_out <= #(pol_ns) pol_sense;
  always @(reg1_sense) reg1 <= #(reg_ns) reg1_sense;
  always @(reg2_sense) reg2 <= #(reg_ns) reg2_sense;

  // DWELL TIMER
  logic timer_running = 1'b0;
  real timer_began, timer_stopped;

  task run_timer();
    if (start === 1'b1) begin
      if (!timer_running) begin
        timer_running = 1'b1;
        timer_began   = $realtime;
      end
      if (!done && $realtime - timer_began >= dwell_ns) done = 1'b1;
    end else begin
      if (timer_running) begin
        timer_running = 1'b0;
        timer_stopped = $realtime;
      end
      if (done && $realtime - timer_stopped >= timer_clear_ns) done = 1'b0;
    end
  endtask

  // POL WATCH
  // silent rises once pol has made no edge for pol_watch_ns while WATCH is high, timed from the
  // later of the last edge and WATCH's rise. It falls on the pol_watch_edges-th edge after that,
  // or pol_watch_clear_ns after WATCH falls.
  real pol_quiet_since = 0.0, watch_fell = 0.0;
  int resumed_edges = 0;

  always @(pol) begin
    pol_quiet_since = $realtime;
    if (silent) begin
      resumed_edges++;
      if (resumed_edges >= pol_watch_edges) silent = 1'b0;
    end
  end

  always @(watch)
    if (watch === 1'b1) begin
      pol_quiet_since = $realtime;
      silent = 1'b0;
    end else watch_fell = $realtime;

  task watch_pol();
    if (watch === 1'b1) begin
      if (!silent && $realtime - pol_quiet_since >= pol_watch_ns) begin
        silent = 1'b1;
        resumed_edges = 0;
      end
    end else if (silent && $realtime - watch_fell >= pol_watch_clear_ns) silent = 1'b0;
  endtask

  // ONE TIME STEP
  // The loops are advanced by semi-implicit Euler, currents first, so the tanks keep their
  // energy over thousands of steps. The tank node is solved implicitly against the switch
  // conductances, because R_FW C_RX spans only a few steps.
  task advance();
    real e_tx, e_rx, g_mp, g_mn, g_fw, i_load1, i_load2, drive_cos;

    drive_cos = $cos(w0 * $realtime * 1e-9);
    e_tx = -v_fundamental * drive_cos - r_tx_loop * i_tx - v_ctx;
    e_rx = v_tank - r_rx * i_rx;
    i_tx += (inverse_tx * e_tx + inverse_mutual * e_rx) * dt;
    i_rx += (inverse_mutual * e_tx + inverse_rx * e_rx) * dt;
    v_ctx += i_tx * dt / c_tx;

    g_mp = mp_on ? 1.0 / r_mp : 0.0;
    g_mn = mn_on ? 1.0 / r_mn : 0.0;
    g_fw = (fw_on && open_tank == 0.0) ? 1.0 / r_fw : 0.0;
    v_tank = (c_tank / dt * v_tank - i_rx + g_mp * v_co1 - g_mn * vdc2)
           / (c_tank / dt + g_mp + g_mn + g_fw);
    i_mp = g_mp * (v_tank - v_co1);
    i_mn = g_mn * (vdc2 + v_tank);
    i_fw = g_fw * v_tank;

    vdc1 = vdc2 + v_co1;
    i_load1 = vdc1 / (r_load1 * load * load1) + vdc1 / r_div1 + i_vdc1;
    if (load_step_ns > 0.0 && $realtime >= load_step_ns) load2 = load2_after;
    i_load2 = vdc2 / (r_load2 * load * load2) + vdc2 / r_div2 + i_vdc2;
    v_co1 += (i_mp - i_load1) * dt / c_o1;
    vdc2 += (-i_mn - i_load1 - i_load2) * dt / c_o2;
    vdc1 = vdc2 + v_co1;
    ac = vdc2 + v_tank;

    if (!pol_sense && v_tank > pol_hyst_v / 2) pol_sense = 1'b1;
    else if (pol_sense && v_tank < -pol_hyst_v / 2) pol_sense = 1'b0;
    if (!reg1_sense && vdc1 * ratio1 < vref + reg1_offset_v - reg1_hyst_v / 2) reg1_sense = 1'b1;
    else if (reg1_sense && vdc1 * ratio1 > vref + reg1_offset_v + reg1_hyst_v / 2)
      reg1_sense = 1'b0;
    if (!reg2_sense && vdc2 * ratio2 < vref + reg2_offset_v - reg2_hyst_v / 2) reg2_sense = 1'b1;
    else if (reg2_sense && vdc2 * ratio2 > vref + reg2_offset_v + reg2_hyst_v / 2)
      reg2_sense = 1'b0;

    // An open diode whose sense stays below its on threshold needs no further work.
    if (mp_phase == OPEN && ac - vdc1 <= adp_on_v) mp_ready = 1'b1;
    else
      diode(arm_p, ac - vdc1, adp_on_v, adp_off_v, adp_on_ns, adp_off_ns, mp_phase, mp_ready,
            mp_due, mp_on);
    if (mn_phase == OPEN && -ac <= adn_on_v) mn_ready = 1'b1;
    else
      diode(arm_n, -ac, adn_on_v, adn_off_v, adn_on_ns, adn_off_ns, mn_phase, mn_ready, mn_due,
            mn_on);
    run_timer();
    watch_pol();
    measure();
  endtask

  // START
  initial begin
`ifdef ENKAPO_FIT
`include "enkapo_fit.svh"
`endif
`define PARAM(name, value) name = knob(`"name`", name);
`include "enkapo_params.svh"
`undef PARAM

    w0 = 2.0 * PI * f0;
    r_rx = w0 * l_rx / q_rx;
    r_tx = w0 * l_tx / q_tx;
    c_tx = 1.0 / (w0 * w0 * l_tx);
    r_tx_loop = r_src + r_tx;
    v_fundamental = 4.0 / PI * v_drv;
    c_tank = c_rx + c_ac;
    dt = step_ns * 1e-9;
    set_coupling(vac_oc);

    i_tx = 0.0;
    v_ctx = 0.0;
    i_rx = 0.0;
    v_tank = 0.0;
    vdc2 = vdc2_start;
    v_co1 = vdc1_start - vdc2_start;
    vdc1 = vdc1_start;
    ac = vdc2;

    // The controller's registers take their resets as edges in simulation, so the inputs are
    // defined only after time zero.
    #0.1 bias_ok = 1'b0;
    pol_out = pol_sense;
    reg1 = reg1_sense;
    reg2 = reg2_sense;
    fork
      #(bias_ok_ns - 0.1) bias_ok = 1'b1;
      forever #(step_ns) advance();
    join
  end

  // MEASUREMENT
  // Means are taken over whole regulation periods, from the first to the last edge of one
  // direction of the rail's own comparator after the settle time. The direction whose first
  // whole period ends first is used.
  real area1 = 0.0, area2 = 0.0;  // V s
  real low1 = 1e9, high1 = -1e9, low2 = 1e9, high2 = -1e9, tank_peak = 0.0;
  int mp_windows = 0, mn_windows = 0, fw_closings = 0;
  int edge_count[4];  // rail times 2 plus direction
  real first_time[4], first_area[4], second_time[4], last_time[4], last_area[4];

  initial for (int i = 0; i < 4; i++) edge_count[i] = 0;

  task measure();
    area1 += vdc1 * dt;
    area2 += vdc2 * dt;
    if ($realtime >= settle_ns) begin
      if (vdc1 < low1) low1 = vdc1;
      if (vdc1 > high1) high1 = vdc1;
      if (vdc2 < low2) low2 = vdc2;
      if (vdc2 > high2) high2 = vdc2;
      if (v_tank > tank_peak) tank_peak = v_tank;
      if (-v_tank > tank_peak) tank_peak = -v_tank;
    end
  endtask

  task automatic mark(input int index, input real area);
    if ($realtime >= settle_ns) begin
      if (edge_count[index] == 0) begin
        first_time[index] = $realtime;
        first_area[index] = area;
      end
      if (edge_count[index] == 1) second_time[index] = $realtime;
      last_time[index] = $realtime;
      last_area[index] = area;
      edge_count[index]++;
    end
  endtask

  always @(reg1) if (!$isunknown(reg1)) mark(reg1 ? 0 : 1, area1);
  always @(reg2) if (!$isunknown(reg2)) mark(reg2 ? 2 : 3, area2);
  always @(posedge mp_on) if ($realtime >= settle_ns) mp_windows++;
  always @(posedge mn_on) if ($realtime >= settle_ns) mn_windows++;
  always @(posedge fw_on) if ($realtime >= settle_ns) fw_closings++;

  function automatic int period_edges(input int rail);
    int rising = 2 * rail, falling = 2 * rail + 1;
    if (edge_count[rising] < 2 && edge_count[falling] < 2) return -1;
    if (edge_count[falling] < 2) return rising;
    if (edge_count[rising] < 2) return falling;
    return (second_time[rising] <= second_time[falling]) ? rising : falling;
  endfunction

  // FIGURES
  // A rail without a whole regulation period prints no mean, so a reader that needs the figure
  // fails rather than taking a partial window.
  task automatic report();
    real span_us;
    int index;
    span_us = ($realtime - settle_ns) * 1e-3;
    $display("coupling_k = %.6f", coupling);
    index = period_edges(0);
    if (index < 0) $display("no whole regulation period of VDC1 after %.0f ns", settle_ns);
    else begin
      $display("vdc1_mean_v = %.6f", (last_area[index] - first_area[index])
               / ((last_time[index] - first_time[index]) * 1e-9));
      $display("vdc1_first_period_end_ns = %.1f", second_time[index]);
    end
    index = period_edges(1);
    if (index < 0) $display("no whole regulation period of VDC2 after %.0f ns", settle_ns);
    else begin
      $display("vdc2_mean_v = %.6f", (last_area[index] - first_area[index])
               / ((last_time[index] - first_time[index]) * 1e-9));
      $display("vdc2_first_period_end_ns = %.1f", second_time[index]);
    end
    $display("vdc1_ripple_mv = %.3f", (high1 - low1) * 1e3);
    $display("vdc2_ripple_mv = %.3f", (high2 - low2) * 1e3);
    $display("tank_peak_v = %.4f", tank_peak);
    $display("mp_windows_per_us = %.3f", mp_windows / span_us);
    $display("mn_windows_per_us = %.3f", mn_windows / span_us);
    $display("fw_closings_per_us = %.3f", fw_closings / span_us);
  endtask

endmodule

// STAND-ALONE RUN
// RST_N starts unknown and falls at 0.2 ns, so the controller sees a reset edge.
module enkapo_run;

  logic rst_n;

  enkapo receiver (.rst_n);

  initial begin
    #0.2 rst_n = 1'b0;
    #(receiver.rst_ns - 0.2) rst_n = 1'b1;
    #(receiver.stop_ns - receiver.rst_ns) receiver.report();
    $finish;
  end

endmodule
