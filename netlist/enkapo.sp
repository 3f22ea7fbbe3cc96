.subckt enkapo AC VDC1 VDC2 GND VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N IMON

* SUPPLY TRUNKS
* Every driver, the bias and the comparators have a trunk of their own, so their currents can be read.
Rw_drv_p VDC1 vdc1_drv_p 0.15 ; driver_p trunk, wire estimate
Rw_drv_n VDC1 vdc1_drv_n 0.15 ; driver_n trunk, wire estimate
Rw_drv_fw VDC1 vdc1_drv_fw 0.15 ; driver_fw trunk, wire estimate
Rw_bias VDC1 vdc1_bias 1 ; bias trunk, wire estimate
Rw_ana1 VDC1 vdc1_ana 1 ; comparator and shifter trunk, wire estimate
Rw_ana2 VDC2 vdc2_ana 1 ; timer and shifter trunk, wire estimate
Rw_vmax vmax vmax_drv 0.2 ; MPA driver supply, wire estimate

* POWER STAGE
Xpower AC VDC1 VDC2 GND gpa gn gfw x vmax vmin power_stage

* ACTIVE DIODES AND POLARITY
Xadiode_p x vdc1_ana vdc2_ana GND ib_adp arm_p_hv mp_on adiode_p
Xadiode_n AC GND vdc1_ana vdc2_ana vmin ib_adn arm_n_hv mn_on adiode_n
Xpol AC vdc2_ana vdc1_ana GND ib_pol pol_hv vmax pol_comp

* RAIL COMPARATORS
Xdivider1 vdc1_ana tap1 GND divider_vdc1
Xdivider2 vdc2_ana tap2 GND divider_vdc2
Xreg1 VREF tap1 vdc1_ana GND ib_reg1 reg1_hv ppfm_comp
Xreg2 VREF tap2 vdc1_ana GND ib_reg2 reg2_hv ppfm_comp

* BIAS, DWELL TIMER AND SILENT-POL WATCH
Xbias vdc1_bias vdc2_ana GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ib_adp ib_adn ib_pol ib_reg1 ib_reg2 ib_tmr IMON ib_ok_hv bias_core
Xtimer start ib_tmr vdc2_ana GND done dwell_timer
Xwatch pol watch ib_tmr vdc2_ana GND silent pol_watch

* BIAS READY
* IB_OK read on VDC1 feeds the controller's reset hold and holds the arms of MP, MN and FW low
* until the bias is up. The set of FW is not held, because FW shorting the tank is the state of
* the reset, which keeps a field that comes before the bias from ringing the tank up.
Xready ib_ok_hv ok_hv ok_b_hv vdc1_ana GND bias_ready

* GATE DRIVERS
Xdriver_p mp_on arm_p_hv gpa vmax_drv vdc1_drv_p GND driver_p
Xdriver_n mn_on arm_n_hv gn vdc1_drv_n VDC2 vmin GND driver_n
Xdriver_fw pol_hv arm_fw_hv set_fw_hv gfw vdc1_drv_fw VDC2 vmin GND driver_fw

* LEVEL SHIFTERS
Xup_p arm_p arm_p_hv vdc1_ana vdc2_ana GND ok_b_hv level_up
Xup_n arm_n arm_n_hv vdc1_ana vdc2_ana GND ok_b_hv level_up
Xup_fw arm_fw arm_fw_hv vdc1_ana vdc2_ana GND ok_b_hv level_up
Xup_set set_fw set_fw_hv vdc1_ana vdc2_ana GND GND level_up
Xdown_pol pol_hv pol vdc1_ana vdc2_ana GND level_down
Xdown_reg1 reg1_hv reg1 vdc1_ana vdc2_ana GND level_down
Xdown_reg2 reg2_hv reg2 vdc1_ana vdc2_ana GND level_down
Xdown_mp mp_on mp_win vdc1_ana vdc2_ana GND level_down
Xdown_mn mn_on mn_win vdc1_ana vdc2_ana GND level_down
Xdown_ok ok_hv bias_ok vdc1_ana vdc2_ana GND level_down

* CONTROLLER
* The synthesised controller runs in Icarus through d_cosim. Its bridges stand for the
* standard-cell input and output stages on VDC2, with thresholds at half of 1.2 V.
* The input bridge has one threshold, because adc_bridge reports an unknown state between two,
* and Icarus takes 0 to X and X to 1 as two rising edges.
Actrl_in [pol reg1 reg2 done mp_win mn_win bias_ok RST_N silent] [d_pol d_reg1 d_reg2 d_done d_mp d_mn d_ok d_rst d_silent] ctrl_input
Actrl [d_pol d_reg1 d_reg2 d_done d_mp d_mn d_ok d_rst d_silent] [d_arm_p d_arm_n d_arm_fw d_set_fw d_start d_watch] ctrl_logic
Actrl_out [d_arm_p d_arm_n d_arm_fw d_set_fw d_start d_watch] [arm_p arm_n arm_fw set_fw start watch] ctrl_output
.model ctrl_input adc_bridge(in_low=0.6 in_high=0.6 rise_delay=80p fall_delay=80p)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ppfm_ctrl.vvp"] delay=300p
.model ctrl_output dac_bridge(out_low=0 out_high=1.2 out_undef=0 t_rise=200p t_fall=200p input_load=1f)

* WIRE LOADS
Cw_pol pol_hv GND 30f ; pol to driver_fw and shifter, wire estimate
Cw_gfw gfw GND 0.5p ; FW gate bus, wire estimate
Cw_gn gn GND 0.2p ; MN gate bus, wire estimate
Cw_gpa gpa GND 0.2p ; MPA gate bus, wire estimate
.ends
