* cp_prop -- proportional charge pump with a 3-bit current trim (transistor view)
.subckt cp_prop up upb dn dnb en trim2 trim1 trim0 out ib vdd vss
* The dn sources mirror a reference device whose drain an op-amp holds at out,
* and a replica branch (1/12 of the base sources with copies of the on-switches)
* whose middle node a second op-amp holds at out sets the up sources' gate:
* both sides and both references see out's drain voltage at every corner and
* over vprop's range, so up = dn and I_p0 = 12 ib (R22, R5). The reference
* holds the bias's output drain at out (= vpb = vm in lock), the drain of the
* bias's own reference device, so ib carries no drain-voltage error either.
* en gates only the main sources' gates (vbqm, vbnm); the two loops run in
* standby too. Started from the rails at en, they slewed Cc1 and Cc2 for
* 40 ns and more, and the pll's first cycles pumped dn alone (loop part (a)).
* CONTROL INVERTERS
Nie_p enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en inverter (enb gates Nen_g and the gate switches' pmos halves); minimum: static control
Nie_n enb en vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en inverter, nmos half; minimum: static control
* TRIM DECODE: S_K = (CODE >= K), S_KB ITS COMPLEMENT
Ndt2p t2b trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ t2b = not trim2, gates Nq4; minimum: static decode, set once per calibration
Ndt2n t2b trim2 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ t2b inverter, nmos half; minimum: static decode
Nd1pa d1x trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1b = nor3(trim2, trim1, trim0): pull-up stack top; minimum, static decode
Nd1pb d1y trim1 d1x vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1b NOR3 pull-up stack, middle (trim1); minimum: static decode
Nd1pc s1b trim0 d1y vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1b NOR3 pull-up stack, bottom (trim0); minimum: static decode
Nd1na s1b trim2 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1b NOR3 pull-down, trim2; minimum: static decode
Nd1nb s1b trim1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1b NOR3 pull-down, trim1; minimum: static decode
Nd1nc s1b trim0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1b NOR3 pull-down, trim0; minimum: static decode
Nd2pa d2x trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s2b = nor2(trim2, trim1): pull-up series, trim2; minimum, static decode
Nd2pb s2b trim1 d2x vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s2b NOR2 pull-up series, trim1; minimum: static decode
Nd2na s2b trim2 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s2b NOR2 pull-down, trim2; minimum: static decode
Nd2nb s2b trim1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s2b NOR2 pull-down, trim1; minimum: static decode
Nd3na s3b trim2 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3b = not(trim2 + trim1*trim0), AOI21: pull-down on trim2; minimum, static
Nd3nb s3b trim1 d3x vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3b AOI21 pull-down series pair, trim1; minimum: static decode
Nd3nc d3x trim0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3b AOI21 pull-down series pair, trim0; minimum: static decode
Nd3pa d3y trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3b AOI21 pull-up, trim2 in series with trim1 || trim0; minimum
Nd3pb s3b trim1 d3y vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3b AOI21 pull-up, trim1 (parallel with Nd3pc); minimum
Nd3pc s3b trim0 d3y vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3b AOI21 pull-up, trim0 (parallel with Nd3pb); minimum
Nd5pa s5b trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5b = not(trim2*(trim1 + trim0)), OAI21: pull-up on trim2; minimum, static
Nd5pb s5b trim1 d5x vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5b OAI21 pull-up series pair, trim1; minimum: static decode
Nd5pc d5x trim0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5b OAI21 pull-up series pair, trim0; minimum: static decode
Nd5na s5b trim2 d5y vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5b OAI21 pull-down, trim2 in series with trim1 || trim0; minimum
Nd5nb d5y trim1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5b OAI21 pull-down, trim1 (parallel with Nd5nc); minimum
Nd5nc d5y trim0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5b OAI21 pull-down, trim0 (parallel with Nd5nb); minimum
Nd6pa s6b trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s6b = nand2(trim2, trim1): pull-up, trim2; minimum, static decode
Nd6pb s6b trim1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s6b NAND2 pull-up, trim1; minimum: static decode
Nd6na s6b trim2 d6x vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s6b NAND2 pull-down series, trim2; minimum: static decode
Nd6nb d6x trim1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s6b NAND2 pull-down series, trim1; minimum: static decode
Nd7pa s7b trim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7b = nand3(trim2, trim1, trim0): pull-up, trim2; minimum, static decode
Nd7pb s7b trim1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7b NAND3 pull-up, trim1; minimum: static decode
Nd7pc s7b trim0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7b NAND3 pull-up, trim0; minimum: static decode
Nd7na s7b trim2 d7x vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7b NAND3 pull-down stack top, trim2; minimum: static decode
Nd7nb d7x trim1 d7y vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7b NAND3 pull-down stack middle, trim1; minimum: static decode
Nd7nc d7y trim0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7b NAND3 pull-down stack bottom, trim0; minimum: static decode
Ndi1p s1 s1b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1 = not s1b, gates Nk1; minimum: static decode
Ndi1n s1 s1b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s1 inverter, nmos half; minimum: static decode
Ndi2p s2 s2b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s2 = not s2b, gates Nk2; minimum: static decode
Ndi2n s2 s2b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s2 inverter, nmos half; minimum: static decode
Ndi3p s3 s3b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3 = not s3b, gates Nk3; minimum: static decode
Ndi3n s3 s3b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s3 inverter, nmos half; minimum: static decode
Ndi5p s5 s5b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5 = not s5b, gates Nk5; minimum: static decode
Ndi5n s5 s5b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s5 inverter, nmos half; minimum: static decode
Ndi6p s6 s6b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s6 = not s6b, gates Nk6; minimum: static decode
Ndi6n s6 s6b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s6 inverter, nmos half; minimum: static decode
Ndi7p s7 s7b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7 = not s7b, gates Nk7; minimum: static decode
Ndi7n s7 s7b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ s7 inverter, nmos half; minimum: static decode
* OP-AMP TAIL BIAS
Nts ntx vss vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ tail bias source, always on (the loops run in standby); minimum: ~4 uA
Rt ntx nt {90k*r_spread}   $ ~4 uA: 2 uA a side in each op-amp, the loads' uA/fin near the sources'
Ntd nt nt vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tail diode, 2 fins as each tail
* REFERENCE LOOP: IB INTO NBD, WHOSE DRAIN NR OP-AMP 1 HOLDS AT OUT
* Rs1 sets nr's impedance (a fast node, so g1 is the one slow pole) and
* carries no current when nr = out.
Nrs ib vdd nr vss nmos_slvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ fixed on switch in the ib path (gate vdd); slvt 16 fins: ~6 mV at 10 uA, so ib's drain sits near out
Rs1 nr out {100k*r_spread}   $ nr's load: zero current at balance; 1 mV of offset is 0.1 % of ib
Nrc nr vdd nd vss nmos_slvt l=20n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ copy of the on dn switch Nsn_o at about its code-0 uA/fin (80 fins : 113 uA); gate vdd
Nbd nd vbn vss vss nmos_rvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ reference: 60/5 = 12 ib into the 60-fin base, I_p0 = 12 x 9.5 uA = 113 uA
Na1 a1 out ta vss nmos_slvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 1 input, diode side: out; slvt, 8 fins: the tail keeps headroom down to vpb - 0.15 V
Na2 g1 nr ta vss nmos_slvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 1 input, output side: nr (nr up pulls g1 down, vbn up); as Na1
Nta ta nt vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 1 tail, as the tail diode: ~4 uA
Nla1 a1 a1 vdd vdd pmos_slvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 1 mirror load, diode side: slvt at Npg's uA/fin, so a1 sits near g1
Nla2 g1 a1 vdd vdd pmos_slvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 1 mirror load, output side; as Nla1
Cc1 g1 vdd {0.5p*c_spread}   $ the reference loop's dominant pole (nr and vbn are fast nodes)
Npg vbn g1 vdd vdd pmos_slvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ drives vbn; 5 fins at Nbd's uA/fin, so vbn recovers within 1 ns when en joins the dn gates; slvt keeps g1 near 0.43 V
Nvd vbn vbn vss vss nmos_rvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ vbn's diode load, 5 fins as Npg: a low-impedance vbn, its pole (with Cvn) above the loop's crossover
Nen_g vbnm enb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: the dn sources' gates to vss
* REPLICA LOOP: 1/12 OF THE BASE SOURCES MEETING AT R, HELD AT OUT BY OP-AMP 2
Npr rp vbq vdd vdd pmos_slvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ replica up source: 5 fins, 1/12 of the 60-fin base; slvt as the up sources
Nrp rp vss r vdd pmos_slvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ copy of the on up switch Nsp_o (gate vss): 10 uA in 3 fins is Nsp_o's uA/fin near code 6, where the up sources' headroom runs out first (ss_hot)
Nnr rn vbn vss vss nmos_rvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ replica dn source: 5 fins as Nbd, 1/12 of the dn base
Nrn rn vdd r vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ copy of the on dn switch Nsn_o (gate vdd, as Nrc): 10 uA in 4 fins is Nsn_o's uA/fin at code 4
Rs2 r out {100k*r_spread}   $ r's load, as Rs1: zero current at balance
Nb1 b1 r tb vss nmos_slvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 2 input, diode side: r (r up pulls vbq up); 8 fins as Na1
Nb2 vbq out tb vss nmos_slvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 2 input, output side: out; 8 fins as Nb1
Ntb tb nt vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 2 tail, as Nta
Nlb1 b1 b1 vdd vdd pmos_slvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 2 mirror load, diode side: slvt at the up sources' uA/fin, so b1 sits near vbq
Nlb2 vbq b1 vdd vdd pmos_slvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ op-amp 2 mirror load, output side; as Nlb1
Cc2 vbq vdd {0.5p*c_spread}   $ the replica loop's dominant pole, with the up sources' gates (r is a fast node); takes their charge at en
Nen_q vbqm en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: the up sources' gates to vdd
Ngn_n vbn en vbnm vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ en joins vbn to the dn sources' gates; 4 fins slvt: ~50 ps with their gate load
Ngn_p vbn enb vbnm vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngn_n, pmos half (gate enb)
Ngq_n vbq en vbqm vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ en joins vbq to the up sources' gates; 4 fins slvt as Ngn_n
Ngq_p vbq enb vbqm vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngq_n, pmos half (gate enb)
Cvn vbn vss {0.1p*c_spread}   $ takes the dn gates' charge at en: vbn dips ~50 mV, not to 0
* DN SOURCES
Nn0 dnc vbnm vss vss nmos_rvt l=40n nfin=60 delvtrand={sigvt*agauss(0,1,1)}  $ base, I_p0 = 12 ib by fin count
Nn1 ns1 vbnm vss vss nmos_rvt l=40n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1: cumulative 69 fins, ideal 69.0 (60 x 1.15^1)
Nn2 ns2 vbnm vss vss nmos_rvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2: cumulative 79 fins, ideal 79.3 (60 x 1.15^2)
Nn3 ns3 vbnm vss vss nmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3: cumulative 91 fins, ideal 91.3 (60 x 1.15^3)
Nn4 ns4 vbnm vss vss nmos_rvt l=40n nfin=14 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4: cumulative 105 fins, ideal 104.9 (60 x 1.15^4)
Nn5 ns5 vbnm vss vss nmos_rvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5: cumulative 121 fins, ideal 120.7 (60 x 1.15^5)
Nn6 ns6 vbnm vss vss nmos_rvt l=40n nfin=18 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6: cumulative 139 fins, ideal 138.8 (60 x 1.15^6)
Nn7 ns7 vbnm vss vss nmos_rvt l=40n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7: cumulative 160 fins, ideal 159.6 (60 x 1.15^7)
* UP SOURCES
* slvt: vbq sits near 0.43 V, above op-amp 2's output device's source at the
* top of vprop's range (as cp_int's up sources).
Np0 upc vbqm vdd vdd pmos_slvt l=40n nfin=60 delvtrand={sigvt*agauss(0,1,1)}  $ base, 60 fins as Nn0
Np1 ps1 vbqm vdd vdd pmos_slvt l=40n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1, up side: 9 fins as Nn1, slvt like the base
Np2 ps2 vbqm vdd vdd pmos_slvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2, up side: 10 fins as Nn2, slvt like the base
Np3 ps3 vbqm vdd vdd pmos_slvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3, up side: 12 fins as Nn3, slvt like the base
Np4 ps4 vbqm vdd vdd pmos_slvt l=40n nfin=14 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4, up side: 14 fins as Nn4, slvt like the base
Np5 ps5 vbqm vdd vdd pmos_slvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5, up side: 16 fins as Nn5, slvt like the base
Np6 ps6 vbqm vdd vdd pmos_slvt l=40n nfin=18 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6, up side: 18 fins as Nn6, slvt like the base
Np7 ps7 vbqm vdd vdd pmos_slvt l=40n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7, up side: 21 fins as Nn7, slvt like the base
* SEGMENT SWITCHES, ONE IN EACH SEGMENT'S DRAIN
Nk1 ns1 s1 dnc vss nmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1 switch, on at code >= 1 (s1); 5 fins lvt, 6 per 11 segment fins: < 15 mV
Nk2 ns2 s2 dnc vss nmos_lvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2 switch, on at code >= 2 (s2); 6 fins lvt, 6 per 11 segment fins: < 15 mV
Nk3 ns3 s3 dnc vss nmos_lvt l=20n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3 switch, on at code >= 3 (s3); 7 fins lvt, 6 per 11 segment fins: < 15 mV
Nk4 ns4 trim2 dnc vss nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4 switch, gate trim2 (code >= 4 is trim2); 8 fins lvt, 6 per 11 segment fins: < 15 mV
Nk5 ns5 s5 dnc vss nmos_lvt l=20n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5 switch, on at code >= 5 (s5); 9 fins lvt, 6 per 11 segment fins: < 15 mV
Nk6 ns6 s6 dnc vss nmos_lvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6 switch, on at code >= 6 (s6); 10 fins lvt, 6 per 11 segment fins: < 15 mV
Nk7 ns7 s7 dnc vss nmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7 switch, on at code >= 7 (s7); 12 fins lvt, 6 per 11 segment fins: < 15 mV
Nq1 ps1 s1b upc vdd pmos_lvt l=20n nfin=14 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1 up switch, on at code >= 1 (s1b low); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
Nq2 ps2 s2b upc vdd pmos_lvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2 up switch, on at code >= 2 (s2b low); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
Nq3 ps3 s3b upc vdd pmos_lvt l=20n nfin=18 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3 up switch, on at code >= 3 (s3b low); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
Nq4 ps4 t2b upc vdd pmos_lvt l=20n nfin=22 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4 up switch, gate t2b (not trim2); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
Nq5 ps5 s5b upc vdd pmos_lvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5 up switch, on at code >= 5 (s5b low); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
Nq6 ps6 s6b upc vdd pmos_lvt l=20n nfin=26 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6 up switch, on at code >= 6 (s6b low); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
Nq7 ps7 s7b upc vdd pmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7 up switch, on at code >= 7 (s7b low); lvt, 16 per 11 segment fins: its drop leaves the segment saturated at vpb + 0.15 V
* SWITCH DRIVERS
* The 80-fin steering switches would load the PFD's lines 3.3 times as the
* 24-fin ones did and move the static phase error (-3.67 to -4.41 ps at tt):
* one inverter a line, whose input is the old 24-fin switch's gate load,
* drives them, each from the complement line so the logic is unchanged.
Nwu_p upb_l up vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ upb_l = not up, drives Nsp_o; 16 + 8 fins: the old 24-fin gate load, rise as fast as fall so up and dn charge match
Nwu_n upb_l up vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ upb_l inverter, nmos half: 8 fins, half the pmos for equal edges
Nwub_p up_l upb vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ up_l = not upb, drives Nsp_d; as Nwu_p
Nwub_n up_l upb vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ up_l inverter, nmos half; 8 fins as Nwu_n
Nwd_p dnb_l dn vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ dnb_l = not dn, drives Nsn_d; as Nwu_p
Nwd_n dnb_l dn vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ dnb_l inverter, nmos half; 8 fins as Nwu_n
Nwdb_p dn_l dnb vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ dn_l = not dnb, drives Nsn_o; as Nwu_p
Nwdb_n dn_l dnb vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ dn_l inverter, nmos half; 8 fins as Nwu_n
* STEERING: TO OUT, ELSE THE DUMP NODE X
Nsp_o upc upb_l out vdd pmos_slvt l=20n nfin=80 delvtrand={sigvt*agauss(0,1,1)}  $ slvt, 80 fins: the drop at code 7 (320 uA) leaves the up sources saturated at vpb + 0.15 V
Nsp_d upc up_l x vdd pmos_slvt l=20n nfin=80 delvtrand={sigvt*agauss(0,1,1)}  $ dump into x while up is low; 80 fins as Nsp_o: same drop on and off
Nsn_o dnc dn_l out vss nmos_slvt l=20n nfin=80 delvtrand={sigvt*agauss(0,1,1)}  $ dn switch to out: slvt, 80 fins as Nsp_o: equal loads on up and dn, a low drop at code 7
Nsn_d dnc dnb_l x vss nmos_slvt l=20n nfin=80 delvtrand={sigvt*agauss(0,1,1)}  $ dump into x while dn is low (gate dnb); 80 fins as Nsn_o
* DUMP-NODE HOLDER
Nxh_p x x vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ absorbs the up/dn difference
Nxh_n x x vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ holder, nmos half: with Nxh_p (input = output) holds x near vdd/2
Cx x vss {0.5p*c_spread}   $ one-sided 50 ps pulse: 150 uA -> 15 mV
* WIRE LOADS
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}
Cw_trim2 trim2 vss {0.15f*wire_scale}
Cw_trim1 trim1 vss {0.15f*wire_scale}
Cw_trim0 trim0 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_ib ib vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbnm vbnm vss {0.15f*wire_scale}
Cw_vbqm vbqm vss {0.15f*wire_scale}
Cw_dnc dnc vss {0.15f*wire_scale}
Cw_upc upc vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_ns1 ns1 vss {0.15f*wire_scale}
Cw_ns2 ns2 vss {0.15f*wire_scale}
Cw_ns3 ns3 vss {0.15f*wire_scale}
Cw_ns4 ns4 vss {0.15f*wire_scale}
Cw_ns5 ns5 vss {0.15f*wire_scale}
Cw_ns6 ns6 vss {0.15f*wire_scale}
Cw_ns7 ns7 vss {0.15f*wire_scale}
Cw_ps1 ps1 vss {0.15f*wire_scale}
Cw_ps2 ps2 vss {0.15f*wire_scale}
Cw_ps3 ps3 vss {0.15f*wire_scale}
Cw_ps4 ps4 vss {0.15f*wire_scale}
Cw_ps5 ps5 vss {0.15f*wire_scale}
Cw_ps6 ps6 vss {0.15f*wire_scale}
Cw_ps7 ps7 vss {0.15f*wire_scale}
Cw_t2b t2b vss {0.15f*wire_scale}
Cw_d1x d1x vss {0.15f*wire_scale}
Cw_d1y d1y vss {0.15f*wire_scale}
Cw_s1b s1b vss {0.15f*wire_scale}
Cw_d2x d2x vss {0.15f*wire_scale}
Cw_s2b s2b vss {0.15f*wire_scale}
Cw_d3x d3x vss {0.15f*wire_scale}
Cw_d3y d3y vss {0.15f*wire_scale}
Cw_s3b s3b vss {0.15f*wire_scale}
Cw_d5x d5x vss {0.15f*wire_scale}
Cw_d5y d5y vss {0.15f*wire_scale}
Cw_s5b s5b vss {0.15f*wire_scale}
Cw_d6x d6x vss {0.15f*wire_scale}
Cw_s6b s6b vss {0.15f*wire_scale}
Cw_d7x d7x vss {0.15f*wire_scale}
Cw_d7y d7y vss {0.15f*wire_scale}
Cw_s7b s7b vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_s5 s5 vss {0.15f*wire_scale}
Cw_s6 s6 vss {0.15f*wire_scale}
Cw_s7 s7 vss {0.15f*wire_scale}
Cw_nt nt vss {0.15f*wire_scale}
Cw_ntx ntx vss {0.15f*wire_scale}
Cw_nr nr vss {0.15f*wire_scale}
Cw_nd nd vss {0.15f*wire_scale}
Cw_g1 g1 vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_ta ta vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_r r vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_tb tb vss {0.15f*wire_scale}
Cw_vbq vbq vss {0.15f*wire_scale}
Cw_up_l up_l vss {0.15f*wire_scale}
Cw_upb_l upb_l vss {0.15f*wire_scale}
Cw_dn_l dn_l vss {0.15f*wire_scale}
Cw_dnb_l dnb_l vss {0.15f*wire_scale}
.ends cp_prop
