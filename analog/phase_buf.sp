* phase_buf: non-inverting phase buffer, two tapered inverters, from one ring node
* to one 40 fF phase line. Budget: eight copies 1.5 mW at 3.2 GHz tt.
* Rise and fall: ASAP7 rvt gives about 32 uA a fin for PMOS against 36 uA for NMOS
* (tt, |Vgs| = |Vds| = 0.7 V, l = 20n), so the second stage is 7:6 (equal drive).
* The first stage is P-heavy (2:1): the ring's starved swing centres above vdd/2,
* and its edges are slow, so the switching point of the first stage sets the duty
* cycle. Hand runs at tt, 3.05 GHz, band 21, vint = vprop = 0.35 V, eight copies:
* P fins 8 / 10 / 11 / 12 gave 52.4 / 51.1 / 50.6 / 50.2 % at the line.
* With 12 (hand runs, vint = vprop = vdd/2, band near 3.2 GHz, no mismatch): duty
* 50.1 % tt, 47.8 % ss_hot, 49.5 % ss_cold, 50.6 % ff_hot, 50.8 % ff_cold.
* Open: mismatch in the buffers alone (tt, 6 seeds, sigvt = 10 mV) gives duty sigma
* 0.75 % and adjacent spacing sigma 1.7 ps (the first stage on the slow ring edges is the
* likely part; not split by stage).
.subckt phase_buf in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ sets the switching point on the ring's swing (duty)
Nn1 mid in vss vss nmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ 18 fins of gate on the ring node in all
Np2 out mid vdd vdd pmos_rvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ taper about 2.9x; about 0.9 mA, 40 fF edges near 16 ps
Nn2 out mid vss vss nmos_rvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ P:N 7:6, rise = fall
Cw_in in vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends phase_buf
