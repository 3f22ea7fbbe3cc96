// CARRIER AND COIL
`PARAM(f0, 6.78e6)
`PARAM(vac_oc, 3.6)             // open-circuit tank amplitude
`PARAM(l_rx, 540e-9)
`PARAM(q_rx, 40.0)
`PARAM(c_rx, 1e-9)
`PARAM(c_ac, 7.4e-12)           // macro's own capacitance on AC
`PARAM(l_tx, 100e-9)
`PARAM(q_tx, 100.0)
`PARAM(r_src, 1.0)
`PARAM(v_drv, 2.5)

// SWITCHES
`PARAM(r_mp, 5.6)               // MPA and MPB in series
`PARAM(r_mn, 2.4)
`PARAM(r_fw, 0.4)

// ACTIVE DIODES
`PARAM(adp_on_v, 5e-3)          // X above VDC1
`PARAM(adp_off_v, 21e-3)
`PARAM(adp_on_ns, 3.0)
`PARAM(adp_off_ns, 2.0)
`PARAM(adn_on_v, 5e-3)          // AC below GND
`PARAM(adn_off_v, 20e-3)
`PARAM(adn_on_ns, 5.0)          // adiode_n and driver_n
`PARAM(adn_off_ns, 2.0)

// POLARITY AND FREEWHEEL DRIVER
`PARAM(pol_hyst_v, 10e-3)
`PARAM(pol_ns, 3.0)
`PARAM(fw_on_ns, 2.0)
`PARAM(fw_off_ns, 2.0)

// RAILS AND LOADS
`PARAM(c_o1, 10e-9)
`PARAM(c_o2, 10e-9)
`PARAM(r_load1, 20e3)
`PARAM(r_load2, 10e3)
`PARAM(load, 1.0)               // scales both load resistors, 5 for light loads
`PARAM(load1, 1.0)              // VDC1 alone, for load steps
`PARAM(load2, 1.0)              // VDC2 alone, for load steps
`PARAM(load2_after, 1.0)
`PARAM(load_step_ns, 0.0)       // load2 takes load2_after from here on, 0 for no step
`PARAM(i_vdc1, 40e-6)           // comparators, bias and drivers, 120 uW at 3.0 V
`PARAM(i_vdc2, 2e-6)            // controller and dwell timer
`PARAM(vdc1_start, 3.0)
`PARAM(vdc2_start, 1.2)

// RAIL COMPARATORS
`PARAM(vref, 0.6)
`PARAM(ratio1, 0.2)
`PARAM(ratio2, 0.5)
`PARAM(r_div1, 1.5e6)
`PARAM(r_div2, 0.6e6)
`PARAM(reg1_hyst_v, 6e-3)       // at the tap, 30 mV on VDC1
`PARAM(reg2_hyst_v, 5e-3)       // at the tap, 10 mV on VDC2
`PARAM(reg1_offset_v, 0.0)
`PARAM(reg2_offset_v, 0.0)
`PARAM(reg_ns, 50.0)

// DWELL TIMER AND BIAS
`PARAM(dwell_ns, 147.5)         // one carrier period
`PARAM(timer_clear_ns, 2.0)
`PARAM(bias_ok_ns, 1000.0)

// POL WATCH
`PARAM(pol_watch_ns, 360.0)     // detection time, pol_watch bench at typical
`PARAM(pol_watch_edges, 2.0)    // pol edges that end a silence
`PARAM(pol_watch_clear_ns, 20.0) // silent may outlast WATCH by this much

// RUN
`PARAM(step_ns, 0.05)
`PARAM(rst_ns, 2000.0)
`PARAM(settle_ns, 6000.0)
`PARAM(stop_ns, 20000.0)
`PARAM(open_tank, 0.0)          // 1 keeps every switch open, to check the coupling
