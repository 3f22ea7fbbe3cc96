dwell_timer block bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../netlist/dwell_timer.sp

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
Vbias vbias 0 {vdd}

* BIAS FROM VDC1 THROUGH A PMOS MIRROR
* The reference leg is set by a resistor, as a bench stand-in for bias_core on its own copy
* of VDC1, so that the cell's supply current is measured alone.
Rref pref 0 2.0meg
XMPR pref pref vbias vbias sg13_hv_pmos w=1u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=1u l=2u
Vib_meter ib ib_in 0

* STIMULUS
Vstart src 0 pulse(0 {vdd2} 50n 1n 1n 300n 600n)
Rsrc src start 1k

* DEVICE AND LOAD
X1 start ib_in vdc2 0 done dwell_timer
Xload done 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input

.option method=gear reltol=1e-4
.tran 50p 1000n
.control
set num_threads=1
save v(start) v(done) v(vdc2) v(ib_in) i(V2) i(Vib_meter) v(x1.ramp)
run
let half2 = mean(v(vdc2)) / 2
meas tran t_period trig v(start) val=$&half2 rise=1 targ v(done) val=$&half2 rise=1
meas tran t_reset trig v(start) val=$&half2 fall=1 targ v(done) val=$&half2 fall=1
meas tran t_period2 trig v(start) val=$&half2 rise=2 targ v(done) val=$&half2 rise=2
meas tran ib_ua avg i(Vib_meter) from=20n to=50n
meas tran vib avg v(ib_in) from=20n to=50n
meas tran i2_run avg i(V2) from=50n to=350n
meas tran i2_idle avg i(V2) from=400n to=600n
let period_ns = t_period * 1e9
let period2_ns = t_period2 * 1e9
let reset_ns = t_reset * 1e9
let ib_ua = ib_ua * 1e6
let ib_v = vib
let supply_run_ua = -i2_run * 1e6
let supply_idle_ua = -i2_idle * 1e6

* period with VDC2 at the top of its band
print period_ns period2_ns reset_ns ib_ua ib_v supply_run_ua supply_idle_ua
set mid2 = $&half2
set period_first = $&t_period
let vdc2_high = mean(v(vdc2)) * 1.04
alter V2 dc = $&vdc2_high
run
meas tran t_period_high trig v(start) val=$mid2 rise=1 targ v(done) val=$mid2 rise=1
let period_vdc2_high_ns = t_period_high * 1e9
let vdc2_shift_pct = (t_period_high - $period_first) / $period_first * 100
print period_vdc2_high_ns vdc2_shift_pct
.endc
.end
