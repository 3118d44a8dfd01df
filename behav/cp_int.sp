* cp_int -- behavioural view (B-sources), same subckt and ports as analog/cp_int.sp
* I = (43/57)*i(ib)*1.23^code; up and dn match exactly, as the transistor
* view's replica loop makes them. hold is vint through 1 kOhm.
.subckt cp_int up upb dn dnb en trim2 trim1 trim0 out vint hold ib vdd vss
Vsib ib nib 0
Rib nib vss 33k
Bcode code vss V = 4*u(V(trim2,vss)-0.5*V(vdd,vss)) + 2*u(V(trim1,vss)-0.5*V(vdd,vss)) + u(V(trim0,vss)-0.5*V(vdd,vss))
Bout vss out I = (43/57)*i(Vsib)*pow(1.23, V(code,vss)) * u(V(en,vss)-0.5*V(vdd,vss))
+ * (u(V(up,vss)-0.5*V(vdd,vss)) - u(V(dn,vss)-0.5*V(vdd,vss)))
Eh hi vss vint vss 1
Rh hi hold 1k
.ends cp_int
