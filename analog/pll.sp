* pll -- the whole PLL level: leaf blocks, phase_out and the divider
.subckt pll ref b4 b3 b2 b1 b0 trim2 trim1 trim0 nc3 a1 a0 run ring_en pfd_en
+ cpi_en cpp_en iso frc1 frc0 bias_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fdiv vdd vss

Xbias bias_en vl vm vh vpb ib_int ib_prop vdd vss bias
Xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
Xcpi up upb dn dnb cpi_en trim2 trim1 trim0 icp vint hold ib_int vdd vss cp_int
Xcpp up upb dn dnb cpp_en trim2 trim1 trim0 vprop ib_prop vdd vss cp_prop
Xlf icp vint hold vprop vl vm vh vpb iso frc1 frc0 vdd vss loop_filter
Xout vint vprop ring_en b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dck vdd vss phase_out

Xdiv dck nc3 a1 a0 run fdiv vdd vss divider

* Wire loads on every net of this level.
Cw_ref ref vss {0.15f*wire_scale}
Cw_fdiv fdiv vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_icp icp vss {0.15f*wire_scale}
Cw_vint vint vss {0.15f*wire_scale}
Cw_vprop vprop vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_vl vl vss {0.15f*wire_scale}
Cw_vm vm vss {0.15f*wire_scale}
Cw_vh vh vss {0.15f*wire_scale}
Cw_vpb vpb vss {0.15f*wire_scale}
Cw_ib_int ib_int vss {0.15f*wire_scale}
Cw_ib_prop ib_prop vss {0.15f*wire_scale}
Cw_dck dck vss {0.15f*wire_scale}

.ends pll

* Ring, phase buffers, 40 fF phase lines and the divider tap (F6). The ring and
* phases benches instantiate this same block.
.subckt phase_out vint vprop en b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dck vdd vss
Xring vint vprop en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
* each line driven by three buffers from the ring outputs either side
* of its own: the line's edge is their average, so each buffer's offset counts a third
Xb0a p7 ph0 vdd vss phase_buf
Xb0b p0 ph0 vdd vss phase_buf
Xb0c p1 ph0 vdd vss phase_buf
Xb1a p0 ph1 vdd vss phase_buf
Xb1b p1 ph1 vdd vss phase_buf
Xb1c p2 ph1 vdd vss phase_buf
Xb2a p1 ph2 vdd vss phase_buf
Xb2b p2 ph2 vdd vss phase_buf
Xb2c p3 ph2 vdd vss phase_buf
Xb3a p2 ph3 vdd vss phase_buf
Xb3b p3 ph3 vdd vss phase_buf
Xb3c p4 ph3 vdd vss phase_buf
Xb4a p3 ph4 vdd vss phase_buf
Xb4b p4 ph4 vdd vss phase_buf
Xb4c p5 ph4 vdd vss phase_buf
Xb5a p4 ph5 vdd vss phase_buf
Xb5b p5 ph5 vdd vss phase_buf
Xb5c p6 ph5 vdd vss phase_buf
Xb6a p5 ph6 vdd vss phase_buf
Xb6b p6 ph6 vdd vss phase_buf
Xb6c p7 ph6 vdd vss phase_buf
Xb7a p6 ph7 vdd vss phase_buf
Xb7b p7 ph7 vdd vss phase_buf
Xb7c p0 ph7 vdd vss phase_buf
Cl0 ph0 vss {40f*c_spread}
Cl1 ph1 vss {40f*c_spread}
Cl2 ph2 vss {40f*c_spread}
Cl3 ph3 vss {40f*c_spread}
Cl4 ph4 vss {40f*c_spread}
Cl5 ph5 vss {40f*c_spread}
Cl6 ph6 vss {40f*c_spread}
Cl7 ph7 vss {40f*c_spread}
* divider tap on line 0, equal dummy taps on the other seven
Xtap0 ph0 dck vdd vss phase_tap
Xtap1 ph1 vdd vss dummy_tap
Xtap2 ph2 vdd vss dummy_tap
Xtap3 ph3 vdd vss dummy_tap
Xtap4 ph4 vdd vss dummy_tap
Xtap5 ph5 vdd vss dummy_tap
Xtap6 ph6 vdd vss dummy_tap
Xtap7 ph7 vdd vss dummy_tap
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_p4 p4 vss {0.15f*wire_scale}
Cw_p5 p5 vss {0.15f*wire_scale}
Cw_p6 p6 vss {0.15f*wire_scale}
Cw_p7 p7 vss {0.15f*wire_scale}
.ends phase_out

* Tap: two small inverters, the least load on the line that still restores the edge.
.subckt phase_tap in out vdd vss
Nn1 t in vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)} $ 1 fin: least load on the line
Np1 t in vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)} $ 1 fin as Nn1: least load on the line
Nn2 out t vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)} $ drives the prescaler's clock gates
Np2 out t vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)} $ 2 fins as Nn2, for equal rise and fall into the clock gates
Cw_t t vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends phase_tap

* Dummy tap: the tap loaded by 0.3 fF in place of the divider's clock input
* (about one prescaler clock gate; a wire-like load, no spread).
.subckt dummy_tap in vdd vss
Xt in o vdd vss phase_tap
Cd o vss 0.3f
.ends dummy_tap
