* a loop filter of the same shape as analog/loop_filter.sp, values made unequal
.subckt loop_filter icp vint hold vprop vl vm vh vpb iso frc1 frc0 vdd vss
Ci vint vss {4.5p*c_spread}
Rp vprop vpb {6.2k*r_spread}
Cp vprop vpb {0.35p*c_spread}
Cw_vint vint vss {0.15f*wire_scale}
.ends loop_filter
