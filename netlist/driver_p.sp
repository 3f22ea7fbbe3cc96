.subckt driver_p IN ARM OUT VMAX VDC1 GND

* GATE
XNA1 NB IN S1 GND sg13_hv_nmos w=4u l=0.45u ; series pair, 2x width
XNA2 S1 ARM GND GND sg13_hv_nmos w=4u l=0.45u ; series pair, 2x width
XKS S1 ARM VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; holds S1 while disarmed, else the ARM edge pulls it below GND
XPA1 NB IN VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; small input load
XPA2 NB ARM VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; small input load

* BUFFER
XNB1 ON NB GND GND sg13_hv_nmos w=6u l=0.45u ; fanout of 6 into the output stage
XPB1 ON NB VDC1 VDC1 sg13_hv_pmos w=12u l=0.4u ; fanout of 6 into the output stage

* OUTPUT
XNO OUT ON GND GND sg13_hv_nmos w=24u l=0.45u ; pulls 2 pF of GPA low in about 1 ns
XPO OUT ON VMAX VMAX sg13_hv_pmos w=48u l=0.4u ; returns GPA to VMAX in about 1 ns

Cw_out OUT GND 50f ; wire estimate to the MPA gate
.ends
