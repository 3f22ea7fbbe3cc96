driver_fw into the FW gate at the carrier rate
.include ../../netlist/power_stage.sp
.include ../../netlist/driver_fw.sp

* RAILS
V1 vdc1_src 0 {vdd}
Rw_drv_fw vdc1_src vdc1_drv_fw 0.15
V1s vdc1 0 {vdd}
V2 vdc2 0 {vdd2}

* FW AT ITS CLOSING CONDITION
* AC is held at VDC2 through 1 Ohm, so FW closes with no voltage across it, as on a pol edge.
* MP and MN are held open.
Rac vdc2 ac 1
Xpower ac vdc1 vdc2 0 gpa gn gfw x vmax vmin power_stage
Rgpa gpa vmax 50
Rgn gn vmin 50
Cw_gfw gfw 0 0.5p ; FW gate bus, wire estimate

* POL AND ARM
* pol is a square wave at the carrier rate. ARM rises half a period before a rising pol edge
* and falls one period after it, as for a dwell, and the cycle repeats every three periods,
* so pol also toggles while the driver is disarmed. Edges are 0.5 ns through 1 kOhm.
.param period={1/6.78e6}
Vin in_src 0 pulse(0 {vdd} {20n+period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rin in_src in 1k
Varm arm_src 0 pulse(0 {vdd} 20n 0.5n 0.5n {1.5*period-0.5n} {3*period})
Rarm arm_src arm 1k
Xdut in arm 0 gfw vdc1_drv_fw vdc2 vmin 0 driver_fw

.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 1.35u 0 50p
.control
set num_threads=1
save v(in) v(arm) v(gfw) v(vdc1_drv_fw) i(V1)
run
rusage all
let period = 1 / 6.78e6
let t0 = 20n - 2n
let t1 = t0 + 9 * period
let half = mean(v(vdc1_drv_fw)) / 2
let n = length(time)
let inside = (time gt t0) and (time lt t1)

* edges per dwell
let high = v(gfw) gt half
let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
let edges = mean(change) * (n - 1) / 3
echo "edges_per_dwell = $&edges"

let k = 1
while k le 3
  let t_arm = -1
  let t_in = -1
  let t_out = -1
  meas tran t_arm when v(arm)=$&half rise=$&k
  meas tran t_in when v(in)=$&half rise=1 td=$&t_arm
  meas tran t_out when v(gfw)=$&half rise=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_on_ns = $&delay"
  meas tran t_in when v(arm)=$&half fall=$&k
  meas tran t_out when v(gfw)=$&half fall=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_off_ns = $&delay"
  let k = k + 1
end

* The pull-down returns the gate charge into VMIN, so VDC1 carries the whole supply charge.
meas tran q_drv integ i(V1) from=$&t0 to=$&t1
let charge_pc = -q_drv * 1e12 / 3
echo "charge_per_dwell_pc = $&charge_pc"
.endc
.end
