* counters: TSPC program and swallow counters behind the divide-by-3/4
* prescaler. Clocked by the prescaler's q (ck). Program counter: Nc = 2 + nc3
* prescaler cycles per fdiv period; swallow: for the first A = 2*a1 + a0
* cycles of each period mc = 0 (divide by 4), then mc = 1 (divide by 3), so
* N = 3*Nc + A: 6 (nc3=0, A=0), 7 (0,1), 8 (0,2), 9 (1,0), 10 (1,1).
* Supported: A <= 2 (a1 = a0 = 1 with nc3 = 1 gives 11, not 12). Budget 0.3 mW.
*
* State (c1, c2), two TSPC flip-flops:  c1' = not(c1 or c2), c2' = c1 and nc3
*   nc3 = 1: 10 -> 01 -> 00 -> 10 (cycles i0 i1 i2);  nc3 = 0: 10 -> 00 -> 10.
* fdiv = c1 (buffered): it rises on the q edge that starts cycle i0 and stays
* high one prescaler cycle (>= 3 ck periods, 680 ps at 4.4 GHz).
* mc of cycle i is a static function of the state it starts with:
*   mc = not(c1*e0 + c2*e1 + c1n*f),  e0 = a1 + a0, e1 = a1, f = a1 * not nc3
*   (i0: mc = 0 if A >= 1; i1: mc = 0 if A = 2; i2: mc = 1).
* The prescaler reads mc on the first ck rising edge after q rises: q edge,
* TSPC clock-to-q and the AOI222 must settle inside one ck period (227 ps at
* 4.4 GHz).
* TSPC flip-flop (positive edge, output = not d):
*   S1 P(d)P(ck) / N(d);  S2 P(ck) / N(s1)N(ck);  S3 P(s2) / N(s2)N(ck)
* The flip-flop inputs are NANDs so that S3 gives the true state.
* Device flavour: lvt at L = 20 nm on the clocked and mc paths (the divider
* still divides at 5.5 GHz at ss_hot and ss_cold); rvt for the static decode of the
* program word. The longest dynamic hold is half a counter clock period: the
* divider still counts at 0.75 GHz at ff_hot (N = 8 fails at 0.5 GHz).
* An all-rvt version also counted at 0.5 GHz there; lvt was kept for the
* faster mc path: the lowest ring frequency at ff_hot is expected near
* 1.5 GHz (0.8 of a 1.5 GHz tt bottom times the corner probe's 1.24), not
* yet measured on the ring.
*
* run low: the prescaler holds q high; c1 forced 1 (s2 of FF1 low) and c2
* forced 0 (s2 of FF2 high, s1 of FF2 low), i.e. cycle i0 just begun, which is
* where the prescaler is parked too. fdiv is high while parked; after run
* rises its first rising edge comes on the prescaler's q edge N ck rising edges
* later, the same relation as in steady state.
.subckt counters ck nc3 a1 a0 run mc fdiv vdd vss
* ---- FF1: stores c1, input e1n = nand(c1n, c2n) = c1' complemented
Nf1a  f1p  e1n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-up, series pair
Nf1b  f1a  ck  f1p vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 clocked: transparent while ck low
Nf1c  f1a  e1n vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-down
Nf1d  f1b  ck  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S2 precharge while ck low
Nf1e  f1b  f1a f1n vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 evaluate
Nf1f  f1n  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 clocked foot
Nf1g  c1   f1b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-up: c1 rises on the q edge
Nf1h  c1   f1b f1m vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-down pair
Nf1i  f1m  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 clocked foot
* ---- FF2: stores c2, input e2n = nand(c1, nc3)
Nf2a  f2p  e2n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-up, series pair
Nf2b  f2a  ck  f2p vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S1 clocked
Nf2c  f2a  e2n vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S1 pull-down
Nf2d  f2b  ck  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ S2 precharge
Nf2e  f2b  f2a f2n vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 evaluate
Nf2f  f2n  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S2 clocked foot
Nf2g  c2   f2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-up
Nf2h  c2   f2b f2m vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 pull-down pair
Nf2i  f2m  ck  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ S3 clocked foot
* ---- state inverters
Ni1p  c1n  c1  vdd vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ c1n feeds NAND, AOI and fdiv buffer
Ni1n  c1n  c1  vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ c1n inverter, nmos half; 2 fins as Ni1p
Ni2p  c2n  c2  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ c2n feeds the FF1 NAND only
Ni2n  c2n  c2  vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ c2n inverter, nmos half; minimum as Ni2p: one NAND input
* ---- next-state NANDs (one ck-of-the-counter period to settle)
Ng1a  e1n  c1n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n = nand(c1n, c2n)
Ng1b  e1n  c2n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n NAND2 pull-up, c2n; minimum: settles within a counter period
Ng1c  e1n  c1n g1m vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n NAND2 series pull-down, c1n; minimum
Ng1d  g1m  c2n vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e1n NAND2 series pull-down, c2n; minimum
Ng2a  e2n  c1  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n = nand(c1, nc3)
Ng2b  e2n  nc3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n NAND2 pull-up, nc3 (static); minimum
Ng2c  e2n  c1  g2m vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n NAND2 series pull-down, c1; minimum
Ng2d  g2m  nc3 vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ e2n NAND2 series pull-down, nc3; minimum
* ---- static decode of the program word (not timing-critical): rvt, minimum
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
* ---- mc = AOI222(c1 e0, c2 a1, c1n f): on the prescaler's critical window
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
* ---- fdiv buffer: the PFD and the logic's counter load it
Nobp  fdiv c1n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ fdiv = c1; 3 fins for a few fF of load
Nobn  fdiv c1n vss vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ fdiv buffer, nmos half: 2 fins with the 3-fin pmos
* ---- parking while run is low (q held high by the prescaler)
Nr1p  runb run vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter (static)
Nr1n  runb run vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ run inverter, nmos half (static, rvt minimum)
Nr2   f1b  runb vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ FF1 S2 low -> c1 = 1
Nr3   f2b  run  vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ FF2 S2 high -> c2 = 0
Nr4   f2a  runb vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ FF2 S1 low: no fight with Nr3
* ---- wire loads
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
