adiode_n closing MN in the S3 swing at the carrier rate
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/adiode_n.sp
.include ../../netlist/driver_n.sp
.include ../../netlist/driver_p.sp
.include ../../netlist/driver_fw.sp
.include ../../netlist/level_up.sp
.include ../../netlist/level_down.sp
.include ../../netlist/power_stage.sp

* S3 STATE
* The tank drives AC around VDC2 and MN clamps it at GND once per period, so the crossing
* slope and the MN current come from the tank and the switch. MP and FW are held open by
* their disarmed drivers. The rails are the receiver's output capacitors, held by sources
* through 0.5 Ohm.
.subckt s3_state vbias vac_oc=3.6
V1 vdc1_src 0 {vdd}
R1 vdc1_src vdc1 0.5
V2 vdc2_src 0 {vdd2}
R2 vdc2_src vdc2 0.5
Co1 vdc1 vdc2 10n
Co2 vdc2 0 10n
Rw_drv_n vdc1 vdc1_drv_n 0.15
Rw_drv_p vdc1 vdc1_drv_p 0.15
Rw_drv_fw vdc1 vdc1_drv_fw 0.15
Rw_ana1 vdc1 vdc1_ana 1
Rw_ana2 vdc2 vdc2_ana 1
Rw_vmax vmax vmax_drv 0.2

Xtank ac vdc2 rx_tank vac_oc={vac_oc} swing=1.3
Xpower ac vdc1 vdc2 0 gpa gn gfw x vmax vmin power_stage

* arm from the controller's output stage
Varm arm_src 0 {vdd2}
Rarm arm_src arm 1k
Xup arm arm_hv vdc1_ana vdc2_ana 0 0 level_up

Xbias vbias ib bias_mirror current=4u
Xadiode ac 0 vdc1_ana vdc2_ana vmin ib arm_hv out adiode_n
Xdriver out arm_hv gn vdc1_drv_n vdc2 vmin 0 driver_n
Xdown out win vdc1_ana vdc2_ana 0 level_down
Cwin win 0 10f ; controller input

Xdriver_p 0 0 gpa vmax_drv vdc1_drv_p 0 driver_p
Xdriver_fw 0 0 0 gfw vdc1_drv_fw vdc2 vmin 0 driver_fw

Cw_gn gn 0 0.2p ; MN gate bus, wire estimate
Cw_gpa gpa 0 0.2p ; MPA gate bus, wire estimate
Cw_gfw gfw 0 0.5p ; FW gate bus, wire estimate
.ends

* WEAK AND STRONG COUPLING
* At 3.0 V the tank barely reaches the clamp, so AC crosses GND slowly. At 4.5 V the window
* current is largest.
Vbias vbias 0 {vdd}
Xweak vbias s3_state vac_oc=3.0
Xstrong vbias s3_state vac_oc=4.5

.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11

* With MP and MN open, only junction leakage sets X, VMAX and VMIN, and at slow transistors
* with VDC1 at 3.12 V the operating point failed in MN's isolbox, gmin and source stepping
* both, at -20 C and at 27 C. A 10 pS gmin across each junction carries 30 pA at 3 V, far below
* any current the bench reads.
.tran 20p 1.33u 0 50p
.control
set num_threads=1
save v(xweak.ac) v(xweak.out) v(xweak.gn) v(xweak.vdc1_ana) @n.xweak.xpower.xmn.nsg13_hv_nmos[ids]
save v(xstrong.ac) v(xstrong.out) v(xstrong.gn) v(xstrong.vdc1_ana) @n.xstrong.xpower.xmn.nsg13_hv_nmos[ids]
run
rusage all

* WINDOW
* The first three periods let the tank settle from its start. Six periods follow.
let period = 1 / 6.78e6
let t0 = 3 * period
let t1 = 9 * period
let cycles = 6
let inside = (time gt t0) and (time lt t1)
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]

foreach coupling weak strong
  let half = mean(v(x{$coupling}.vdc1_ana)) / 2

* edges
  let high = v(x{$coupling}.out) gt half
  let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
  let edges = mean(change) * (n - 1) / cycles
  echo "edges_per_cycle = $&edges"

* MN current, positive while it charges VDC2
  let i_mn = @n.x{$coupling}.xpower.xmn.nsg13_hv_nmos[ids] * (2 * (v(x{$coupling}.ac) lt 0) - 1)
  let forward = i_mn * (i_mn gt 0) * inside
  let reverse = -i_mn * (i_mn lt 0) * inside
  let q_fwd = mean(forward[1,n-1] * dt) * (n - 1)
  let q_rev = mean(reverse[1,n-1] * dt) * (n - 1)
  let reverse_pct = 100 * q_rev / (q_fwd + 1e-15)
  let charge_pc = 1e12 * q_fwd / cycles
  echo "reverse_pct = $&reverse_pct"
  echo "window_charge_pc = $&charge_pc"

* delay and opening current of each window
* A crossing is searched in the 20 ns before each OUT edge, so a ring of AC after the
* previous window is never taken for it.
  let k = 1
  while k le cycles
    let t_on = -1
    let t_ac = -1
    let t_open = -1
    meas tran t_on when v(x{$coupling}.out)=$&half rise=$&k td=$&t0
    if t_on gt 0
      let t_search = t_on - 20e-9
      meas tran t_ac when v(x{$coupling}.ac)=0 fall=1 td=$&t_search
      let delay = (t_on - t_ac) * 1e9
      if t_ac lt 0
        let delay = 999
      end
      echo "delay_on_ns = $&delay"
      meas tran t_open when v(x{$coupling}.gn)=$&half fall=1 td=$&t_on
      if t_open gt 0
        meas tran i_open find i_mn at=$&t_open
        let i_open_ma = i_open * 1e3
        echo "i_open_ma = $&i_open_ma"
      end
    end
    let k = k + 1
  end
end
.endc
.end
