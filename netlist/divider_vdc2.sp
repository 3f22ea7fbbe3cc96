.subckt divider_vdc2 TOP TAP GND
XR1 TOP upper1 GND rppd w=0.5u l=288u b=0 ; unit segment, 150 kOhm, 2 above and 2 below the tap for 1/2
XR2 upper1 TAP GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR3 TAP lower1 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR4 lower1 GND GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
Cw_tap TAP GND 20f ; wire estimate
.ends
