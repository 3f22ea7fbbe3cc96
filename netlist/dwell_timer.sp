.subckt dwell_timer START IB VDC2 GND DONE

* BIAS
XMB IB IB GND GND sg13_hv_nmos w=1u l=2u ; hv device keeps IB near 0.75 V at 1 uA
XMD sink IB GND GND sg13_hv_nmos w=1u l=2u ; matched to XMB, discharges the ramp
XMK det IB GND GND sg13_hv_nmos w=1u l=2u ; matched to XMB, detector load

* RAMP
* The ramp capacitor returns to VDC2, because the detector threshold is referred to VDC2.
XMR ramp START VDC2 VDC2 sg13_lv_pmos w=1u l=0.13u ; precharge within a few ns
XMS ramp START sink GND sg13_lv_nmos w=0.5u l=0.13u ; gates the discharge
XC VDC2 ramp cap_cmim w=13.5u l=13.5u ; sets the period with the detector threshold

* DETECTOR
* The pmos trips when VDC2 - ramp reaches its Vgs at the bias current, so the period
* follows C Vgs / I and not VDC2.
XMP det ramp VDC2 VDC2 sg13_lv_pmos w=1u l=1u ; threshold device
XMN det start_b GND GND sg13_lv_nmos w=0.5u l=0.13u ; clears the detector on reset
Cw_ramp ramp GND 3f ; wire estimate

* LOGIC
XMPI start_b START VDC2 VDC2 sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter
XMNI start_b START GND GND sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
XMP1 done_b det VDC2 VDC2 sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter
XMN1 done_b det GND GND sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
XMP2 DONE done_b VDC2 VDC2 sg13_lv_pmos w=1u l=0.13u ; drives the controller input
XMN2 DONE done_b GND GND sg13_lv_nmos w=0.5u l=0.13u ; drives the controller input
Cw_done DONE GND 5f ; wire estimate

.ends
