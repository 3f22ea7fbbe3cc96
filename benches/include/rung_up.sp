* RUNG-UP START
* With swing_start above zero both tanks start as they run, so that the first regulation period
* follows the reset release instead of a ring-up from rest, which took about 1 us and sagged both
* rails. L_TX is held at the transmitter's peak current through the operating point and let go
* within 10 ps, where the source starts at its negative peak. L_RX is held at the peak current of
* a swing of swing_start through the operating point and the reset, while FW shorts the tank, and
* let go at the release, as it is at the end of a dwell. With swing_start at zero both tanks start
* at rest.
.param rung_up={swing_start > 0 ? 1 : 0}
.param i_tx_kick={rung_up*v_1/r_1}
.param i_rx_kick={swing_start*w0*(c_rx+c_ac)}
Itx_kick tx_c 0 pwl(0 {i_tx_kick} 10p 0)
Irx_kick rx_l vdc2 pwl(0 {i_rx_kick} {t_rst} {i_rx_kick} {t_rst+10p} 0)
