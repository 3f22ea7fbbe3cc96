* TRANSMITTER AND RECEIVER TANKS
* The transmitter is a series tank driven through 1 Ohm by a square wave's fundamental. The
* coupling k is solved from the complex receiver tank impedance at f0 with the macro's own AC
* capacitance, so vac_oc is the open-circuit amplitude across the receiver tank and not the
* resonant estimate.
.param f0=6.78e6 pi_val=3.14159265358979
.param w0={2*pi_val*f0}
.param l_rx=540n q_rx=40 c_rx=1n
.param r_rx={w0*l_rx/q_rx}
.param c_ac=7.4p ; macro's AC capacitance at 6.78 MHz from the power_stage testbench
.param l_tx=100n q_tx=100 r_src=1 v_drv=2.5
.param r_tx={w0*l_tx/q_tx}
.param c_tx={1/(w0*w0*l_tx)}

* transmitter loop resistance and fundamental drive
.param r_1={r_src+r_tx}
.param v_1={4/pi_val*v_drv}

* receiver loop impedance r_rx + j x_2, tank voltage across 1/(j w0 c)
.param z_c={1/(w0*(c_rx+c_ac))}
.param x_2={w0*l_rx-z_c}
.param z2_sq={r_rx*r_rx+x_2*x_2}

* |v_ac| = z_c a v_1 / |r_1 z_2 + a^2| with a = w0 M, a quadratic in a^2; the weak root is taken
.param q_a={vac_oc*vac_oc}
.param q_b={2*vac_oc*vac_oc*r_1*r_rx-z_c*z_c*v_1*v_1}
.param q_c={vac_oc*vac_oc*r_1*r_1*z2_sq}
.param a_sq={(-q_b-sqrt(q_b*q_b-4*q_a*q_c))/(2*q_a)}
.param k_link={sqrt(a_sq)/w0/sqrt(l_tx*l_rx)}

* transmitter
* A sine of the fundamental stands in for the square wave, whose edges cost the simulator two
* breakpoints a cycle. The series tank carries the third harmonic at 3 % of the fundamental's
* current, and the receiver tank shunts it further.
Vtx tx_drive 0 sin(0 {v_1} {f0} 0 0 -90)
Rtx_src tx_drive tx_a {r_src}
Ctx tx_a tx_b {c_tx}
Rtx tx_b tx_c {r_tx}
Ltx tx_c 0 {l_tx}

* receiver tank between AC and VDC2, current sensed into the macro's AC pin
Lrx rx_l vdc2 {l_rx}
Rrx tank rx_l {r_rx}
Crx tank vdc2 {c_rx}
Vtank tank ac 0
Klink Ltx Lrx {k_link}
