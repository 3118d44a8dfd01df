* bias -- behavioural view (resistors and B-sources), same subckt and ports as analog/bias.sp.
* Levels from the same ladders (0.39/0.50/0.61*vdd; vpb = vm behind 50 Ohm
* and 10 pF, as the transistor view's follower); ib_int and ib_prop are ideal sources of 0.39*vdd/(27.3k*r_spread)
* (10 uA at tt) while en is high, zero while it is low.
.subckt bias en vl vm vh vpb ib_int ib_prop vdd vss
Rl1 vss vl {27.3k*r_spread}
Rl2 vl vm {7.7k*r_spread}
Rl3 vm vh {7.7k*r_spread}
Rl4 vh vdd {27.3k*r_spread}
Epb pbi vss vm vss 1
Rpb pbi vpb 50   $ the transistor view's follower: a few tens of ohms at low frequency
Cpb vpb vss {10p*c_spread}
Bii vdd ib_int I = 0.39*V(vdd,vss)/(27.3k*r_spread) * u(V(en,vss) - 0.5*V(vdd,vss))
Bip vdd ib_prop I = 0.39*V(vdd,vss)/(27.3k*r_spread) * u(V(en,vss) - 0.5*V(vdd,vss))
.ends bias
