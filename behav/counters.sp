* Behavioural view of counters (XSPICE digital): program and swallow counters of analog/counters.sp.
* State (c1, c2) on ck (prescaler q) rising edges:
*   c1' = not (c1 or c2),  c2' = c1 and nc3        nc3 = 1: 10 01 00;  nc3 = 0: 10 00
*   fdiv = c1;  mc = not (c1*(a1+a0) + c2*a1 + (not c1)*a1*(not nc3))
* run low parks it at (c1, c2) = (1, 0), fdiv high, as the transistor view does.
* Delays: clock to state 15 ps, mc gate 20 ps, fdiv buffer 5 ps (tt, transistor view).
.subckt counters ck nc3 a1 a0 run mc fdiv vdd vss
Aadc [ck nc3 a1 a0 run] [dck dnc3 da1 da0 drun] ct_adc
Arn  drun drunb ct_inv
Anc  dnc3 dnc3n ct_inv
Ac1i c1 c1n ct_inv
Ad1  [c1 c2] d1 ct_nor
Ad2  [c1 dnc3] d2 ct_and
Ae0  [da1 da0] e0 ct_or
Aff  [da1 dnc3n] f ct_and
At0  [c1 e0] t0 ct_and
At1  [c2 da1] t1 ct_and
At2  [c1n f] t2 ct_and
Amc  [t0 t1 t2] dmc ct_nor3
Afd  c1 dfd ct_buf
Ax1  d1 dck drunb zero c1 c1x ct_dff
Ax2  d2 dck zero drunb c2 c2x ct_dff
Azro zero ct_zero
Adac [dmc dfd] [mc fdiv] ct_dac
.model ct_adc  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model ct_dac  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model ct_inv  d_inverter(rise_delay=5p fall_delay=5p)
.model ct_buf  d_buffer(rise_delay=5p fall_delay=5p)
.model ct_nor  d_nor(rise_delay=5p fall_delay=5p)
.model ct_nor3 d_nor(rise_delay=15p fall_delay=15p)
.model ct_and  d_and(rise_delay=5p fall_delay=5p)
.model ct_or   d_or(rise_delay=5p fall_delay=5p)
.model ct_dff  d_dff(clk_delay=15p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model ct_zero d_pulldown(load=0)
.ends counters
