level_down at the carrier rate into the controller
.include ../../netlist/level_down.sp

* SUPPLIES
V1 vdc1_src 0 {vdd}
Rw_ana1 vdc1_src vdc1 1
V2 vdc2_src 0 {vdd2}
Rw_ana2 vdc2_src vdc2 1

* INPUT
* pol at the carrier rate, 0.5 ns edges through 1 kOhm.
.param period={1/6.78e6}
Vin in_src 0 pulse(0 {vdd} 20n 0.5n 0.5n {period/2-0.5n} {period})
Rin in_src in 1k
X1 in out vdc1 vdc2 0 level_down
Cin out 0 10f ; controller input

.option method=gear reltol=1e-4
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
let high = v(out) gt half2
let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
let edges = mean(change) * (n - 1) / 6
echo "edges_per_cycle = $&edges"
let k = 1
while k le 6
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half1 rise=$&k
  meas tran t_out when v(out)=$&half2 rise=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_ns = $&delay"
  meas tran t_in when v(in)=$&half1 fall=$&k
  meas tran t_out when v(out)=$&half2 fall=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_ns = $&delay"
  let k = k + 1
end
.endc
.end
