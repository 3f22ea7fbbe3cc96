pol_comp at the carrier rate, S2 and S3 swings
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../netlist/pol_comp.sp

* S2 SWING
* AC from -0.8 V up to the MP clamp at VDC1 + 0.1 V, around VDC2. VMAX follows X, which sits
* 50 mV under AC while MP conducts.
V1_s2 vdc1_s2 0 {vdd}
V2_s2 vdc2_s2 0 {vdd2}
Ib_s2 0 ib_s2 2u
Bac_s2 ac_s2 0 v = min({vdd2} + ({vdd2} + 0.8) * sin(2 * 3.14159265 * 6.78e6 * time), {vdd} + 0.1)
Bmax_s2 vmax_s2 0 v = max({vdd}, v(ac_s2) - 0.05)
Xs2 ac_s2 vdc2_s2 vdc1_s2 0 ib_s2 out_s2 vmax_s2 pol_comp

* S3 SWING
* AC from the MN clamp just below GND up to 2.45 V, as in a freewheel restart.
V1_s3 vdc1_s3 0 {vdd}
V2_s3 vdc2_s3 0 {vdd2}
Ib_s3 0 ib_s3 2u
Bac_s3 ac_s3 0 v = max({vdd2} + 1.25 * sin(2 * 3.14159265 * 6.78e6 * time), -0.05)
Bmax_s3 vmax_s3 0 v = max({vdd}, v(ac_s3) - 0.05)
Xs3 ac_s3 vdc2_s3 vdc1_s3 0 ib_s3 out_s3 vmax_s3 pol_comp

* WELL AT THE TOP OF AN S2 SWING
* AC held 0.3 V above VDC1, where adiode_p lets it go before MP clamps, with VMAX 50 mV under it.
V1_w vdc1_w 0 {vdd}
V2_w vdc2_w 0 {vdd2}
Ib_w 0 ib_w 2u
Vac_w ac_w 0 {vdd + 0.3}
Vmax_w vmax_w 0 {vdd + 0.25}
Xw ac_w vdc2_w vdc1_w 0 ib_w out_w vmax_w pol_comp

* LOADS
* Gates of driver_fw (XNL3, XPL3) and level_down (XMPI, XMNI) on pol, with the pol wire.
XLN_s2 0 out_s2 0 0 sg13_hv_nmos w=8u l=0.45u
XLP_s2 vdc1_s2 out_s2 vdc1_s2 vdc1_s2 sg13_hv_pmos w=2u l=0.4u
XLI_s2 vdc2_s2 out_s2 vdc2_s2 vdc2_s2 sg13_hv_pmos w=3u l=0.4u
XLM_s2 0 out_s2 0 0 sg13_hv_nmos w=0.5u l=0.45u
Cw_s2 out_s2 0 30f
XLN_s3 0 out_s3 0 0 sg13_hv_nmos w=8u l=0.45u
XLP_s3 vdc1_s3 out_s3 vdc1_s3 vdc1_s3 sg13_hv_pmos w=2u l=0.4u
XLI_s3 vdc2_s3 out_s3 vdc2_s3 vdc2_s3 sg13_hv_pmos w=3u l=0.4u
XLM_s3 0 out_s3 0 0 sg13_hv_nmos w=0.5u l=0.45u
Cw_s3 out_s3 0 30f
Cw_w out_w 0 30f

.option method=gear reltol=1e-4
.tran 20p 1.25u 0 50p
.control
set num_threads=1
save v(vdc1_s2) v(vdc2_s2) v(vdc1_s3) v(vdc2_s3)
save v(ac_s2) v(out_s2) i(V1_s2) i(V2_s2) v(ac_s3) v(out_s3) i(V1_s3) i(V2_s3)
save v(xs2.o1) v(xs2.o2) v(xs2.s1) v(xs2.s2) v(xs2.sense) v(xs2.n1) v(xs2.n2)
save v(xs3.o1) v(xs3.o2) v(xs3.s1) v(xs3.s2) v(xs3.sense) v(xs3.n1) v(xs3.n2)
save @d.xw.xiso1.xdpwdnw.dinner[id] @d.xw.xiso1.xdpwdnw.dinneredge[id]
run
rusage all

