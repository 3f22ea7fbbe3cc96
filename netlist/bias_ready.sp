.subckt bias_ready IB_OK OK OK_B VDC1 GND

* IB_OK READ AT ABOUT HALF OF VDC1
* Until the reference runs, nothing holds IB_OK down, and a rail ramp drags it up through its
* wiring to about a third of VDC1. A threshold near half of VDC1 keeps that from reading as ready.
XP1 OK_B IB_OK VDC1 VDC1 sg13_hv_pmos w=1.5u l=0.4u ; three times the nmos width sets the trip near VDC1/2
XN1 OK_B IB_OK GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum, IB_OK rises slowly
Cw_ok_b OK_B GND 5f ; wire estimate to the four level_up holds

* OUTPUT INVERTER
XP2 OK OK_B VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; drives one level_down input
XN2 OK OK_B GND GND sg13_hv_nmos w=0.5u l=0.45u ; drives one level_down input

.ends
