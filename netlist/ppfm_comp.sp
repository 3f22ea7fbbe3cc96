.subckt ppfm_comp INP INN VDC1 GND IB OUT

* INPUT PAIR
* The bias current enters IB straight into the common source, so the pair needs no tail mirror of its own.
XMINP left INP IB IB sg13_hv_pmos w=10u l=1u ; weak inversion at 0.25 uA for the most gm
XMINN right INN IB IB sg13_hv_pmos w=10u l=1u ; matched to XMINP
Cw_ib IB GND 10f ; wire estimate

* HYSTERESIS
* A slice of the INP device is steered to the side that holds the present decision.
* Both switches take their gate from inverted, an NMOS to the left and a PMOS to the right, so
* they are never on together. NMOS switches on inverted and OUT were both on near the inverter
* threshold and tied left to right, which held the stage node there and let the output chatter
* at fast corners.
XMHYS steer INP IB IB sg13_hv_pmos w=0.4u l=1.2u ; 5% of the XMINP current, about 5 mV of hysteresis at the input
XMSL left inverted steer GND sg13_hv_nmos w=0.5u l=0.45u ; on while inverted is high, minimum switch for the small slice current
XMSR right inverted steer IB sg13_hv_pmos w=0.5u l=0.45u ; on while inverted is low, minimum; its well on IB with the pair's

* LOAD
XMDL left left GND GND sg13_hv_nmos w=1u l=3u ; long diode load, offset set by area
XMDR right right GND GND sg13_hv_nmos w=1u l=3u ; matched to XMDL

* SECOND STAGE
XMOL stage left GND GND sg13_hv_nmos w=3u l=3u ; three times the left load current, so the stage node slews in under 200 ns
XMOR mirror right GND GND sg13_hv_nmos w=3u l=3u ; three times the right load current
XMPD mirror mirror VDC1 VDC1 sg13_hv_pmos w=1u l=2u ; second-stage mirror, matched to XMPO
XMPO stage mirror VDC1 VDC1 sg13_hv_pmos w=1u l=2u ; same size as XMPD for a 1:1 copy
Cw_stage stage GND 5f ; wire estimate

* OUTPUT BUFFER
XMI1N inverted stage GND GND sg13_hv_nmos w=0.3u l=1u ; small gate keeps the stage node fast
XMI1P inverted stage VDC1 VDC1 sg13_hv_pmos w=0.5u l=1u ; with XMI1N sets the buffer threshold near 1.3 V
XMI2N OUT inverted GND GND sg13_hv_nmos w=1u l=0.45u ; drives 20 fF plus the next input in a few ns
XMI2P OUT inverted VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; twice XMI2N for equal edges
.ends
