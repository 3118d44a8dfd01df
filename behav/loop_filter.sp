* loop_filter -- behavioural view (ideal switches), same subckt and ports as analog/loop_filter.sp.
* C_i, R_p and C_p as in the transistor view; iso and the
* three frc paths are ideal switches of 3 kOhm on, 1 TOhm off (the T-switch
* middle nodes and hold are not modelled: hold is only loaded by 1 GOhm).
.subckt loop_filter icp vint hold vprop vl vm vh vpb iso frc1 frc0 vdd vss
Ci vint vss {5p*c_spread}
Rp vprop vpb {5k*r_spread}
Cp vprop vpb {0.4p*c_spread}
Bcl cl vss V = 1 - u(V(iso,vss)-0.5*V(vdd,vss))   $ 1 = iso closed (iso low)
Bsl sl vss V = (1-u(V(frc1,vss)-0.5*V(vdd,vss))) * u(V(frc0,vss)-0.5*V(vdd,vss))
Bsm sm vss V = u(V(frc1,vss)-0.5*V(vdd,vss)) * (1-u(V(frc0,vss)-0.5*V(vdd,vss)))
Bsh sh vss V = u(V(frc1,vss)-0.5*V(vdd,vss)) * u(V(frc0,vss)-0.5*V(vdd,vss))
Siso icp vint cl vss lf_sw
Sfl vl vint sl vss lf_sw
Sfm vm vint sm vss lf_sw
Sfh vh vint sh vss lf_sw
Rhold hold vss 1g
.model lf_sw sw(vt=0.5 vh=0.1 ron=3k roff=1e12)
.ends loop_filter
