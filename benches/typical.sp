Enkapo whole receiver at 27 C, 3.6 V coupling, full loads
.param vac_oc=3.6 code=15
.param load1=1 load2=1 load1_after=1 load2_after=1 t_step=1 t_back=2 t_rst=0.1u
.param vdc1_pre=3.0 vdc2_pre=1.2 swing_start=1.8
.include $ROOT/benches/include/coil.sp
.include $ROOT/benches/include/rung_up.sp
.include $ROOT/benches/include/receiver.sp
.include $ROOT/netlist/enkapo.sp
.option klu rshunt=1e12 xtrtol=7 noopiter chgtol=1e-16
.tran 1n 13u 0 1n
.control
set num_threads=1
save v(vdc1) v(vdc2) v(xdut.reg1) v(xdut.reg2) v(ac)
* run in stretches of 0.5 us until both rails have a whole period after 0.5 us
let t_next = 1e-06
stop when time > $&t_next
run
let found = 0
let watching = 1
while watching > 0
  let points = length(time)
  let level = v(xdut.reg1) gt 0.6
  let after = time gt (5e-07)
  let change = (level[1,points-1] - level[0,points-2]) * after[1,points-1]
  let rises0 = mean(change gt 0.5) * (points-1)
  let falls0 = mean(change lt -0.5) * (points-1)
  let level = v(xdut.reg2) gt 0.6
  let after = time gt (5e-07)
  let change = (level[1,points-1] - level[0,points-2]) * after[1,points-1]
  let rises1 = mean(change gt 0.5) * (points-1)
  let falls1 = mean(change lt -0.5) * (points-1)
  if ((rises0 > 1.5) | (falls0 > 1.5)) & ((rises1 > 1.5) | (falls1 > 1.5))
    let watching = 0
    let found = 1
  else
    if time[points-1] > 1.275e-05
      let watching = 0
    else
      if time[points-1] < t_next - 1e-09
        let watching = 0
      else
        let t_next = t_next + 5e-07
        delete all
        stop when time > $&t_next
        resume
      end
    end
  end
end
let t_end = time[length(time)-1]
print t_end
rusage all
wrdata rails.txt v(vdc1) v(vdc2) v(xdut.reg1) v(xdut.reg2)
.endc
.end
