* RECEIVER TANK
* L_RX with its coil loss and C_RX between AC and VDC2, driven by the coupled EMF in series
* with L_RX. The EMF amplitude gives the open-circuit tank amplitude vac_oc at 6.78 MHz with
* the macro's AC capacitance. The tank starts at full swing, not at rest, because a ring-up
* takes 4 to 6 carrier periods. For that, a current source holds L_RX at the peak current of
* the given swing through the operating point and lets go within 0.5 ns, so AC starts at VDC2
* and rises first.
.subckt rx_tank ac vdc2 vac_oc=3.6 swing=1.3
.param f0=6.78e6 w0={2*3.14159265358979*f0}
.param l_rx=540n c_rx=1n c_ac=7.4p q_rx=40
.param r_rx={w0*l_rx/q_rx}
.param z_c={1/(w0*(c_rx+c_ac))}
.param x_2={w0*l_rx-z_c}
.param e_drive={vac_oc*sqrt(r_rx*r_rx+x_2*x_2)/z_c}
.param i_start={swing/sqrt(l_rx/c_rx)}
Lrx coil emf {l_rx}
Ikick coil emf pwl(0 {i_start} 0.5n 0)
Vemf emf vdc2 sin(0 {e_drive} {f0} 0 0 90)
Rrx ac coil {r_rx}
Crx ac vdc2 {c_rx}
.ends

* BIAS
* A pmos mirror output, as the bias core gives one, with its reference leg fed with exactly the
* nominal current of the trimmed bias.
.subckt bias_mirror vbias ib current=4u
Iref pref 0 {current}
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
.ends
