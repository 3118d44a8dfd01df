* hokku-clock: the whole PLL IP (a level above the leaf blocks; benches .include it).
* Integer-N dual-path charge-pump PLL: 400 MHz reference in, 2.4 to 4.0 GHz out on
* eight 40 fF phase lines ph0..ph7. The control inputs are the logic's static levels
* (architecture, "Digital interface"); fdiv goes back to the logic's Gray counter.
*
* Blocks: bias -> pumps; pfd -> cp_int (through iso onto C_i = vint) and cp_prop
* (into R_p||C_p at vprop); ring (vint, vprop, band b4..b0) -> 8 phase_buf -> 40 fF
* lines; divider clocked from phase line 0 through a tap, with equal dummy taps on
* lines 1..7 so that every line carries the same load (review fix F6).
.subckt pll ref b4 b3 b2 b1 b0 trim2 trim1 trim0 nc3 a1 a0 run ring_en pfd_en
+ cpi_en cpp_en iso frc1 frc0 bias_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fdiv vdd vss

Xbias bias_en vl vm vh vpb ib_int ib_prop vdd vss bias
Xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
Xcpi up upb dn dnb cpi_en trim2 trim1 trim0 icp vint hold ib_int vdd vss cp_int
Xcpp up upb dn dnb cpp_en trim2 trim1 trim0 pcp ib_prop vdd vss cp_prop
Xlf icp vint hold pcp vprop vl vm vh vpb iso frc1 frc0 vdd vss loop_filter
Xring vint vprop ring_en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring

* Phase buffers, each driving its 40 fF phase line (ideal C, passive spread).
Xb0 p0 ph0 vdd vss phase_buf
Xb1 p1 ph1 vdd vss phase_buf
Xb2 p2 ph2 vdd vss phase_buf
Xb3 p3 ph3 vdd vss phase_buf
Xb4 p4 ph4 vdd vss phase_buf
Xb5 p5 ph5 vdd vss phase_buf
Xb6 p6 ph6 vdd vss phase_buf
Xb7 p7 ph7 vdd vss phase_buf
Cl0 ph0 vss {40f*c_spread}
Cl1 ph1 vss {40f*c_spread}
Cl2 ph2 vss {40f*c_spread}
Cl3 ph3 vss {40f*c_spread}
Cl4 ph4 vss {40f*c_spread}
Cl5 ph5 vss {40f*c_spread}
Cl6 ph6 vss {40f*c_spread}
Cl7 ph7 vss {40f*c_spread}

* Divider tap (F6): two minimum inverters on every phase line; only line 0's tap
* drives the divider, the other seven are dummies loaded as that one is by the
* divider's clock input (about one prescaler clock gate, modelled as 0.3 fF more).
* 1 fin each: the smallest load on the line; two stages restore the edge.
Ntpn0 t0 ph0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)} $ tap, first stage
Ntpp0 t0 ph0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)} $ tap, first stage
Ntsn0 dck t0 vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)} $ drives the prescaler clock gates
Ntsp0 dck t0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)} $ drives the prescaler clock gates
Xtap1 ph1 vdd vss dummy_tap
Xtap2 ph2 vdd vss dummy_tap
Xtap3 ph3 vdd vss dummy_tap
Xtap4 ph4 vdd vss dummy_tap
Xtap5 ph5 vdd vss dummy_tap
Xtap6 ph6 vdd vss dummy_tap
Xtap7 ph7 vdd vss dummy_tap

Xdiv dck nc3 a1 a0 run fdiv vdd vss divider

* Wire loads on every net of this level.
Cw_ref ref vss {0.15f*wire_scale}
Cw_fdiv fdiv vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_icp icp vss {0.15f*wire_scale}
Cw_pcp pcp vss {0.15f*wire_scale}
Cw_vint vint vss {0.15f*wire_scale}
Cw_vprop vprop vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_vl vl vss {0.15f*wire_scale}
Cw_vm vm vss {0.15f*wire_scale}
Cw_vh vh vss {0.15f*wire_scale}
Cw_vpb vpb vss {0.15f*wire_scale}
Cw_ib_int ib_int vss {0.15f*wire_scale}
Cw_ib_prop ib_prop vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_p4 p4 vss {0.15f*wire_scale}
Cw_p5 p5 vss {0.15f*wire_scale}
Cw_p6 p6 vss {0.15f*wire_scale}
Cw_p7 p7 vss {0.15f*wire_scale}
Cw_t0 t0 vss {0.15f*wire_scale}
Cw_dck dck vss {0.15f*wire_scale}

.ends pll

* The dummy tap: the same two inverters as line 0's tap, the second one loaded
* by 0.3 fF in place of the divider's clock input.
.subckt dummy_tap in vdd vss
Nn1 t in vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)} $ as tap line 0
Np1 t in vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)} $ as tap line 0
Nn2 o t vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)} $ as tap line 0
Np2 o t vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)} $ as tap line 0
Cd o vss 0.3f $ stands for the divider's clock input; a wire-like load, no spread
Cw_t t vss {0.15f*wire_scale}
Cw_o o vss {0.15f*wire_scale}
.ends dummy_tap
