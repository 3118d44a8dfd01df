* loop_filter -- dual-path loop filter with isolating and forcing T-switches
* (transistor view). C_i = 5 pF from vint to vss; R_p = 5k and C_p = 0.4 pF
* in parallel from vprop to vpb (1/(R_p C_p) = 500 Mrad/s, 8 w_c); pcp (the
* proportional pump output) joins vprop through the 0 V probe Vpcp.
* iso (high = open) and frc[1:0] (00 none, 01 vl, 10 vm, 11 vh) are T-switches:
* two series transmission gates whose middle node, while open, is tied to
* hold (= vint, driven by the cp_int op-amp) by a third gate, so the gate next
* to vint sees ~0 V and leaks ~nothing (F3). rvt at l = 40n (2 L_min) for low
* leakage; both polarities because every level sits mid-supply. The frc
* decode is three NOR2 gates. No budget of its own (static; gates only).
.subckt loop_filter icp vint hold pcp vprop vl vm vh vpb iso frc1 frc0 vdd vss
Ci vint vss {5p*c_spread}
Vpcp pcp vprop 0   $ current probe of the proportional pump
Rp vprop vpb {5k*r_spread}
Cp vprop vpb {0.4p*c_spread}
* ---- control: isob, and the frc decode (sl = 01, sm = 10, sh = 11)
Niiso_p isob iso vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Niiso_n isob iso vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nif1_p f1b frc1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nif1_n f1b frc1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nif0_p f0b frc0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nif0_n f0b frc0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnl_pa nl_m frc1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnl_pb sl f0b nl_m vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnl_na sl frc1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnl_nb sl f0b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnm_pa nm_m f1b vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnm_pb sm frc0 nm_m vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnm_na sm f1b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnm_nb sm frc0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnh_pa nh_m f1b vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnh_pb sh f0b nh_m vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnh_na sh f1b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnh_nb sh f0b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nisl_p slb sl vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nisl_n slb sl vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nism_p smb sm vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nism_n smb sm vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nish_p shb sh vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nish_n shb sh vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* ---- iso T-switch: icp - mi - vint, closed when iso is low; mi to hold when open
Nta_n icp isob mi vss nmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ carries the integral pump (<= 30 uA): ~1.5 kOhm mid-rail
Nta_p icp iso mi vdd pmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}
Ntb_n mi isob vint vss nmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}
Ntb_p mi iso vint vdd pmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}
Ntc_n mi iso hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tie to hold: leakage only
Ntc_p mi isob hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* ---- frc T-switch to vl
Nfla_n vl sl ml vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ forces 5 pF within ~0.1 us
Nfla_p vl slb ml vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nflb_n ml sl vint vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nflb_p ml slb vint vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nflc_n ml slb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nflc_p ml sl hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* ---- frc T-switch to vm
Nfma_n vm sm mm vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfma_p vm smb mm vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfmb_n mm sm vint vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfmb_p mm smb vint vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfmc_n mm smb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfmc_p mm sm hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* ---- frc T-switch to vh
Nfha_n vh sh mh vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfha_p vh shb mh vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfhb_n mh sh vint vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfhb_p mh shb vint vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nfhc_n mh shb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfhc_p mh sh hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* ---- wire loads
Cw_icp icp vss {0.15f*wire_scale}
Cw_vint vint vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_pcp pcp vss {0.15f*wire_scale}
Cw_vprop vprop vss {0.15f*wire_scale}
Cw_vl vl vss {0.15f*wire_scale}
Cw_vm vm vss {0.15f*wire_scale}
Cw_vh vh vss {0.15f*wire_scale}
Cw_vpb vpb vss {0.15f*wire_scale}
Cw_iso iso vss {0.15f*wire_scale}
Cw_frc1 frc1 vss {0.15f*wire_scale}
Cw_frc0 frc0 vss {0.15f*wire_scale}
Cw_isob isob vss {0.15f*wire_scale}
Cw_f1b f1b vss {0.15f*wire_scale}
Cw_f0b f0b vss {0.15f*wire_scale}
Cw_sl sl vss {0.15f*wire_scale}
Cw_sm sm vss {0.15f*wire_scale}
Cw_sh sh vss {0.15f*wire_scale}
Cw_slb slb vss {0.15f*wire_scale}
Cw_smb smb vss {0.15f*wire_scale}
Cw_shb shb vss {0.15f*wire_scale}
Cw_nl_m nl_m vss {0.15f*wire_scale}
Cw_nm_m nm_m vss {0.15f*wire_scale}
Cw_nh_m nh_m vss {0.15f*wire_scale}
Cw_mi mi vss {0.15f*wire_scale}
Cw_ml ml vss {0.15f*wire_scale}
Cw_mm mm vss {0.15f*wire_scale}
Cw_mh mh vss {0.15f*wire_scale}
.ends loop_filter
