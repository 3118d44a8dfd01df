* divider -- feedback divider level: prescaler and counters, N = 3*(2 + nc3) + 2*a1 + a0
.subckt divider ck nc3 a1 a0 run fdiv vdd vss
Xps ck mc run q vdd vss prescaler
Xct q nc3 a1 a0 run mc fdiv vdd vss counters
Cw_mc mc vss {0.15f*wire_scale}
Cw_q  q  vss {0.15f*wire_scale}
.ends divider