* WINDOW
* The first carrier period settles the start from AC at VDC2. Edges, delays and currents are
* taken over the next seven periods, from one peak of AC to another.
let period = 1 / 6.78e6
let t0 = 1.25 * period
let t1 = 8.25 * period
let half = mean(v(vdc1_s2)) / 2
let level = mean(v(vdc2_s2))
let inside = (time gt t0) and (time lt t1)
let n = length(time)

* EDGES
foreach swing s2 s3
  let high = v(out_$swing) gt half
  let change = abs(high[1,n-1] - high[0,n-2]) * inside[1,n-1]
  let edges_per_cycle_$swing = mean(change) * (n - 1) / 7
end

* DELAYS
* Delay is only defined where the output makes both edges in every period.
foreach swing s2 s3
  let delay_rise_$swing = 0
  let delay_fall_$swing = 0
  if abs(edges_per_cycle_$swing - 2) lt 1e-6
    let k = 1
    while k le 7
      meas tran t_ac when v(ac_$swing)=$&level rise=$&k td=$&t0
      meas tran t_out when v(out_$swing)=$&half rise=$&k td=$&t0
      let delay = (t_out - t_ac) * 1e9
      if delay gt delay_rise_$swing
        let delay_rise_$swing = delay
      end
      meas tran t_ac when v(ac_$swing)=$&level fall=$&k td=$&t0
      meas tran t_out when v(out_$swing)=$&half fall=$&k td=$&t0
      let delay = (t_out - t_ac) * 1e9
      if delay gt delay_fall_$swing
        let delay_fall_$swing = delay
      end
      let k = k + 1
    end
    let delay_ns_$swing = delay_rise_$swing
    if delay_fall_$swing gt delay_rise_$swing
      let delay_ns_$swing = delay_fall_$swing
    end
    print delay_rise_$swing delay_fall_$swing delay_ns_$swing
  end
end

* RAILS
* Highest excursion above VDC1 or below GND of any node after the input, in either swing.
let rail_mv = 0
foreach swing s2 s3
  let peaks = vector(16) * 0
  let peaks[0] = vecmax(v(out_$swing) - v(vdc1_$swing))
  let peaks[1] = -vecmin(v(out_$swing))
  let k = 2
  foreach node sense s1 s2 o1 o2 n1 n2
    let peaks[k] = vecmax(v(x{$swing}.$node) - v(vdc1_$swing))
    let peaks[k + 1] = -vecmin(v(x{$swing}.$node))
    let k = k + 2
  end
  if vecmax(peaks) * 1e3 gt rail_mv
    let rail_mv = vecmax(peaks) * 1e3
  end
end

* SUPPLY
* The replica current flows on into VDC2, so the VDC2 figure is negative.
foreach swing s2 s3
  meas tran i1 avg i(V1_$swing) from=$&t0 to=$&t1
  meas tran i2 avg i(V2_$swing) from=$&t0 to=$&t1
  let vdc1_ua_$swing = -i1 * 1e6
  let vdc2_ua_$swing = -i2 * 1e6
  let power_uw_$swing = -(i1 * mean(v(vdc1_$swing)) + i2 * mean(v(vdc2_$swing))) * 1e6
end
let power_uw = power_uw_s2
if power_uw_s3 gt power_uw
  let power_uw = power_uw_s3
end

* WELL
let well = @d.xw.xiso1.xdpwdnw.dinner[id] + @d.xw.xiso1.xdpwdnw.dinneredge[id]
let well_leak_pa = vecmax(well) * 1e12

print edges_per_cycle_s2 edges_per_cycle_s3 rail_mv well_leak_pa
print vdc1_ua_s2 vdc1_ua_s3 vdc2_ua_s2 vdc2_ua_s3 power_uw_s2 power_uw_s3 power_uw
.endc
.end
