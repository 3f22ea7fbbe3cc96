ppfm_comp block bench: trip points, hysteresis, delay for 10 mV beyond each trip point, supply current
.lib cornerMOShv.lib mos_tt
.include ../../netlist/ppfm_comp.sp

.param vref=0.6 ramp_time=500u
.param step_low=0.587 step_high=0.613

* SUPPLY AND BIAS
* IB comes from its own supply so that V1 carries only the comparator current.
V1 vdc1 0 {vdd}
VB vdc1_bias 0 {vdd}
IB0 vdc1_bias ib 0.5u
RIB vdc1_bias ib 100meg

* INPUTS
* INP is the reference through 10 kOhm, INN the divider tap (75 kOhm for divider_vdc2).
VREF ref 0 {vref}
RREF ref inp 10k
VTAP tap 0 pwl(0 {vref+0.02} 1u {vref+0.02} {1u+ramp_time} {vref-0.02} {1u+2*ramp_time} {vref+0.02})
RTAP tap inn 75k

X1 inp inn vdc1 0 ib out ppfm_comp

* NEXT STAGE
CL out 0 20f
XLN next out 0 0 sg13_hv_nmos w=1u l=0.45u
XLP next out vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(inn) v(out) v(ib) i(v1) v(tap)

* TRIP POINTS ON A SLOW RAMP
tran 100n 1001u
meas tran trip_fall find v(inn) when v(out)=1.5 rise=1
meas tran trip_rise find v(inn) when v(out)=1.5 fall=1
meas tran supply avg i(v1) from=10u to=1000u
meas tran v_ib avg v(ib) from=10u to=1000u
let hysteresis_mv = 1000 * (trip_rise - trip_fall)
let offset_mv = 1000 * ((trip_rise + trip_fall) / 2 - 0.6)
let supply_ua = -supply * 1e6
echo "trip_fall_v = $&trip_fall"
echo "trip_rise_v = $&trip_rise"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
echo "v_ib = $&v_ib"

* DELAY, 10 MV BEYOND EACH TRIP POINT
let step_low = trip_fall - 0.01
let step_high = trip_rise + 0.01
alterparam step_low = $&step_low
alterparam step_high = $&step_high
alter @vtap[pwl] = [ 0 0.62 2u 0.62 2.001u $&step_low 4u $&step_low 4.001u $&step_high ]
tran 1n 6u
meas tran delay_rise trig v(tap) val=0.6 fall=1 targ v(out) val=1.5 rise=1
meas tran delay_fall trig v(tap) val=0.6 rise=1 targ v(out) val=1.5 fall=1
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
