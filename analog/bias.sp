* bias -- ratiometric bias of the hokku-clock PLL (transistor view).
* Reference current I = vl/Rref = 0.39*vdd/(27.3k*r_spread): the same resistor
* kind as R_p, so I*R_p carries neither r_spread nor supply. An OTA forces the
* reference node onto the vl tap of the level ladder; PMOS mirrors source
* 10 uA into each pump's ib diode. vl/vm/vh come from a resistor ladder of the
* supply (0.39/0.50/0.61*vdd). vpb = vdd/2 is the vm tap buffered by a
* two-stage op-amp follower, decoupled by 10 pF: the proportional pump's mean
* current returns through R_p into vpb, and a divider point there (its first
* cut: 10k || 10k) added a slow pole to the proportional path that stretched
* the lock (doc/failures.md). The follower's low-frequency output resistance
* is a few tens of ohms against R_p = 5 kOhm; the 10 pF takes the pulses.
* en high = on; en low = reference, outputs and the vpb buffer off (ladder on).
* Budget 0.3 mW (tt): ladder 10 uA, ref + 2 outputs 30 uA, OTA 4 uA,
* vpb buffer about 27 uA.
.subckt bias en vl vm vh vpb ib_int ib_prop vdd vss
* level ladder, 70 kOhm total (10 uA), taps at 0.39/0.50/0.61 of vdd
Rl1 vss vl {27.3k*r_spread}
Rl2 vl vm {7.7k*r_spread}
Rl3 vm vh {7.7k*r_spread}
Rl4 vh vdd {27.3k*r_spread}
Cvl vl vss {0.2p*c_spread}   $ quiet the taps against switch kick-back
Cvm vm vss {0.2p*c_spread}
Cvh vh vss {0.2p*c_spread}
* vpb buffer: follower of vm (0.5 vdd). Stage 1: slvt NMOS pair, vpb on the
* mirror's diode side (so the two stages together feed back negatively), PMOS
* mirror load, out o1. Stage 2: PMOS common source into vpb against an NMOS
* sink of 20 uA. Miller capacitor o1-vpb with the 10 pF load: GBW ~ gm1/Cc
* ~ 4 MHz below the output pole gm2/Cpb ~ 9 MHz.
Npbb_p nbn vgp vdd vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ 1/3 of the 10 uA reference: 3.3 uA
Npbb_n nbn nbn vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NMOS bias diode for the buffer
Npb_t npt nbn vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ stage-1 tail, 3.3 uA
Npb_a pa1 vpb npt vss nmos_slvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ feedback input (diode side); slvt: tail headroom at vdd/2
Npb_b po1 vm npt vss nmos_slvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ reference input, the vm tap
Npb_la pa1 pa1 vdd vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ mirror diode
Npb_lb po1 pa1 vdd vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ mirror output
Npb_o vpb po1 vdd vdd pmos_rvt l=40n nfin=96 delvtrand={sigvt*agauss(0,1,1)}  $ stage 2: 48 x the mirror, ~80 uA at balance: gm2 ~ 2 mS
Npb_s vpb nbn vss vss nmos_rvt l=40n nfin=48 delvtrand={sigvt*agauss(0,1,1)}  $ stage-2 sink, 24 x the diode: 80 uA
Ccpb po1 vpb {0.5p*c_spread}   $ Miller compensation
Cpb vpb vss {10p*c_spread}     $ takes the pulse currents of C_p; the output pole
Npb_off po1 en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: stage 2 off (vgp is at vdd, the sink too)
* OTA tail bias: 2 uA from a PMOS diode into 150k, cut by en
Nbt_d vbt vbt vdd vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ diode, ~1 uA/fin
Rbt vbt nbt {150k*r_spread}
Nbt_s nbt en vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ en switch of the tail bias
Nbt_off vbt en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: tail gate to vdd
* OTA: slvt PMOS pair (input at vl = 0.27 V), NMOS mirror load; out = vgp
Ntail ntl vbt vdd vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ 2x diode -> ~4 uA tail
Nin1 na1 nref ntl vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ non-inverting (diode side): reference node
Nin2 vgp vl ntl vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ inverting: the vl tap
Nld1 na1 na1 vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ mirror load
Nld2 vgp na1 vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nld1 (mirror load, output side)
Ccomp vgp vdd {0.5p*c_spread}   $ dominant pole of the reference loop
Ngp_off vgp en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: mirrors off
* reference PMOS and its mirrors (l=40n for output resistance), 10 uA each
Nref nref vgp vdd vdd pmos_rvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ 10 uA into Rref
Rref nref vss {27.3k*r_spread}
Nout_i ib_int vgp vdd vdd pmos_rvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ 1:1 -> ib_int 10 uA
Nout_p ib_prop vgp vdd vdd pmos_rvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ 1:1 -> ib_prop 10 uA
* wire loads
Cw_en en vss {0.15f*wire_scale}
Cw_vl vl vss {0.15f*wire_scale}
Cw_vm vm vss {0.15f*wire_scale}
Cw_vh vh vss {0.15f*wire_scale}
Cw_vpb vpb vss {0.15f*wire_scale}
Cw_ib_int ib_int vss {0.15f*wire_scale}
Cw_ib_prop ib_prop vss {0.15f*wire_scale}
Cw_vbt vbt vss {0.15f*wire_scale}
Cw_nbt nbt vss {0.15f*wire_scale}
Cw_ntl ntl vss {0.15f*wire_scale}
Cw_na1 na1 vss {0.15f*wire_scale}
Cw_vgp vgp vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_nbn nbn vss {0.15f*wire_scale}
Cw_npt npt vss {0.15f*wire_scale}
Cw_pa1 pa1 vss {0.15f*wire_scale}
Cw_po1 po1 vss {0.15f*wire_scale}
.ends bias
