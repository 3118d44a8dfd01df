* Behavioural view of prescaler (XSPICE digital): the divide-by-3/4 state machine of analog/prescaler.sp.
* State (x1, x2), q = x2, on ck rising edges:
*   x1' = x2
*   x2' = not x1 and not (mc and x2)      mc = 1: 01 10 00 (by 3); mc = 0: 01 11 10 00 (by 4)
* run low parks it at (x1, x2) = (0, 1), q high, as the transistor view does.
* Delays: clock to q 20 ps, gates 5 ps; ck edge to fdiv about 50 ps with the counters view
* (transistor divider at tt: 47 ps).
.subckt prescaler ck mc run q vdd vss
Aadc [ck mc run] [dck dmc drun] ps_adc
Arn  drun drunb ps_inv
Amx  [dmc x2] mx2n ps_nand
Ax2d [x1n mx2n] d2 ps_and
Ax1  x2 dck zero drunb x1 x1n ps_dff
Ax2  d2 dck drunb zero x2 x2n ps_dff
Azro zero ps_zero
Adac [x2] [q] ps_dac
.model ps_adc  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model ps_dac  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model ps_inv  d_inverter(rise_delay=5p fall_delay=5p)
.model ps_nand d_nand(rise_delay=5p fall_delay=5p)
.model ps_and  d_and(rise_delay=5p fall_delay=5p)
.model ps_dff  d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model ps_zero d_pulldown(load=0)
.ends prescaler
