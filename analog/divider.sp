* divider: the feedback divider level, prescaler + counters (leaf cells
* analog/prescaler.sp and analog/counters.sp, supplied by signoff or included
* by the deck). N = 3*(2 + nc3) + 2*a1 + a0 = 6..10. ck is the tap of phase
* line 0. run low parks both blocks; fdiv's first rising edge after run rises
* comes on the N-th ck rising edge (plus the steady-state delay). Budget
* 0.5 mW at tt.
.subckt divider ck nc3 a1 a0 run fdiv vdd vss
Xps ck mc run q vdd vss prescaler
Xct q nc3 a1 a0 run mc fdiv vdd vss counters
Cw_mc mc vss {0.15f*wire_scale}
Cw_q  q  vss {0.15f*wire_scale}
.ends divider
