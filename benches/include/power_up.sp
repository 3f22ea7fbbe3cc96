* POWER-UP ON A SUPPLY
* These elements stand in for the transmitter source, the rail precharge, RST_N, IMON and the
* trim pins of coil.sp and receiver.sp, which the power-up deck leaves out. A supply charges VDC1
* to vdc1_pre and VDC2 to vdc2_pre from 0 V through 10 Ohm each, its set point ramping over 1 us,
* and lets go at t_field, when the transmitter starts from rest. RST_N and the trim pins follow
* VDC2 through 1 kOhm, so only the macro's own reset hold on IB_OK keeps the switches disarmed.
.param r_supply=10 t_ramp=1u

Vtx tx_drive 0 sin(0 {v_1} {f0} {t_field} 0 0)

Vsupply_ramp supply_ramp 0 pwl(0 0 {t_ramp} 1)
Vsupply_on supply_on 0 pwl(0 1 {t_field} 1 {t_field+10p} 0)
Bprecharge1 vdc1 0 I={(v(vdc1)-vdc1_pre*v(supply_ramp))/r_supply*v(supply_on)}
Bprecharge2 vdc2 0 I={(v(vdc2)-vdc2_pre*v(supply_ramp))/r_supply*v(supply_on)}

Brst rst_src 0 V={v(vdc2)}
Rrst rst_src rst_n 1k
Vimon imon 0 0

Btrim0 trim0_src 0 V={v(vdc2)*(floor(code/1)-2*floor(code/2))}
Btrim1 trim1_src 0 V={v(vdc2)*(floor(code/2)-2*floor(code/4))}
Btrim2 trim2_src 0 V={v(vdc2)*(floor(code/4)-2*floor(code/8))}
Btrim3 trim3_src 0 V={v(vdc2)*(floor(code/8)-2*floor(code/16))}
Btrim4 trim4_src 0 V={v(vdc2)*(floor(code/16)-2*floor(code/32))}
