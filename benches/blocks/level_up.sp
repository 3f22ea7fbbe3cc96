level_up block bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../netlist/level_up.sp

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}

* STIMULUS
Vin src 0 pulse(0 {vdd2} 20n 1n 1n 40n 100n)
Rsrc src in 1k

* DEVICE AND LOAD
X1 in out vdc1 vdc2 0 level_up
Xload out 0 cap_cmim w=3.65u l=3.65u ; 20 fF driver input

.option method=gear reltol=1e-4
.tran 20p 120n
.control
set num_threads=1
save v(in) v(out) v(vdc1) v(vdc2) i(V1) i(V2)
run
let half1 = mean(v(vdc1)) / 2
let half2 = mean(v(vdc2)) / 2
meas tran t_rise trig v(in) val=$&half2 rise=1 targ v(out) val=$&half1 rise=1
meas tran t_fall trig v(in) val=$&half2 fall=1 targ v(out) val=$&half1 fall=1
meas tran i1_low avg i(V1) from=5n to=15n
meas tran i2_low avg i(V2) from=5n to=15n
meas tran i1_high avg i(V1) from=45n to=55n
meas tran i2_high avg i(V2) from=45n to=55n
let delay_rise_ns = t_rise * 1e9
let delay_fall_ns = t_fall * 1e9
let static_na = (abs(i1_low) + abs(i2_low) + abs(i1_high) + abs(i2_high)) * 1e9 / 2
print delay_rise_ns delay_fall_ns static_na
.endc
.end
