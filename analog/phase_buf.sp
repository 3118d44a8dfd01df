.subckt phase_buf in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ half the line's drive, from the output centred on the line's complement; lvt: a tenth of slvt's leakage where it stands off in standby
Nn out in vss vss nmos_slvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ P:N 30:24: mean duty 49.9 to 50.1 % at tt and the fast corners, 49.0 to 49.6 % at the slow ones (phases bench, run Q2)
Cw_in in vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends phase_buf
