power_stage bench: switch resistance, gate charge, selectors and stress
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/power_stage.sp

* A 1 TOhm shunt on every node lets the operating point converge at slow_cold, where it otherwise stalls in the isolbox diodes.
.option method=gear reltol=1e-4 rshunt=1e12

* RAILS
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
V1w vdc1w 0 3.12
V2w vdc2w 0 1.248

* ON RESISTANCE AT ABOUT 30 MA
* Each switch is fed from a source 3 V beyond its far rail through 100 Ohm.
Vtp tp 0 {vdd+3.08}
Rtp tp acp 100
Xrp acp vdc1 vdc2 0 0 gnp gfp xp vmaxp vminp power_stage
Rgnp gnp vminp 1k
Rgfp gfp vminp 1k

Vtn tn 0 -3.08
Rtn tn acn 100
Xrn acn vdc1 vdc2 0 gpn vdc1 gfn xn vmaxn vminn power_stage
Rgpn gpn vmaxn 1k
Rgfn gfn vminn 1k

Vtf tf 0 {vdd2+3.01}
Rtf tf acf 100
Xrf acf vdc1 vdc2 0 gpf gnf vdc1 xf vmaxf vminf power_stage
Rgpf gpf vmaxf 1k
Rgnf gnf vminf 1k

* GATE CHARGE
* Each gate is switched at its own conduction condition: AC near VDC1 for MPA, near GND for MN, at VDC2 for FW.
Vgp gpd 0 pulse({vdd} 0 10n 1n 1n 40n 100n)
Rgp gpd gpq 1
Rap vdc1 acq 1
Xqp acq vdc1 vdc2 0 gpq gnq gfq xq vmaxq vminq power_stage
Rgnq gnq vminq 1k
Rgfq gfq vminq 1k

Vgn gnd2 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
Rgn gnd2 gnr 1
Ran acr 0 1
Xqn acr vdc1 vdc2 0 gpr gnr gfr xr vmaxr vminr power_stage
Rgpr gpr vmaxr 1k
Rgfr gfr vminr 1k

Vgf gfd 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
Rgf gfd gfs 1
Raf vdc2 acs 1
Xqf acs vdc1 vdc2 0 gps gns gfs xs vmaxs vmins power_stage
Rgps gps vmaxs 1k
Rgns gns vmins 1k

* AC SWING WITH EVERY SWITCH OFF
* The second instance takes AC from -0.8 V to 3.2 V with both rails at the tops of their bands.
Vsin sin 0 sin({vdd2} 1.9 6.78meg) ac 1
Rsin sin acu 1
Xsw acu vdc1 vdc2 0 vmaxu vminu vminu xu vmaxu vminu power_stage

Vsinw sinw 0 sin(1.2 2.0 6.78meg)
Rsinw sinw acw 1
Xsww acw vdc1w vdc2w 0 vmaxw vminw vminw xw vmaxw vminw power_stage

.control
set num_threads=1
save acp vdc1 vdc2 acn acf i(vtp) i(vtn) i(vtf) i(vgp) i(vgn) i(vgf) gpq gnr gfs
+ acu xu vmaxu vminu acw xw vmaxw vminw vdc1w vdc2w i(vsin) vmaxp vminr vmaxq

op
let r_mp = (v(acp) - v(vdc1)) / (-i(vtp))
let r_mn = -v(acn) / i(vtn)
let r_fw = (v(acf) - v(vdc2)) / (-i(vtf))
let i_test_ma = -1000 * i(vtp)
print r_mp r_mn r_fw i_test_ma
echo "ron_mp_ohm = $&r_mp"
echo "ron_mn_ohm = $&r_mn"
echo "ron_fw_ohm = $&r_fw"

ac lin 1 6.78meg 6.78meg
let c_ac = imag(-i(vsin)) / (2 * pi * 6.78e6)
let c_ac_pf = 1e12 * mag(c_ac)
echo "c_ac_pf = $&c_ac_pf"

tran 0.05n 450n
meas tran q_gpa integ i(vgp) from=9n to=40n
meas tran q_gn integ i(vgn) from=9n to=40n
meas tran q_gfw integ i(vgf) from=9n to=40n
let c_gpa_pf = 1e12 * abs(q_gpa) / vecmax(v(vdc1))
let c_gn_pf = 1e12 * abs(q_gn) / vecmax(v(vdc1))
let c_gfw_pf = 1e12 * abs(q_gfw) / vecmax(v(vdc1))
echo "c_gpa_pf = $&c_gpa_pf"
echo "c_gn_pf = $&c_gn_pf"
echo "c_gfw_pf = $&c_gfw_pf"

* share of the FW gate charge taken below VDC2
let gate_mid = vecmax(v(vdc2))
meas tran t_gfw_mid when v(gfs)=$&gate_mid rise=1
meas tran q_gfw_mid integ i(vgf) from=9n to=$&t_gfw_mid
let q_gfw_vdc2_pct = 100 * q_gfw_mid / q_gfw
echo "q_gfw_below_vdc2_pct = $&q_gfw_vdc2_pct"

meas tran vmax_min min v(vmaxu) from=150n to=450n
meas tran vmax_max max v(vmaxu) from=150n to=450n
meas tran vmin_min min v(vminu) from=150n to=450n
meas tran vmin_max max v(vminu) from=150n to=450n
meas tran x_min min v(xu) from=150n to=450n
meas tran x_max max v(xu) from=150n to=450n
meas tran ac_min min v(acu) from=150n to=450n
meas tran ac_max max v(acu) from=150n to=450n
echo "vmax_min_v = $&vmax_min"
echo "vmax_max_v = $&vmax_max"
echo "vmin_min_v = $&vmin_min"
echo "vmin_max_v = $&vmin_max"
echo "x_min_v = $&x_min"
echo "x_max_v = $&x_max"

* terminal pairs with every switch off, nominal and worst swing
let s_mpa = vecmax(abs(v(xw) - v(vdc1w)))
let s_mpa2 = vecmax(abs(v(vmaxw) - v(xw)))
let s_mpb = vecmax(abs(v(acw) - v(xw)))
let s_mpb_g = vecmax(abs(v(acw) - v(vdc2w)))
let s_mpb_gx = vecmax(abs(v(xw) - v(vdc2w)))
let s_mn = vecmax(abs(v(acw) - v(vminw)))
let s_mn_gnd = vecmax(abs(v(vminw)))
let s_fw = vecmax(abs(v(vdc2w) - v(vminw)))
let s_ac_gnd = vecmax(abs(v(acw)))
let s_vmax = vecmax(abs(v(vmaxw) - v(vdc1w)))
let s_vmax_x = vecmax(abs(v(vmaxw) - v(xw)))
let stress = s_mpa
if s_mpa2 > stress
  let stress = s_mpa2
end
if s_mpb > stress
  let stress = s_mpb
end
if s_mpb_g > stress
  let stress = s_mpb_g
end
if s_mpb_gx > stress
  let stress = s_mpb_gx
end
if s_mn > stress
  let stress = s_mn
end
if s_mn_gnd > stress
  let stress = s_mn_gnd
end
if s_fw > stress
  let stress = s_fw
end
if s_ac_gnd > stress
  let stress = s_ac_gnd
end
if s_vmax > stress
  let stress = s_vmax
end
print s_mpa s_mpa2 s_mpb s_mpb_g s_mpb_gx s_mn s_mn_gnd s_fw s_ac_gnd s_vmax s_vmax_x
echo "stress_v = $&stress"
.endc
.end
