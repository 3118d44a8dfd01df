* cp_prop -- proportional charge pump with a 3-bit current trim (transistor view)
.subckt cp_prop up upb dn dnb en trim2 trim1 trim0 out ib vdd vss
* CONTROL INVERTERS
Nie_p enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en inverter (enb gates Nen_g, Nxh_h); minimum: static control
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
* REFERENCES
Nen_s ib en vbn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ en low opens the mirror; slvt: Vgs is only ~0.33 V
Nen_g vbn enb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: N gates to vss
Nbd vbn vbn vss vss nmos_rvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ 2 uA/fin: I_p0 near 82 uA; the segments drawn for 1.24 steps measure 1.22 to 1.24 (4.25x over codes 0 to 7, run PF1), which spans the counted slopes of both bands around every N's target at every corner, 1x and 2x (make trim-reach, R41)
Npr_n vbq vbn vss vss nmos_rvt l=40n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ 14 uA into the PMOS diode
Npr_d vbq vbq vdd vdd pmos_rvt l=40n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ PMOS diode for vbq: ib/5 per fin on the up side too
Nen_q vbq en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: P gates to vdd
* DN SOURCES
Nn0 dnc vbn vss vss nmos_rvt l=40n nfin=43 delvtrand={sigvt*agauss(0,1,1)}  $ base, I0 = 86 uA by fin count: code 0 sits 2.4 steps of 1.15 below the old 60-fin base, so the trim reaches the steepest lock points (ss_cold, R41)
Nn1 ns1 vbn vss vss nmos_rvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1: cumulative 53 fins, ideal 53.3 (43 x 1.24^1)
Nn2 ns2 vbn vss vss nmos_rvt l=40n nfin=13 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2: cumulative 66 fins, ideal 66.1 (43 x 1.24^2)
Nn3 ns3 vbn vss vss nmos_rvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3: cumulative 82 fins, ideal 82.0 (43 x 1.24^3)
Nn4 ns4 vbn vss vss nmos_rvt l=40n nfin=20 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4: cumulative 102 fins, ideal 101.7 (43 x 1.24^4)
Nn5 ns5 vbn vss vss nmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5: cumulative 126 fins, ideal 126.1 (43 x 1.24^5)
Nn6 ns6 vbn vss vss nmos_rvt l=40n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6: cumulative 156 fins, ideal 156.3 (43 x 1.24^6)
Nn7 ns7 vbn vss vss nmos_rvt l=40n nfin=38 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7: cumulative 194 fins, ideal 193.8 (43 x 1.24^7)
* UP SOURCES
Np0 upc vbq vdd vdd pmos_rvt l=40n nfin=43 delvtrand={sigvt*agauss(0,1,1)}  $ base, 43 fins as Nn0
Np1 ps1 vbq vdd vdd pmos_rvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1, up side: 10 fins as Nn1
Np2 ps2 vbq vdd vdd pmos_rvt l=40n nfin=13 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2, up side: 13 fins as Nn2
Np3 ps3 vbq vdd vdd pmos_rvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3, up side: 16 fins as Nn3
Np4 ps4 vbq vdd vdd pmos_rvt l=40n nfin=20 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4, up side: 20 fins as Nn4
Np5 ps5 vbq vdd vdd pmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5, up side: 24 fins as Nn5
Np6 ps6 vbq vdd vdd pmos_rvt l=40n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6, up side: 30 fins as Nn6
Np7 ps7 vbq vdd vdd pmos_rvt l=40n nfin=38 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7, up side: 38 fins as Nn7
* SEGMENT SWITCHES, ONE IN EACH SEGMENT'S DRAIN
Nk1 ns1 s1 dnc vss nmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1 switch, on at code >= 1 (s1); 5 fins lvt, 6 per 11 segment fins: < 15 mV
Nk2 ns2 s2 dnc vss nmos_lvt l=20n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2 switch, on at code >= 2 (s2); 7 fins lvt, 6 per 11 segment fins: < 15 mV
Nk3 ns3 s3 dnc vss nmos_lvt l=20n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3 switch, on at code >= 3 (s3); 9 fins lvt, 6 per 11 segment fins: < 15 mV
Nk4 ns4 trim2 dnc vss nmos_lvt l=20n nfin=11 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4 switch, gate trim2 (code >= 4 is trim2); 11 fins lvt, 6 per 11 segment fins: < 15 mV
Nk5 ns5 s5 dnc vss nmos_lvt l=20n nfin=13 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5 switch, on at code >= 5 (s5); 13 fins lvt, 6 per 11 segment fins: < 15 mV
Nk6 ns6 s6 dnc vss nmos_lvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6 switch, on at code >= 6 (s6); 16 fins lvt, 6 per 11 segment fins: < 15 mV
Nk7 ns7 s7 dnc vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7 switch, on at code >= 7 (s7); 21 fins lvt, 6 per 11 segment fins: < 15 mV
Nq1 ps1 s1b upc vdd pmos_lvt l=20n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1 up switch, on at code >= 1 (s1b low); 7 fins lvt, 8 per 11 segment fins
Nq2 ps2 s2b upc vdd pmos_lvt l=20n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2 up switch, on at code >= 2 (s2b low); 9 fins lvt, 8 per 11 segment fins
Nq3 ps3 s3b upc vdd pmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3 up switch, on at code >= 3 (s3b low); 12 fins lvt, 8 per 11 segment fins
Nq4 ps4 t2b upc vdd pmos_lvt l=20n nfin=15 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4 up switch, gate t2b (not trim2); 15 fins lvt, 8 per 11 segment fins
Nq5 ps5 s5b upc vdd pmos_lvt l=20n nfin=17 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5 up switch, on at code >= 5 (s5b low); 17 fins lvt, 8 per 11 segment fins
Nq6 ps6 s6b upc vdd pmos_lvt l=20n nfin=22 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6 up switch, on at code >= 6 (s6b low); 22 fins lvt, 8 per 11 segment fins
Nq7 ps7 s7b upc vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7 up switch, on at code >= 7 (s7b low); 28 fins lvt, 8 per 11 segment fins
* STEERING: TO OUT, ELSE THE DUMP NODE X
Nsp_o upc upb out vdd pmos_slvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ slvt for a low drop at 86 to 390 uA (codes 0 to 7)
Nsp_d upc up x vdd pmos_slvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ dump into x while up is low; 24 fins as Nsp_o: same drop on and off
Nsn_o dnc dn out vss nmos_slvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ dn switch to out: slvt, 24 fins as Nsp_o for a low drop at full current
Nsn_d dnc dnb x vss nmos_slvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ dump into x while dn is low (gate dnb); 24 fins as Nsn_o
* DUMP-NODE HOLDER
* Gated by en (R37): in standby x floats on Cx where the leakage puts it; back within 5 mV 1.4 to 7.8 ns after en rises.
Nxh_h xhp enb vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ holder's header, off in standby; 64 fins: the holder runs near weak inversion, so its drop must stay under a mV (Z_x +5 %, x within 1 mV); rvt for the lowest off leakage
Nxh_p x x xhp vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ absorbs the up/dn difference
Nxh_n x x xhn vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ holder, nmos half: with Nxh_p (input = output) holds x near vdd/2
Nxh_f xhn en vss vss nmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ holder's footer, off in standby; 64 fins as Nxh_h, so the two drops cancel in x's level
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
Cw_vbq vbq vss {0.15f*wire_scale}
Cw_dnc dnc vss {0.15f*wire_scale}
Cw_upc upc vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_xhp xhp vss {0.15f*wire_scale}
Cw_xhn xhn vss {0.15f*wire_scale}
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
.ends cp_prop
