* pfd -- behavioural view (XSPICE digital), same subckt and ports as analog/pfd.sp.
* Two D flip-flops (D = 1) clocked by ref and fb; reset = (up & dn) | !en
* through 40 ps of delay, so the shortest pulse is ~70 ps like the transistor
* view at tt. Bridges switch at vdd/2 and drive 10 ps edges to vdd.
.subckt pfd ref fb en up upb dn dnb vdd vss
Aadc [ref fb en] [dref dfb den] pfd_adc
Aone one pfd_one
Azero zero pfd_zero
Aff1 one dref zero rst qu qub pfd_dff
Aff2 one dfb zero rst qd qdb pfd_dff
Aand [qu qd] both pfd_and
Anen den nen pfd_inv
Aor [both nen] rst0 pfd_or
Adel rst0 rst pfd_del
Adac [qu qub qd qdb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=8p fall_delay=8p)
.model pfd_inv d_inverter(rise_delay=5p fall_delay=5p)
.model pfd_or d_or(rise_delay=8p fall_delay=8p)
.model pfd_del d_buffer(rise_delay=40p fall_delay=40p)
.ends pfd
