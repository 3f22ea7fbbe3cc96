ppfm_comp as reg1 and reg2, trip points and carrier-rate ripple
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/ppfm_comp.sp
.include ../../netlist/divider_vdc1.sp
.include ../../netlist/divider_vdc2.sp
.include ../../netlist/level_down.sp

* RAILS
* Each rail under test is a slow triangle through its trip band with a carrier-rate sawtooth
* in series, fed through 1 Ohm. The sawtooth rises in 11 ns, the length of a conduction
* window, and falls back over the rest of the period. Its amplitude is set by alterparam.
* reg1 is supplied by the VDC1 it watches, as in the receiver.
.param ripple1=0 ripple2=0 slope1=42 slope2=27 span1=0.2 span2=0.16 hold=3u
.param ramp1={span1/(slope1*1e3)} ramp2={span2/(slope2*1e3)}
.param period={1/6.78e6}
V1_dc v1_a 0 pwl(0 {3.0+span1/2} {hold} {3.0+span1/2} {hold+ramp1} {3.0-span1/2} {hold+2*ramp1} {3.0+span1/2})
V1_ripple v1_b v1_a pulse({-ripple1/2} {ripple1/2} 0 11n {period-11n} 0 {period})
R1 v1_b vdc1_watch 1
V2_dc v2_a 0 pwl(0 {1.2+span2/2} {hold} {1.2+span2/2} {hold+ramp2} {1.2-span2/2} {hold+2*ramp2} {1.2+span2/2})
V2_ripple v2_b v2_a pulse({-ripple2/2} {ripple2/2} 0 11n {period-11n} 0 {period})
R2 v2_b vdc2_watch 1

* supplies of the other side
V1 vdc1_src 0 {vdd}
R1s vdc1_src vdc1 1
V2 vdc2_src 0 {vdd2}
R2s vdc2_src vdc2 1

* The rails carry part of their output capacitors, as in the receiver. Without them the 20 ns
* step cap stopped the typical run with timestep too small on vdc1_watch, and 1 nF behind 1 Ohm
* still passes the sawtooth's 11 ns rise.
Cr1 vdc1_watch 0 1n
Cr2 vdc2_watch 0 1n
Cr1s vdc1 0 1n
Cr2s vdc2 0 1n

* chip reference through its source impedance, shared as at the macro pin
Vref vref_src 0 0.6
Rref vref_src vref 10k

* REG1 ON VDC1
Vm1 vdc1_watch vdc1_reg1 0
Xdivider1 vdc1_watch tap1 0 divider_vdc1
Xbias1 vdc1_watch ib1_src bias_mirror current=0.5u
Vib1 ib1_src ib1 0
Xreg1 vref tap1 vdc1_reg1 0 ib1 reg1_hv ppfm_comp
Xdown1 reg1_hv reg1 vdc1_watch vdc2 0 level_down
Cin1 reg1 0 10f ; controller input

* REG2 ON VDC2
Vm2 vdc1 vdc1_reg2 0
Xdivider2 vdc2_watch tap2 0 divider_vdc2
Xbias2 vdc1 ib2_src bias_mirror current=0.5u
Vib2 ib2_src ib2 0
Xreg2 vref tap2 vdc1_reg2 0 ib2 reg2_hv ppfm_comp
Xdown2 reg2_hv reg2 vdc1 vdc2_watch 0 level_down
Cin2 reg2 0 10f ; controller input

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vib1) i(Vib2) v(vdc1_watch) v(vdc2_watch) v(reg1_hv) v(reg2_hv) i(Vm1) i(Vm2) v(v1_a) v(v2_a)

* TRIP POINTS
* Both rails move at 1 mV/us, slower than any rail of the receiver moves (about 5 mV/us at
* light loads), so the comparator delay moves a trip point by under 0.2 mV.
alterparam slope1 = 1
alterparam slope2 = 1
reset
* A step cap of 200 ns hid the chatter at the upper trip point at fast_hot as a stall.
tran 20n 405u 0 20n
foreach rail 1 2
  let half = vecmax(v(vdc1_watch)) / 2
  if $rail eq 2
    let half = mean(v(vdc1_watch)) / 2
  end
  let n = length(time)
  let high = v(reg{$rail}_hv) gt half
  let settled = time[1,n-1] gt 1u
  let edges = mean(abs(high[1,n-1] - high[0,n-2]) * settled) * (n - 1)
  echo "reg{$rail}_edges_slow = $&edges"
  let t_mid = 3e-6 + 200e-6
  if $rail eq 2
    let t_mid = 3e-6 + 160e-6
  end
  let t_down = -1
  let t_up = -1
  meas tran t_down when v(reg{$rail}_hv)=$&half cross=1 td=3u
  meas tran t_up when v(reg{$rail}_hv)=$&half cross=1 td=$&t_mid
  if (t_down gt 0) and (t_down lt t_mid) and (t_up gt t_mid)
    meas tran trip_down find v(v{$rail}_a) at=$&t_down
    meas tran trip_up find v(v{$rail}_a) at=$&t_up
    let hysteresis_mv = 1e3 * (trip_up - trip_down)
    let center = (trip_up + trip_down) / 2
    echo "reg{$rail}_trip_low_v = $&trip_down"
    echo "reg{$rail}_trip_high_v = $&trip_up"
    echo "reg{$rail}_hysteresis_mv = $&hysteresis_mv"
    echo "reg{$rail}_center_v = $&center"
  else
    echo "reg{$rail}_hysteresis_mv = -999"
    echo "reg{$rail}_center_v = -999"
  end
  meas tran supply avg i(Vm{$rail}) from=10u to=150u
  let supply_ua = supply * 1e6
  echo "reg{$rail}_supply_ua = $&supply_ua"
  meas tran bias avg i(Vib{$rail}) from=10u to=150u
  let bias_ua = bias * 1e6
  echo "reg{$rail}_bias_ua = $&bias_ua"
end

* CARRIER-RATE RIPPLE
* The sawtooth is 15 mV peak-to-peak on VDC1 and 10 mV on VDC2. In the whole-receiver
* regulation run at typical, 3.6 V coupling and full loads, 95% of carrier periods fall by
* less than 11.3 mV on VDC1 and 7.5 mV on VDC2 within the period. VDC2 moves at 27 mV/us, its
* droop while MN is idle, and VDC1 at 42 mV/us, which adds the droop of C_O1 under the VDC1 load.
alterparam slope1 = 42
alterparam slope2 = 27
alterparam ripple1 = 0.015
alterparam ripple2 = 0.010
reset
tran 0.5n 13u 0 1n
foreach rail 1 2
  let half = vecmax(v(vdc1_watch)) / 2
  if $rail eq 2
    let half = mean(v(vdc1_watch)) / 2
  end
  let n = length(time)
  let high = v(reg{$rail}_hv) gt half
  let settled = time[1,n-1] gt 1u
  let edges = mean(abs(high[1,n-1] - high[0,n-2]) * settled) * (n - 1)
  echo "reg{$rail}_edges_ripple = $&edges"
end
.endc
.end
