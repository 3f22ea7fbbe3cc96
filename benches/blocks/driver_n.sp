driver_n into the MN gate at the carrier rate
.include ../../netlist/power_stage.sp
.include ../../netlist/driver_n.sp

* RAILS
V1 vdc1_src 0 {vdd}
Rw_drv_n vdc1_src vdc1_drv_n 0.15
V1s vdc1 0 {vdd}
V2 vdc2 0 {vdd2}

* S3 SWING
* AC follows the S3 swing around VDC2 and is held at GND around each trough, so MN closes with
* no voltage across it, as when adiode_n fires. AC must rise between windows, because VMIN has
* no DC path near GND and only the rise of AC takes back the gate charge returned into it.
* MP and FW are held open.
Bac ac_src 0 v = max({vdd2} - 1.3 * cos(2 * 3.14159265 * 6.78e6 * (time - 25.75n)), 0)
Rac ac_src ac 1
Xpower ac vdc1 vdc2 0 gpa gn gfw x vmax vmin power_stage
Rgpa gpa vmax 50
Rgfw gfw vmin 50
Cw_gn gn 0 0.2p ; MN gate bus, wire estimate

* WINDOWS
* adiode_n's output closes MN for 11 ns in every carrier period, with 0.5 ns edges through
* 1 kOhm.
.param period={1/6.78e6}
Vin in_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 11n {period})
Rin in_src in 1k
Varm arm_src 0 {vdd}
Rarm arm_src arm 1k
Xdut in arm gn vdc1_drv_n vdc2 vmin 0 driver_n

.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 910n 0 50p
.control
set num_threads=1
save v(in) v(gn) v(vdc1_drv_n) i(V1) i(V2)
run
rusage all
let period = 1 / 6.78e6
let t0 = 20n - 2n
let t1 = t0 + 6 * period
let half = mean(v(vdc1_drv_n)) / 2
let n = length(time)
let inside = (time gt t0) and (time lt t1)

let high = v(gn) gt half
let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
let edges = mean(change) * (n - 1) / 6
echo "edges_per_cycle = $&edges"

let k = 1
while k le 6
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half rise=$&k
  meas tran t_out when v(gn)=$&half rise=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_on_ns = $&delay"
  meas tran t_in when v(in)=$&half fall=$&k
  meas tran t_out when v(gn)=$&half fall=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_off_ns = $&delay"
  let k = k + 1
end

* The pull-down returns the gate charge into VMIN, so VDC1 carries the whole supply charge.
meas tran q_drv integ i(V1) from=$&t0 to=$&t1
let charge_pc = -q_drv * 1e12 / 6
echo "charge_per_cycle_pc = $&charge_pc"
.endc
.end
