* RECEIVER BENCH
* Conditions come in as parameters: vac_oc, the trim code, load1 and load2 (1 full, 5 light),
* load1_after and load2_after between t_step and t_back, t_rst, the release of RST_N, and the
* rails' precharge vdc1_pre and vdc2_pre.
.param c_out=10n
.param r_full1=20k r_full2=10k

Xdut ac vdc1_pin vdc2_pin 0 vref_pin trim0 trim1 trim2 trim3 trim4 rst_n imon enkapo

* pin ammeters
* The macro's GND port needs none, because ngspice takes a node named GND as ground.
Vpin1 vdc1_pin vdc1 0
Vpin2 vdc2_pin vdc2 0

* output capacitors, C_O1 from VDC1 to VDC2
Co1 vdc1 vdc2 {c_out}
Co2 vdc2 0 {c_out}

* loads stepping with 1 ns edges
Vload1 load1_set 0 pwl(0 {1/load1} {t_step} {1/load1} {t_step+1n} {1/load1_after} {t_back} {1/load1_after} {t_back+1n} {1/load1})
Vload2 load2_g 0 pwl(0 {1/load2} {t_step} {1/load2} {t_step+1n} {1/load2_after} {t_back} {1/load2_after} {t_back+1n} {1/load2})
* Vstep1 takes a step of VDC1's load at a time that the control script picks
Vstep1 load1_g load1_set dc 0
Bload1 vdc1 0 I={v(vdc1)/r_full1*v(load1_g)}
Bload2 vdc2 0 I={v(vdc2)/r_full2*v(load2_g)}

* chip side: reference through its source impedance, trim pins, reset and the monitor pin
Vref vref_src 0 0.6
Rref vref_src vref_pin 10k
Vtrim0 trim0_src 0 {1.2*(floor(code/1)-2*floor(code/2))}
Vtrim1 trim1_src 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_src 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_src 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4_src 0 {1.2*(floor(code/16)-2*floor(code/32))}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
* RST_N starts high and falls at 20 ns, because the controller's reset is edge-triggered in
* simulation and its first edge would otherwise come from pol.
Vrst rst_src 0 pwl(0 1.2 20n 1.2 21n 0 {t_rst} 0 {t_rst+1n} 1.2)
Rrst rst_src rst_n 1k
Vimon imon 0 1.0

* RAIL PRECHARGE
* The rails are held at vdc1_pre and vdc2_pre through 0.1 Ohm for the operating point and let go
* within 10 ps. A plain .ic on the rails made the operating point fail in gmin stepping.
Vprecharge precharge_g 0 pwl(0 1 10p 0)
Bprecharge1 vdc1 0 I={(v(vdc1)-vdc1_pre)*10*v(precharge_g)}
Bprecharge2 vdc2 0 I={(v(vdc2)-vdc2_pre)*10*v(precharge_g)}
