* counters -- TSPC program and swallow counters behind the prescaler (transistor view)
* Only A <= 2 is supported: a1 = a0 = 1 with nc3 = 1 gives N = 11, not 12.
.subckt counters ck nc3 a1 a0 run mc fdiv vdd vss
* FF1: C1, INPUT E1N = NAND(C1N, C2N)
Nf1a  f1p  e1n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-up, series pair
Nf1b  f1a  ck  f1p vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 clocked: transparent while ck low
Nf1c  f1a  e1n vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-down
Nf1d  f1b  ck  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S2 precharge while ck low
Nf1e  f1b  f1a f1n vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 evaluate
Nf1f  f1n  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 clocked foot
Nf1g  c1   f1b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-up: c1 rises on the q edge
Nf1h  c1   f1b f1m vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-down pair
Nf1i  f1m  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 clocked foot
* Weak keepers: f1b floats for a whole q-high half and c1 for a q-low half
* (4 ns at a 0.5 GHz clock dividing by 4); lvt leakage at ff_hot lost them.
Nf1kp f1b c1  vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ keeper of a high f1b (c1 low); a low f1b is driven by S2's stack
Nf1qp c1  c1n vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ keeper of a high c1; S3's 2-fin lvt stages override it
Nf1qn c1  c1n vss vss nmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ keeper of a low c1
* FF2: C2, INPUT E2N = NAND(C1, NC3)
Nf2a  f2p  e2n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-up, series pair
Nf2b  f2a  ck  f2p vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 clocked
Nf2c  f2a  e2n vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-down
Nf2d  f2b  ck  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S2 precharge
Nf2e  f2b  f2a f2n vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 evaluate
Nf2f  f2n  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 clocked foot
Nf2g  c2   f2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-up
Nf2h  c2   f2b f2m vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-down pair
Nf2i  f2m  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 clocked foot
Nf2kp f2b c2  vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Nf1kp
Nf2qp c2  c2n vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Nf1qp
Nf2qn c2  c2n vss vss nmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Nf1qn
* STATE INVERTERS
Ni1p  c1n  c1  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ c1n feeds NAND, AOI and fdiv buffer
Ni1n  c1n  c1  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ c1n inverter, nmos half; 2 fins as Ni1p
Ni2p  c2n  c2  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ c2n feeds the FF1 NAND only
Ni2n  c2n  c2  vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ c2n inverter, nmos half; minimum as Ni2p: one NAND input
* NEXT-STATE NANDS
Ng1a  e1n  c1n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n = nand(c1n, c2n)
Ng1b  e1n  c2n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n NAND2 pull-up, c2n; minimum: settles within a counter period
Ng1c  e1n  c1n g1m vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n NAND2 series pull-down, c1n; minimum
Ng1d  g1m  c2n vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n NAND2 series pull-down, c2n; minimum
Ng2a  e2n  c1  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n = nand(c1, nc3)
Ng2b  e2n  nc3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n NAND2 pull-up, nc3 (static); minimum
Ng2c  e2n  c1  g2m vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n NAND2 series pull-down, c1; minimum
Ng2d  g2m  nc3 vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n NAND2 series pull-down, nc3; minimum
* STATIC DECODE OF THE PROGRAM WORD
Ns1a  a1n  a1  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ a1n = not a1
Ns1b  a1n  a1  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ a1n inverter, nmos half; rvt minimum: static decode
Ns2a  s2m  a1  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e0n = nor(a1, a0)
Ns2b  e0n  a0  s2m vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e0n NOR2 pull-up series, a0; rvt minimum: static decode
Ns2c  e0n  a1  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e0n NOR2 pull-down, a1; rvt minimum: static decode
Ns2d  e0n  a0  vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e0n NOR2 pull-down, a0; rvt minimum: static decode
Ns3a  e0   e0n vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e0 = a1 + a0
Ns3b  e0   e0n vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e0 inverter, nmos half; rvt minimum: static decode
Ns4a  s4m  nc3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f = nor(nc3, a1n) = a1 and not nc3
Ns4b  f    a1n s4m vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f NOR2 pull-up series, a1n; rvt minimum: static decode
Ns4c  f    nc3 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f NOR2 pull-down, nc3; rvt minimum: static decode
Ns4d  f    a1n vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f NOR2 pull-down, a1n; rvt minimum: static decode
* MODE: MC = AOI222(C1 E0, C2 A1, C1N F)
* It must settle within one ck period after the q edge, before the prescaler reads it.
Nma   mc   c1  m1  vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ branch i0
Nmb   m1   e0  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ branch i0, e0 side of the series pair; 2 fins for the 2-high mc stack
Nmc   mc   c2  m2  vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ branch i1 (nc3 = 1)
Nmd   m2   a1  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ branch i1 (nc3 = 1), a1 side; 2 fins as Nma
Nme   mc   c1n m3  vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ branch i1 (nc3 = 0)
Nmf   m3   f   vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ branch i1 (nc3 = 0), f side; 2 fins as Nma
Nmg   p1   c1  vdd vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ 3-high pull-up stack, 3 fins
Nmh   p1   e0  vdd vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ pull-up stack level 1, e0 (parallel with Nmg); 3 fins as Nmg
Nmi   p2   c2  p1  vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ pull-up stack level 2, c2 (parallel with Nmj); 3 fins as Nmg
Nmj   p2   a1  p1  vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ pull-up stack level 2, a1 (parallel with Nmi); 3 fins as Nmg
Nmk   mc   c1n p2  vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ pull-up stack level 3, c1n (parallel with Nml); 3 fins as Nmg
Nml   mc   f   p2  vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ pull-up stack level 3, f (parallel with Nmk); 3 fins as Nmg
* FDIV BUFFER
Nobp  fdiv c1n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ fdiv = c1; 3 fins for a few fF of load
Nobn  fdiv c1n vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ fdiv buffer, nmos half: 2 fins with the 3-fin pmos
* PARKING WHILE RUN IS LOW
Nr1p  runb run vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter (static)
Nr1n  runb run vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter, nmos half (static, rvt minimum)
Nr2   f1b  runb vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ FF1 S2 low -> c1 = 1
Nr3   f2b  run  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ FF2 S2 high -> c2 = 0
Nr4   f2a  runb vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ FF2 S1 low: no fight with Nr3
* WIRE LOADS
Cw_ck   ck   vss {0.15f*wire_scale}
Cw_nc3  nc3  vss {0.15f*wire_scale}
Cw_a1   a1   vss {0.15f*wire_scale}
Cw_a0   a0   vss {0.15f*wire_scale}
Cw_run  run  vss {0.15f*wire_scale}
Cw_mc   mc   vss {0.15f*wire_scale}
Cw_fdiv fdiv vss {0.15f*wire_scale}
Cw_f1p  f1p  vss {0.15f*wire_scale}
Cw_f1a  f1a  vss {0.15f*wire_scale}
Cw_f1b  f1b  vss {0.15f*wire_scale}
Cw_f1n  f1n  vss {0.15f*wire_scale}
Cw_f1m  f1m  vss {0.15f*wire_scale}
Cw_c1   c1   vss {0.15f*wire_scale}
Cw_f2p  f2p  vss {0.15f*wire_scale}
Cw_f2a  f2a  vss {0.15f*wire_scale}
Cw_f2b  f2b  vss {0.15f*wire_scale}
Cw_f2n  f2n  vss {0.15f*wire_scale}
Cw_f2m  f2m  vss {0.15f*wire_scale}
Cw_c2   c2   vss {0.15f*wire_scale}
Cw_c1n  c1n  vss {0.15f*wire_scale}
Cw_c2n  c2n  vss {0.15f*wire_scale}
Cw_e1n  e1n  vss {0.15f*wire_scale}
Cw_g1m  g1m  vss {0.15f*wire_scale}
Cw_e2n  e2n  vss {0.15f*wire_scale}
Cw_g2m  g2m  vss {0.15f*wire_scale}
Cw_a1n  a1n  vss {0.15f*wire_scale}
Cw_s2m  s2m  vss {0.15f*wire_scale}
Cw_e0n  e0n  vss {0.15f*wire_scale}
Cw_e0   e0   vss {0.15f*wire_scale}
Cw_s4m  s4m  vss {0.15f*wire_scale}
Cw_f    f    vss {0.15f*wire_scale}
Cw_m1   m1   vss {0.15f*wire_scale}
Cw_m2   m2   vss {0.15f*wire_scale}
Cw_m3   m3   vss {0.15f*wire_scale}
Cw_p1   p1   vss {0.15f*wire_scale}
Cw_p2   p2   vss {0.15f*wire_scale}
Cw_runb runb vss {0.15f*wire_scale}
.ends counters
