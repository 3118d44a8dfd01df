* cp_int -- behavioural view (B-sources), same subckt and ports as analog/cp_int.sp.
* ib sinks the bias current in a 33 kOhm load (about the diode's 0.33 V);
* I = (40/34)*i(ib)*1.15^code, code = 4*trim2+2*trim1+trim0. up pushes I into
* out, dn pulls I out, both gated by en; up and dn match exactly (the
* transistor view's replica loop). hold is vint through 1 kOhm.
.subckt cp_int up upb dn dnb en trim2 trim1 trim0 out vint hold ib vdd vss
Vsib ib nib 0
Rib nib vss 33k
Bcode code vss V = 4*u(V(trim2,vss)-0.5*V(vdd,vss)) + 2*u(V(trim1,vss)-0.5*V(vdd,vss)) + u(V(trim0,vss)-0.5*V(vdd,vss))
Bout vss out I = (40/34)*i(Vsib)*pow(1.15, V(code,vss)) * u(V(en,vss)-0.5*V(vdd,vss))
+ * (u(V(up,vss)-0.5*V(vdd,vss)) - u(V(dn,vss)-0.5*V(vdd,vss)))
Eh hi vss vint vss 1
Rh hi hold 1k
.ends cp_int
