* cp_prop -- behavioural view (B-sources), same subckt and ports as analog/cp_prop.sp
* I = (43/5)*i(ib)*1.23^code; en low: no current.
.subckt cp_prop up upb dn dnb en trim2 trim1 trim0 out ib vdd vss
Vsib ib nib 0
Rib nib vss 36k
Bcode code vss V = 4*u(V(trim2,vss)-0.5*V(vdd,vss)) + 2*u(V(trim1,vss)-0.5*V(vdd,vss)) + u(V(trim0,vss)-0.5*V(vdd,vss))
Bout vss out I = (43/5)*i(Vsib)*pow(1.23, V(code,vss)) * u(V(en,vss)-0.5*V(vdd,vss))
+ * (u(V(up,vss)-0.5*V(vdd,vss)) - u(V(dn,vss)-0.5*V(vdd,vss)))
.ends cp_prop
