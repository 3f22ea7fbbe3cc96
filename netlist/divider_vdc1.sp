.subckt divider_vdc1 TOP TAP GND
XR1 TOP upper1 GND rppd w=0.5u l=288u b=0 ; unit segment, 150 kOhm, 8 above and 2 below the tap for 1/5
XR2 upper1 upper2 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR3 upper2 upper3 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR4 upper3 upper4 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR5 upper4 upper5 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR6 upper5 upper6 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR7 upper6 upper7 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR8 upper7 TAP GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR9 TAP lower1 GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
XR10 lower1 GND GND rppd w=0.5u l=288u b=0 ; unit segment, matched to XR1
Cw_tap TAP GND 20f ; wire estimate
.ends
