Enkapo whole receiver at 27 C, 3.6 V coupling, full loads
.param vac_oc=3.6 code=15
.param load1=1 load2=1 load1_after=1 load2_after=1 t_step=1 t_back=2 t_rst=0.1u
.include $ROOT/benches/include/coil.sp
.include $ROOT/benches/include/receiver.sp
.include $ROOT/netlist/enkapo.sp
.option rshunt=1e12 xtrtol=7 noopiter
.tran 1n 13u 0 0.2n
.control
set num_threads=1
save v(vdc1) v(vdc2) v(xdut.reg1) v(xdut.reg2) v(ac)
run
rusage all
wrdata rails.txt v(vdc1) v(vdc2) v(xdut.reg1) v(xdut.reg2)
.endc
.end
