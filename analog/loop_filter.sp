* loop_filter -- dual-path loop filter with isolating and forcing T-switches (transistor view)
* iso high opens C_i from the integral pump; frc 00 off, 01 vl, 10 vm, 11 vh.
.subckt loop_filter icp vint hold vprop vl vm vh vpb iso frc1 frc0 vdd vss
Ci vint vss {5p*c_spread}   $ C_i: with I_i/I_p it sets the integral zero near w_c/4
Rp vprop vpb {5k*r_spread}   $ R_p: I_p*R_p sets the proportional gain
Cp vprop vpb {0.4p*c_spread}   $ 1/(R_p C_p) near 8 w_c
* CONTROL: ISOB AND THE FRC DECODE
Niiso_p isob iso vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ isob = not iso, gates the iso T-switch; minimum: static control
Niiso_n isob iso vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ isob inverter, nmos half; minimum: static control
Nif1_p f1b frc1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f1b = not frc1; minimum: static frc decode
Nif1_n f1b frc1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f1b inverter, nmos half; minimum: static frc decode
Nif0_p f0b frc0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f0b = not frc0; minimum: static frc decode
Nif0_n f0b frc0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ f0b inverter, nmos half; minimum: static frc decode
Nnl_pa nl_m frc1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ sl = nor(frc1, f0b), frc = 01: pull-up series; 2 fins for the stack
Nnl_pb sl f0b nl_m vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ sl NOR2 pull-up series, f0b; 2 fins for the stack
Nnl_na sl frc1 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ sl NOR2 pull-down, frc1; minimum: static decode
Nnl_nb sl f0b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ sl NOR2 pull-down, f0b; minimum: static decode
Nnm_pa nm_m f1b vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ sm = nor(f1b, frc0), frc = 10: pull-up series; 2 fins for the stack
Nnm_pb sm frc0 nm_m vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ sm NOR2 pull-up series, frc0; 2 fins for the stack
Nnm_na sm f1b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ sm NOR2 pull-down, f1b; minimum: static decode
Nnm_nb sm frc0 vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ sm NOR2 pull-down, frc0; minimum: static decode
Nnh_pa nh_m f1b vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ sh = nor(f1b, f0b), frc = 11: pull-up series; 2 fins for the stack
Nnh_pb sh f0b nh_m vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ sh NOR2 pull-up series, f0b; 2 fins for the stack
Nnh_na sh f1b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ sh NOR2 pull-down, f1b; minimum: static decode
Nnh_nb sh f0b vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ sh NOR2 pull-down, f0b; minimum: static decode
Nisl_p slb sl vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ slb = not sl: complement gate for the vl T-switch; minimum, static
Nisl_n slb sl vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ slb inverter, nmos half; minimum, static
Nism_p smb sm vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ smb = not sm: complement gate for the vm T-switch; minimum, static
Nism_n smb sm vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ smb inverter, nmos half; minimum, static
Nish_p shb sh vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ shb = not sh: complement gate for the vh T-switch; minimum, static
Nish_n shb sh vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ shb inverter, nmos half; minimum, static
* ISO T-SWITCH
Nta_n icp isob mi vss nmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ carries the integral pump (<= 30 uA): ~1.5 kOhm mid-rail
Nta_p icp iso mi vdd pmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ iso T-switch outer gate, pmos half: as Nta_n, for mid-rail levels
Ntb_n mi isob vint vss nmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ iso T-switch inner gate (vint side): 12 fins as Nta_n, in series with it
Ntb_p mi iso vint vdd pmos_rvt l=40n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ iso T-switch inner gate, pmos half: as Ntb_n, for mid-rail levels
Ntc_n mi iso hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tie to hold: leakage only
Ntc_p mi isob hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tie of mi to hold, pmos half (gate isob): leakage only, 2 fins
* FRC T-SWITCH TO VL
Nfla_n vl sl ml vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ forces 5 pF within ~0.1 us
Nfla_p vl slb ml vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ vl T-switch outer gate, pmos half: as Nfla_n, for mid-rail levels
Nflb_n ml sl vint vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ vl T-switch inner gate (vint side): 4 fins as Nfla_n, in series with it
Nflb_p ml slb vint vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ vl T-switch inner gate, pmos half: as Nflb_n
Nflc_n ml slb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tie of ml to hold while open (gate slb): leakage only, 2 fins
Nflc_p ml sl hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ tie of ml to hold, pmos half (gate sl): leakage only, 2 fins
* FRC T-SWITCH TO VM
* The vm force takes vpb, the vm tap behind the bias's follower: through the
* ladder's 17.5 kOhm tap C_i's charge lifted vm itself, and vint reached CLOSE
* 20 to 46 mV above vm (doc/failures.md, the loop 8). The vm pin only loads its wire.
Nfma_n vpb sm mm vss nmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ vm T-switch outer gate: 24 fins bring C_i within 1 mV of vpb in the 130 ns of PRESET at ss_cold
Nfma_p vpb smb mm vdd pmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ as Nfma_n (vm T-switch outer gate, pmos half)
Nfmb_n mm sm vint vss nmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ as Nfma_n (vm T-switch inner gate, vint side)
Nfmb_p mm smb vint vdd pmos_rvt l=40n nfin=24 delvtrand={sigvt*agauss(0,1,1)}  $ as Nfma_n (vm T-switch inner gate, pmos half)
Nfmc_n mm smb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nflc_n: tie of mm to hold while open, leakage only
Nfmc_p mm sm hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nflc_p (tie of mm to hold, pmos half)
* FRC T-SWITCH TO VH
Nfha_n vh sh mh vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Nfla_n: vh T-switch outer gate, forces 5 pF
Nfha_p vh shb mh vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Nfla_p (vh T-switch outer gate, pmos half)
Nfhb_n mh sh vint vss nmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Nflb_n (vh T-switch inner gate, vint side)
Nfhb_p mh shb vint vdd pmos_rvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Nflb_p (vh T-switch inner gate, pmos half)
Nfhc_n mh shb hold vss nmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nflc_n: tie of mh to hold while open, leakage only
Nfhc_p mh sh hold vdd pmos_rvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nflc_p (tie of mh to hold, pmos half)
* WIRE LOADS
Cw_icp icp vss {0.15f*wire_scale}
Cw_vint vint vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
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
