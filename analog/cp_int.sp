* cp_int -- integral charge pump with a replica branch held by an op-amp (transistor view)
.subckt cp_int up upb dn dnb en trim2 trim1 trim0 out vint hold ib vdd vss
* CONTROL INVERTERS
Nie_p enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en inverter (enb gates Nsp_e, Nsn_x, Nkp_n); minimum: static control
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
* NMOS REFERENCE
Nbd ib ib vss vss nmos_rvt l=40n nfin=57 delvtrand={sigvt*agauss(0,1,1)}  $ ib/57 a fin (0.18 uA), weak inversion: I_i0 = 0.75 ib; I_p/I_i near 10.5 keeps the zero below f_c/3 with R_p = C_i = 0.8
* DN SOURCES
Nn0 dnc ib vss vss nmos_rvt l=40n nfin=43 delvtrand={sigvt*agauss(0,1,1)}  $ base, I_i0; 43 fins as cp_prop's base, so both trims step alike
Nn1 ns1 ib vss vss nmos_rvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1: cumulative 53 fins, ideal 53.3 (43 x 1.24^1)
Nn2 ns2 ib vss vss nmos_rvt l=40n nfin=13 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2: cumulative 66 fins, ideal 66.1 (43 x 1.24^2)
Nn3 ns3 ib vss vss nmos_rvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3: cumulative 82 fins, ideal 82.0 (43 x 1.24^3)
Nn4 ns4 ib vss vss nmos_rvt l=40n nfin=20 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4: cumulative 102 fins, ideal 101.7 (43 x 1.24^4)
Nn5 ns5 ib vss vss nmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5: cumulative 126 fins, ideal 126.1 (43 x 1.24^5)
Nn6 ns6 ib vss vss nmos_rvt l=40n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6: cumulative 156 fins, ideal 156.3 (43 x 1.24^6)
Nn7 ns7 ib vss vss nmos_rvt l=40n nfin=38 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7: cumulative 194 fins, ideal 193.8 (43 x 1.24^7)
* UP SOURCES
* slvt: their low Vsg keeps vbp high enough for the OTA's NMOS pair.
Np0 upc vbp vdd vdd pmos_slvt l=40n nfin=43 delvtrand={sigvt*agauss(0,1,1)}  $ base, 43 fins as Nn0
Np1 ps1 vbp vdd vdd pmos_slvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1, up side: 10 fins as Nn1, slvt like the base
Np2 ps2 vbp vdd vdd pmos_slvt l=40n nfin=13 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2, up side: 13 fins as Nn2, slvt like the base
Np3 ps3 vbp vdd vdd pmos_slvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3, up side: 16 fins as Nn3, slvt like the base
Np4 ps4 vbp vdd vdd pmos_slvt l=40n nfin=20 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4, up side: 20 fins as Nn4, slvt like the base
Np5 ps5 vbp vdd vdd pmos_slvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5, up side: 24 fins as Nn5, slvt like the base
Np6 ps6 vbp vdd vdd pmos_slvt l=40n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6, up side: 30 fins as Nn6, slvt like the base
Np7 ps7 vbp vdd vdd pmos_slvt l=40n nfin=38 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7, up side: 38 fins as Nn7, slvt like the base
* SEGMENT SWITCHES, ONE IN EACH SEGMENT'S DRAIN
Nk1 ns1 s1 dnc vss nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1 switch, on at code >= 1 (s1); 3 fins lvt: drop < 5 mV
Nk2 ns2 s2 dnc vss nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2 switch, on at code >= 2 (s2); 3 fins lvt: drop < 5 mV
Nk3 ns3 s3 dnc vss nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3 switch, on at code >= 3 (s3); 3 fins lvt: drop < 5 mV
Nk4 ns4 trim2 dnc vss nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4 switch, gate trim2 (code >= 4 is trim2); 3 fins lvt: drop < 5 mV
Nk5 ns5 s5 dnc vss nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5 switch, on at code >= 5 (s5); 4 fins lvt, at least a fin for each 7 segment fins, as 3 fins served the old 21-fin segment
Nk6 ns6 s6 dnc vss nmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6 switch, on at code >= 6 (s6); 5 fins lvt, at least a fin for each 7 segment fins, as 3 fins served the old 21-fin segment
Nk7 ns7 s7 dnc vss nmos_lvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7 switch, on at code >= 7 (s7); 6 fins lvt, at least a fin for each 7 segment fins, as 3 fins served the old 21-fin segment
Nq1 ps1 s1b upc vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 1 up switch, on at code >= 1 (s1b low); 3 fins lvt as Nk1
Nq2 ps2 s2b upc vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 2 up switch, on at code >= 2 (s2b low); 3 fins lvt as Nk2
Nq3 ps3 s3b upc vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 3 up switch, on at code >= 3 (s3b low); 3 fins lvt as Nk3
Nq4 ps4 t2b upc vdd pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ segment 4 up switch, gate t2b (not trim2); 3 fins lvt as Nk4
Nq5 ps5 s5b upc vdd pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ segment 5 up switch, on at code >= 5 (s5b low); 4 fins lvt as Nk5
Nq6 ps6 s6b upc vdd pmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ segment 6 up switch, on at code >= 6 (s6b low); 5 fins lvt as Nk6
Nq7 ps7 s7b upc vdd pmos_lvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ segment 7 up switch, on at code >= 7 (s7b low); 6 fins lvt as Nk7
* STEERING: TO OUT, ELSE INTO HOLD
Nsp_o upc upb pmo vdd pmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ lvt, 12 fins: 11 to 30 uA (codes 0 to 7) at a few mV, headroom for out = vdd - 0.2 at ss
Nsp_e pmo enb out vdd pmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ en series switch
Nsp_d upc up hold vdd pmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ dump into hold
Nsp_x upc en hold vdd pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ en low: dump
Nsn_o dnc dn nmo vss nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ dn switch to out
Nsn_e nmo en out vss nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ en series switch, dn side; 8 fins as Nsn_o
Nsn_d dnc dnb hold vss nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ dump into hold while dn is low (gate dnb); 8 fins as Nsn_o
Nsn_x dnc enb hold vss nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ en low: dump (gate enb); 2 fins as Nsp_x, static
* PARK
* With en low, out sits on hold (= vint) rather than floating behind the open
* iso switch, so closing iso on wake shares no charge with C_i.
Nkp_n out enb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ park TG, on while en is low
Nkp_p out en hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ park TG, on while en is low
* REPLICA: HALF-SIZE BASE SOURCES AND ON-SWITCHES MEETING AT HOLD
Npr rp vbp vdd vdd pmos_slvt l=40n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ half of the base
Nrp1 rp vss rp2 vdd pmos_lvt l=20n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ copies Nsp_o (on), same uA/fin at code 4
Nrp2 rp2 vss hold vdd pmos_lvt l=20n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ copies Nsp_e (on)
Nnr rn ib vss vss nmos_rvt l=40n nfin=30 delvtrand={sigvt*agauss(0,1,1)}  $ replica dn source: half of the 60-fin base, gate ib
Nrn1 rn vdd rn2 vss nmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ copies Nsn_o (on)
Nrn2 rn2 vdd hold vss nmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ copies Nsn_e (on); 5 fins as Nrn1
Chold hold vss {0.2p*c_spread}   $ absorbs one-sided pulses' dumped charge: straight to vss, so hold keeps it at the pulse edges
* Hold loop: hold -> OTA -> vbp -> replica's PMOS -> hold, two integrators (Ccomp, C_hold).
* Cff is its zero: a proportional path from hold to vbp beside the OTA, so above
* gm_ota/(2 pi Cff) (under 2 MHz at tt, as 84 deg at 17 MHz says) the loop is one integrator,
* gm_replica Cff/((Ccomp + Cff) C_hold), crossing near 17 MHz with 84 deg at tt.
* No resistor: the OTA's noise above the crossover still falls on Ccomp + Cff,
* and C_hold stays on hold at the pulse edges.
Cff hold vbp {1p*c_spread}   $ feed-forward zero of the hold loop; 1 pF with the 3-fin tail puts the zero a decade under the crossover (peak under 1 dB)
* OTA: HOLD (+) AGAINST VINT (-), OUTPUT VBP
* At vint = 0.2 V the tail drops into triode; that lowers the OTA's current,
* not its gain (the pair is in weak inversion).
Nont ont ib vss vss nmos_rvt l=40n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ tail about 0.5 uA (3/57 of ib): half the OTA's gm of a 6-fin tail puts Cff's zero an octave lower
Non1 na hold ont vss nmos_slvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ non-inverting input
Non2 vbp vint ont vss nmos_slvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ inverting input: vint, gate only
Nonl1 na na vdd vdd pmos_slvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ mirror load
Nonl2 vbp na vdd vdd pmos_slvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nonl1 (mirror load, output side)
Ccomp vbp vdd {1p*c_spread}   $ dominant pole of the hold loop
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
Cw_vint vint vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_ib ib vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_dnc dnc vss {0.15f*wire_scale}
Cw_ns1 ns1 vss {0.15f*wire_scale}
Cw_ns2 ns2 vss {0.15f*wire_scale}
Cw_ns3 ns3 vss {0.15f*wire_scale}
Cw_ns4 ns4 vss {0.15f*wire_scale}
Cw_ns5 ns5 vss {0.15f*wire_scale}
Cw_ns6 ns6 vss {0.15f*wire_scale}
Cw_ns7 ns7 vss {0.15f*wire_scale}
Cw_upc upc vss {0.15f*wire_scale}
Cw_ps1 ps1 vss {0.15f*wire_scale}
Cw_ps2 ps2 vss {0.15f*wire_scale}
Cw_ps3 ps3 vss {0.15f*wire_scale}
Cw_ps4 ps4 vss {0.15f*wire_scale}
Cw_ps5 ps5 vss {0.15f*wire_scale}
Cw_ps6 ps6 vss {0.15f*wire_scale}
Cw_ps7 ps7 vss {0.15f*wire_scale}
Cw_pmo pmo vss {0.15f*wire_scale}
Cw_nmo nmo vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rp2 rp2 vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_rn2 rn2 vss {0.15f*wire_scale}
Cw_ont ont vss {0.15f*wire_scale}
Cw_na na vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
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
.ends cp_int
