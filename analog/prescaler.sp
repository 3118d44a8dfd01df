* prescaler: E-TSPC divide-by-3/4 dual-modulus prescaler, after "A High-Speed
* Low-Power Divide-by-3/4 Prescaler using E-TSPC Logic DFFs", section 2.3 and
* Figure 3: two E-TSPC flip-flops (M1-M6 without output inverter, M7-M14 with
* the output inverter M13/M14), and two NMOS devices M15 (gate T2) and M16
* (gate mc) in series that pull T5 low, forming the NAND-3 that bypasses the
* second flip-flop in divide-by-3. mc = 1 divides by 3, mc = 0 by 4.
* Budget 0.2 mW at tt. Clocked at up to 4.4 GHz.
* The paper's text (the only form of it here) describes Figure 3 in words;
* the stage wiring below is this design's reading of it. One difference: here
* the precharge M9 is stronger than the M15/M16 stack, which discharges T5
* only while ck is high (M9 off); the paper sizes M15/M16 above M9.
*
* Each E-TSPC flip-flop is three ratioed single-clock stages:
*   stage 1  P(ck) / N(d)   strong N: ck low -> not d; ck high -> can only fall
*   stage 2  P(ck) / N(s1)  strong P: ck low -> precharge high; ck high -> not s1
*   stage 3  P(s2) / N(ck)  strong P: ck high -> not s2; ck low -> hold
* so the flip-flop samples d on the rising edge of ck and gives qn.
* Nodes: T1, T2 = stages 1, 2 of the first flip-flop, T3 = its qn; T4, T5 =
* stages 1, 2 of the second, qn2 its qn, q = not qn2 (output inverter).
* State (x1, x2) = (not T3, q): d1 = q, d2 = T3, so x1' = x2, x2' = not x1
* (divide by 4: 01 11 10 00). With mc = 1, M15/M16 also discharge T5 while T2
* (= the new x1) is high: x2' = not x1 and not x2, (divide by 3: 01 10 00).
* mc is read only on the first ck rising edge after q rises.
*
* Parking (run low): T3 forced high and T2 low (x1 = 0), T5 forced high and
* qn2 forced low (x2 = 1, q = 1): the state just after a q rising edge, held for either
* static level of ck. When run rises, the first q rising edge comes 3 or 4 ck
* rising edges later, as in steady state.
*
* Device flavour: rvt at L = 20 nm. The ratioed stages leave nodes a little
* off the rails (T5 near 0.6 V while ck is low); with lvt, at ff_hot, the next
* stage's PMOS then leaks enough to flip qn2 in a long ck half period (the
* divider failed at 2 GHz). With rvt the prescaler divides down to 0.5 GHz at
* ff_hot (not at 0.3 GHz) and up to 5.5 GHz at ss_hot and ss_cold. Every node
* is refreshed every ck half period.
.subckt prescaler ck mc run q vdd vss
* first flip-flop (paper M1-M6)
Nm1  t1  ck  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ weak precharge, loses to M2 (ratioed)
Nm2  t1  q   vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ d1 = q; 3:1 over M1 so T1 reads low
Nm3  t2  ck  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ precharge of T2, wins over M4 while ck low
Nm4  t2  t1  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ evaluate T2 while ck high
Nm5  t3  t2  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ T3 = not T2 while ck high, wins over M6
Nm6  t3  ck  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ clocked pull-down of T3
* second flip-flop with output inverter (paper M7-M14)
Nm7  t4  ck  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ weak precharge, loses to M8
Nm8  t4  t3  vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ d2 = T3
Nm9  t5  ck  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ precharge of T5, wins over M10 and M15/M16
Nm10 t5  t4  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ evaluate T5 from T4
Nm11 qn2 t5  vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ qn2 = not T5 while ck high, wins over M12
Nm12 qn2 ck  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ clocked pull-down of qn2
Nm13 q   qn2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ output inverter: drives M2 and the counters' clock
Nm14 q   qn2 vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ output inverter
* mode switch (paper M15, M16): T5 discharged while T2 is high and mc = 1
Nm15 t5  t2  m16 vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ gate T2; the stack of 2+2 equals M10
Nm16 m16 mc  vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ gate mc
* parking while run is low (added devices)
Nmr1 runb run vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter, static, off the clock path
Nmr2 runb run vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter
Nmr3 t3  run vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ x1 = 0: T3 high, 2 fins beat M6 if ck parks high
Nmr4 t5  run vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ T5 high, beats M10 and M15/M16, turns M11 off
Nmr5 qn2 runb vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ x2 = 1: qn2 low, q high
Nmr6 t2  runb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ T2 low (= x1) if ck parks high, else M6 would clear T3 at release; loses to M3 if ck parks low
* wire loads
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
Cw_runb runb vss {0.15f*wire_scale}
.ends prescaler
