.subckt level_down IN OUT VDC1 VDC2 GND

* HV INPUT INVERTER ON VDC2
XMPI mid IN VDC2 VDC2 sg13_hv_pmos w=3u l=0.4u ; only 1.2 V of gate drive when IN is low
XMNI mid IN GND GND sg13_hv_nmos w=0.5u l=0.45u ; 3 V of gate drive

* OUTPUT INVERTER
XMPO OUT mid VDC2 VDC2 sg13_lv_pmos w=1u l=0.13u ; 0.5 ns edge into 10 fF
XMNO OUT mid GND GND sg13_lv_nmos w=0.5u l=0.13u ; 0.5 ns edge into 10 fF
Cw_out OUT GND 5f ; wire estimate

.ends
