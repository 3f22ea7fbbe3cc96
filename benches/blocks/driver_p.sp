driver_p into the MPA gate at the carrier rate
.include ../../netlist/power_stage.sp
.include ../../netlist/driver_p.sp

* RAILS
* The driver's trunk and the power stage have separate sources, so the charge that returns
* GPA to VMAX through the VMAX selector is counted with the driver's own.
V1 vdc1_src 0 {vdd}
Rw_drv_p vdc1_src vdc1_drv_p 0.15
V1s vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
Rw_vmax vmax vmax_drv 0.2

* S2 SWING
* AC follows the S2 swing around VDC2 and is held at VDC1 around each crest, so MPA closes
* with no voltage across it, as when adiode_p fires. Between windows X falls, and the VMAX
* selector refills VMAX from VDC1 as in the receiver. MN and FW are held open.
Bac ac_src 0 v = min({vdd2} + 1.95 * cos(2 * 3.14159265 * 6.78e6 * (time - 24.25n)), {vdd})
Rac ac_src ac 1
Xpower ac vdc1 vdc2 0 gpa gn gfw x vmax vmin power_stage
Rgn gn vmin 50
Rgfw gfw vmin 50
Cw_gpa gpa 0 0.2p ; MPA gate bus, wire estimate

* WINDOWS
* adiode_p's output closes MP for 8 ns in every carrier period, with 0.5 ns edges through
* 1 kOhm.
.param period={1/6.78e6}
Vin in_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 8n {period})
Rin in_src in 1k
Varm arm_src 0 {vdd}
Rarm arm_src arm 1k
Xdut in arm gpa vmax_drv vdc1_drv_p 0 driver_p

.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 910n 0 50p
.control
set num_threads=1
save v(in) v(gpa) v(vmax) i(V1) i(V1s)
run
rusage all
let period = 1 / 6.78e6
let t0 = 20n - 2n
let t1 = t0 + 6 * period
let half = mean(v(vmax)) / 2
let n = length(time)
let inside = (time gt t0) and (time lt t1)

let high = v(gpa) gt half
let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
let edges = mean(change) * (n - 1) / 6
echo "edges_per_cycle = $&edges"

let k = 1
while k le 6
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half rise=$&k
  meas tran t_out when v(gpa)=$&half fall=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_on_ns = $&delay"
  meas tran t_in when v(in)=$&half fall=$&k
  meas tran t_out when v(gpa)=$&half rise=1 td=$&t_in
  let delay = (t_out - t_in) * 1e9
  echo "delay_off_ns = $&delay"
  let k = k + 1
end

meas tran q_drv integ i(V1) from=$&t0 to=$&t1
meas tran q_stage integ i(V1s) from=$&t0 to=$&t1
let charge_pc = -(q_drv + q_stage) * 1e12 / 6
echo "charge_per_cycle_pc = $&charge_pc"
.endc
.end
