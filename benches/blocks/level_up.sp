level_up at the carrier rate into an arm input
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/level_up.sp
.include ../../netlist/driver_p.sp
.include ../../netlist/adiode_p.sp

* SUPPLIES
V1 vdc1_src 0 {vdd}
Rw_ana1 vdc1_src vdc1 1
V2 vdc2_src 0 {vdd2}
Rw_ana2 vdc2_src vdc2 1

* INPUT
* A square wave at the carrier rate from the controller's output stage, 0.2 ns edges through
* 1 kOhm.
.param period={1/6.78e6}
Vin in_src 0 pulse(0 {vdd2} 20n 0.2n 0.2n {period/2-0.2n} {period})
Rin in_src in 1k
X1 in out vdc1 vdc2 0 0 level_up

* NEXT STAGE
* arm_p_hv drives the ARM inputs of driver_p and adiode_p. Both are idle, with no window.
Xdriver 0 out gpa vdc1 vdc1 0 driver_p
Cgpa gpa 0 2p ; MPA gate
Xbias vdc1 ib bias_mirror current=4u
Vx x 0 {vdd-1.3}
Xadiode x vdc1 vdc2 0 ib out win adiode_p
Cwin win 0 25f ; driver_p input

* A 1 TOhm shunt on every node lets the operating point converge at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 910n 0 50p
.control
set num_threads=1
save v(in) v(out) v(vdc1) v(vdc2)
run
let t0 = 18n
let t1 = t0 + 6 / 6.78e6
let half1 = mean(v(vdc1)) / 2
let half2 = mean(v(vdc2)) / 2
let n = length(time)
let inside = (time gt t0) and (time lt t1)
let high = v(out) gt half1
let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
let edges = mean(change) * (n - 1) / 6
echo "edges_per_cycle = $&edges"
let k = 1
while k le 6
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half2 rise=$&k
  meas tran t_out when v(out)=$&half1 rise=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_ns = $&delay"
  meas tran t_in when v(in)=$&half2 fall=$&k
  meas tran t_out when v(out)=$&half1 fall=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_ns = $&delay"
  let k = k + 1
end
.endc
.end
