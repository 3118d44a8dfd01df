* bias -- ratiometric bias: levels vl vm vh, vpb and the pumps' reference currents (transistor view)
* vpb is the vm tap behind an op-amp follower, not a divider point: the
* proportional pump's mean current returns through R_p into vpb.
.subckt bias en vl vm vh vpb ib_int ib_prop vdd vss
* LEVEL LADDER
Rl1 vss vl {27.3k*r_spread}
Rl2 vl vm {7.7k*r_spread}
Rl3 vm vh {7.7k*r_spread}
Rl4 vh vdd {27.3k*r_spread}
Cvl vl vss {0.2p*c_spread}   $ quiet the taps against switch kick-back
Cvm vm vss {0.2p*c_spread}
Cvh vh vss {0.2p*c_spread}
* VPB FOLLOWER
* vpb goes to the mirror's diode side of stage 1, so that the two stages
* together feed back negatively.
Npbb_p nbn vgp vdd vdd pmos_rvt l=40n nfin=7 delvtrand={sigvt*agauss(0,1,1)}  $ 7/20 of the 10 uA reference: 3.5 uA, as 2 of 6 fins gave before
Npbb_n nbn nbn vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NMOS bias diode for the buffer
Npb_t npt nbn vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ stage-1 tail, 3.5 uA
Npb_a pa1 vpb npt vss nmos_slvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ feedback input (diode side); slvt: tail headroom at vdd/2
Npb_b po1 vm npt vss nmos_slvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ reference input, the vm tap
Npb_la pa1 pa1 vdd vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ mirror diode
Npb_lb po1 pa1 vdd vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ mirror output
Npb_o vpb po1 vdd vdd pmos_rvt l=40n nfin=96 delvtrand={sigvt*agauss(0,1,1)}  $ stage 2: 48 x the mirror, ~80 uA at balance: gm2 ~ 2 mS
Npb_s vpb nbn vss vss nmos_rvt l=40n nfin=48 delvtrand={sigvt*agauss(0,1,1)}  $ stage-2 sink, 24 x the diode: 80 uA
Ccpb po1 vpb {0.5p*c_spread}   $ Miller compensation
Cpb vpb vss {10p*c_spread}     $ takes the pulse currents of C_p; the output pole
Npb_off po1 en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: stage 2 off (vgp is at vdd, the sink too)
* REFERENCE OTA
Rbt vdd nbx {150k*r_spread}
Nbt_s nbx en nbt vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ en switch of the tail bias; passes ~0.3 V with its gate at vdd
Nbt_d nbt nbt vss vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tail diode
* An NMOS pair keeps every device saturated; with a PMOS pair the input device
* on the output side had 64 mV across it at ff_hot.
Ntail ntl nbt vss vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ 2x the diode: ~5 uA tail
Nin1 oa nref ntl vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ non-inverting (diode side): reference node
Nin2 vgp vm ntl vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ inverting: the vm tap; 4 fins as Nin1
Nld1 oa oa vdd vdd pmos_rvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ load diode at Nref's uA/fin (5 fins, 0.5 uA), so oa sits near vgp: offset -0.1 to -1 mV
Nld2 vgp oa vdd vdd pmos_rvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ as Nld1 (mirror load, output side)
Ccomp vgp vdd {0.5p*c_spread}   $ dominant pole of the reference loop
Ngp_off vgp en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ en low: mirrors off
* REFERENCE AND MIRRORS
Nref nref vgp vdd vdd pmos_rvt l=40n nfin=20 delvtrand={sigvt*agauss(0,1,1)}  $ 10 uA into Rref; 20 fins so that ib_prop can be 19/20 of it
Rref nref vss {35k*r_spread}   $ 10 uA = vm/Rref, the kind of R_p: I*R_p carries neither spread nor supply
Nout_i ib_int vgp vdd vdd pmos_rvt l=40n nfin=20 delvtrand={sigvt*agauss(0,1,1)}  $ 1:1 -> ib_int 10 uA
Nout_p ib_prop vgp vdd vdd pmos_rvt l=40n nfin=19 delvtrand={sigvt*agauss(0,1,1)}  $ 19:20 -> ib_prop 9.5 uA: cp_prop's 12 ib gives I_p0 = 113 uA as before (G_P 0.809)
* WIRE LOADS
Cw_en en vss {0.15f*wire_scale}
Cw_vl vl vss {0.15f*wire_scale}
Cw_vm vm vss {0.15f*wire_scale}
Cw_vh vh vss {0.15f*wire_scale}
Cw_vpb vpb vss {0.15f*wire_scale}
Cw_ib_int ib_int vss {0.15f*wire_scale}
Cw_ib_prop ib_prop vss {0.15f*wire_scale}
Cw_nbx nbx vss {0.15f*wire_scale}
Cw_nbt nbt vss {0.15f*wire_scale}
Cw_ntl ntl vss {0.15f*wire_scale}
Cw_oa oa vss {0.15f*wire_scale}
Cw_vgp vgp vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_nbn nbn vss {0.15f*wire_scale}
Cw_npt npt vss {0.15f*wire_scale}
Cw_pa1 pa1 vss {0.15f*wire_scale}
Cw_po1 po1 vss {0.15f*wire_scale}
.ends bias
