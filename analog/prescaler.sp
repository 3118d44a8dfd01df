* prescaler -- E-TSPC divide-by-3/4 dual-modulus prescaler (transistor view)
* After "A High-Speed Low-Power Divide-by-3/4 Prescaler using E-TSPC Logic DFFs",
* section 2.3 and Figure 3. The stage wiring is this design's reading of the
* paper's text. Unlike the paper, the precharge M9 is stronger than the
* M15/M16 stack, which discharges T5 only while ck is high.
.subckt prescaler ck mc run q vdd vss
* FIRST FLIP-FLOP (PAPER M1-M6)
Nm1  t1  ck  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ weak precharge, loses to M2 (ratioed)
Nm2  t1  q   vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ d1 = q; 3:1 over M1 so T1 reads low
Nm3  t2  ck  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ precharge of T2, wins over M4 while ck low
Nm4  t2  t1  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ evaluate T2 while ck high
Nm5  t3  t2  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ T3 = not T2 while ck high, wins over M6
Nm6  t3  ck  m6s vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ clocked pull-down of T3, through footer Nmr7
* SECOND FLIP-FLOP AND OUTPUT INVERTER (PAPER M7-M14)
Nm7  t4  ck  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ weak precharge, loses to M8
Nm8  t4  t3  vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ d2 = T3
Nm9  t5  ck  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ precharge of T5, wins over M10 and M15/M16
Nm10 t5  t4  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ evaluate T5 from T4
Nm11 qn2 t5  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ qn2 = not T5 while ck high, wins over M12
Nm12 qn2 ck  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ clocked pull-down of qn2
Nm13 q   qn2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ output inverter: drives M2 and the counters' clock
Nm14 q   qn2 vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ output inverter
* MODE SWITCH (PAPER M15, M16)
* T5 is discharged while T2 is high and mc = 1.
Nm15 t5  t2  m16 vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ gate T2; the stack of 2+2 equals M10
Nm16 m16 mc  vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ gate mc
* PARKING WHILE RUN IS LOW
Nmr1 runb run vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter, static, off the clock path
Nmr2 runb run vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter
Nmr3 t3  run vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ x1 = 0: T3 high; no fight, Nmr7 cuts M6
Nmr4 t5  run vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ T5 high, beats M10 and M15/M16, turns M11 off
Nmr5 qn2 runb vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ x2 = 1: qn2 low, q high
Nmr6 t2  runb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ T2 low (= x1) if ck parks high, else M6 would clear T3 at release; loses to M3 if ck parks low
Nmr7 m6s run vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ footer of M6, off while parked (ck high); 2 fins lvt: under half the on-resistance of M6, so T3 falls and fck max hold
* WIRE LOADS
Cw_ck   ck   vss {0.15f*wire_scale}
Cw_mc   mc   vss {0.15f*wire_scale}
Cw_run  run  vss {0.15f*wire_scale}
Cw_q    q    vss {0.15f*wire_scale}
Cw_t1   t1   vss {0.15f*wire_scale}
Cw_t2   t2   vss {0.15f*wire_scale}
Cw_t3   t3   vss {0.15f*wire_scale}
Cw_t4   t4   vss {0.15f*wire_scale}
Cw_t5   t5   vss {0.15f*wire_scale}
Cw_qn2  qn2  vss {0.15f*wire_scale}
Cw_m16  m16  vss {0.15f*wire_scale}
Cw_m6s  m6s  vss {0.15f*wire_scale}
Cw_runb runb vss {0.15f*wire_scale}
.ends prescaler
