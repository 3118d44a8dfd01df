* bias -- behavioural view (resistors and B-sources), same subckt and ports as analog/bias.sp
* ib_int and ib_prop are ideal sources of vm/Rref = 0.5*vdd/(35k*r_spread)
* while en is high; vpb is vm behind 50 Ohm and 10 pF.
.subckt bias en vl vm vh vpb ib_int ib_prop vdd vss
Rl1 vss vl {27.3k*r_spread}
Rl2 vl vm {7.7k*r_spread}
Rl3 vm vh {7.7k*r_spread}
Rl4 vh vdd {27.3k*r_spread}
Epb pbi vss vm vss 1
Rpb pbi vpb 50   $ the transistor view's follower: a few tens of ohms at low frequency
Cpb vpb vss {10p*c_spread}
Bii vdd ib_int I = 0.5*V(vdd,vss)/(35k*r_spread) * u(V(en,vss) - 0.5*V(vdd,vss))
Bip vdd ib_prop I = 0.5*V(vdd,vss)/(35k*r_spread) * u(V(en,vss) - 0.5*V(vdd,vss))
.ends bias
