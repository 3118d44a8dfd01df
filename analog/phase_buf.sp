.subckt phase_buf in out vdd vss
Np1 mid in vdd vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ slvt: most overdrive on the ring output's edge
Nn1 mid in vss vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ 5 fins as Np1: equal fins in the first stage; the output stage's ratio centres the duty
Np2 out mid vdd vdd pmos_slvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ a third of the line's drive; P:N 12:9: mean duty 48.9 to 50.8 % over the corners (phases bench, 2026-12-22)
Nn2 out mid vss vss nmos_slvt l=20n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ 9 fins against Np2's 12: the ratio that centred the line's mean duty over the corners (phases bench, 2026-12-22)
Cw_in in vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends phase_buf
