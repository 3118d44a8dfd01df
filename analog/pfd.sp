* pfd -- tri-state phase-frequency detector (transistor view)
.subckt pfd ref fb en up upb dn dnb vdd vss
* CLOCK GATES: CK = REF AND EN, THE SAME FOR FB
Ngr_p1 ckrb ref vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NAND2 ref,en
Ngr_p2 ckrb en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NAND2 pull-up on en; 2 fins, the same gate as on fb: no ref-to-fb skew
Ngr_n1 ckrb ref ngr vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NAND2 series pull-down, ref: sets the ref-rise-to-ckr delay; 2 fins
Ngr_n2 ngr en vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NAND2 series pull-down, en: in the ref-rise-to-ckr path; 2 fins as Ngr_n1
Nir_p ckr ckrb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ drives 3 gates of the flop
Nir_n ckr ckrb vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ ckr inverter, nmos half: with Nir_p drives the up flop's 3 clock gates
Ngf_p1 ckfb fb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ NAND2 fb,en
Ngf_p2 ckfb en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngr_p2 (matched clock gate, fb side)
Ngf_n1 ckfb fb ngf vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngr_n1 (matched clock gate, fb side)
Ngf_n2 ngf en vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngr_n2 (matched clock gate, fb side)
Nif_p ckf ckfb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ as Nir_p: ckf drives the dn flop's 3 clock gates
Nif_n ckf ckfb vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nir_n (matched clock inverter, fb side)
* UP FLIP-FLOP
Nu_pc yu ckr vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ precharge; l=40n: little leak onto a low y
Nu_nr yu rstu bu vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ reset discharges y while ck high
Nu_nc bu ckr vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ ck foot of the reset stack: reset acts on y only while ck is high
Nu_ky yu qbu vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ weak keeper of a high y while q = 1
Nu_p4 qbu yu vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ y low -> qb high (reset)
Nu_n4 qbu ckr cu vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ evaluate on ck rise
Nu_n5 cu yu vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ evaluate stack, y side: 3 fins as Nu_n4 (2-high, overrides keeper Nu_kq)
Nu_pr qbu rstbu vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ reset while ck low
Nu_kq qbu qu vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ weak keeper of a high qb
Nu_ip qu qbu vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ q inverter, pmos: 2 fins drive the reset NAND, the up buffer and the TG
Nu_in qu qbu vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ q inverter, nmos half: as Nu_ip
* DN FLIP-FLOP
Nd_pc yd ckf vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_pc (dn flop): precharge of yd while ckf is low
Nd_nr yd rstd bd vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_nr (dn flop): reset discharges yd while ckf is high
Nd_nc bd ckf vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_nc (dn flop): ck foot of the reset stack
Nd_ky yd qbd vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_ky (dn flop): weak keeper of a high yd while qd = 1
Nd_p4 qbd yd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_p4 (dn flop): yd low -> qbd high
Nd_n4 qbd ckf cd vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_n4 (dn flop): evaluate on the ckf rise
Nd_n5 cd yd vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_n5 (dn flop): evaluate stack, yd side
Nd_pr qbd rstbd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_pr (dn flop): reset while ckf is low
Nd_kq qbd qd vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_kq (dn flop): weak keeper of a high qbd
Nd_ip qd qbd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_ip (dn flop): qd inverter
Nd_in qd qbd vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nu_in (dn flop): qd inverter, nmos half
* RESET: RSTBD = NOT (QU AND QD OR NOT EN), ONE AOI21, THEN ONE INVERTER A FLOP
* The reset path is as short as the pumps allow: their charge reaches its
* line from a pulse of about 50 ps at ss_hot (cp_int's dn side), and the
* shortest pulse at ss_hot is no shorter than that.
* en rises while ref, and often fb, are high, so the clock gates give both
* flops an edge: enb is three slow inverters from en, and the reset holds
* until that edge has passed, so the first pulse comes from the next edges.
Nen1_p en1 en vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ enable delay, first stage; 2 L_min, minimum: slow on purpose
Nen1_n en1 en vss vss nmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nen2_p en2 en1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ enable delay, second stage
Nen2_n en2 en1 vss vss nmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nen_p enb en2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ enb, the AOI's third input, three stages after en
Nen_n enb en2 vss vss nmos_rvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nr_na rstbd qu nr1 vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ AOI21 series pull-down, qu: 3 fins pull rstbd (6 gates and the TG) down fast
Nr_nb nr1 qd vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ AOI21 series pull-down, qd; 3 fins as Nr_na
Nr_nc rstbd enb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ AOI21 pull-down, enb: en low holds the reset; minimum, static
Nr_pc pr1 enb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ AOI21 pull-up series, enb: 3 fins as the pair it feeds
Nr_pa rstbd qu pr1 vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ AOI21 pull-up, qu: releases the reset when qu falls; 3 fins
Nr_pb rstbd qd pr1 vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ AOI21 pull-up, qd; 3 fins as Nr_pa
* The up flop's reset passes one always-on TG, so up ends a few ps after dn.
* That offsets the pumps' own net dn charge at zero phase error.
Ntr_n rstbu vdd rstbd vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ delay TG of the up reset
Ntr_p rstbu vss rstbd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ delay TG of the up reset, pmos half: always on (gate vss)
Nd4u_p rstu rstbu vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ y discharge
Nd4u_n rstu rstbu vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ reset inverter (up), nmos half: rstu to Nu_nr; minimum, one gate load
Nd4d_p rstd rstbd vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ reset inverter (dn): rstd to Nd_nr; minimum, one gate load
Nd4d_n rstd rstbd vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ reset inverter (dn), nmos half; minimum, one gate load
* OUTPUTS: UP BY TWO INVERTERS, UPB BY A TG AND AN INVERTER
Nou1_p xu qu vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ up buffer stage 1: 2 fins drive the 6/4-fin output stage
Nou1_n xu qu vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ up buffer stage 1, nmos half; 2 fins as Nou1_p
Nou2_p up xu vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ drives both pumps' switches
Nou2_n up xu vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ up driver, nmos half: 4 fins with the 6-fin pmos, drives both pumps
Ntu_n tu vdd qu vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ always-on TG: one inverter's delay
Ntu_p tu vss qu vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ always-on TG, pmos half (gate vss): one inverter's delay
Noub_p upb tu vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ upb driver: 6 fins as Nou2_p, drives both pumps' upb gates
Noub_n upb tu vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ upb driver, nmos half: 4 fins as Nou2_n
Nod1_p xd qd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nou1_p (dn buffer stage 1)
Nod1_n xd qd vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Nou1_n (dn buffer stage 1)
Nod2_p dn xd vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ as Nou2_p: dn driver, drives both pumps' dn switches
Nod2_n dn xd vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Nou2_n (dn driver, nmos half)
Ntd_n td vdd qd vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Ntu_n: always-on TG on the dnb path, one inverter's delay
Ntd_p td vss qd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ as Ntu_p (always-on TG, pmos half)
Nodb_p dnb td vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ as Noub_p: dnb driver, drives both pumps' dnb gates
Nodb_n dnb td vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as Noub_n (dnb driver, nmos half)
* WIRE LOADS
Cw_ref ref vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_ckrb ckrb vss {0.15f*wire_scale}
Cw_ngr ngr vss {0.15f*wire_scale}
Cw_ckr ckr vss {0.15f*wire_scale}
Cw_ckfb ckfb vss {0.15f*wire_scale}
Cw_ngf ngf vss {0.15f*wire_scale}
Cw_ckf ckf vss {0.15f*wire_scale}
Cw_yu yu vss {0.15f*wire_scale}
Cw_bu bu vss {0.15f*wire_scale}
Cw_qbu qbu vss {0.15f*wire_scale}
Cw_cu cu vss {0.15f*wire_scale}
Cw_qu qu vss {0.15f*wire_scale}
Cw_yd yd vss {0.15f*wire_scale}
Cw_bd bd vss {0.15f*wire_scale}
Cw_qbd qbd vss {0.15f*wire_scale}
Cw_cd cd vss {0.15f*wire_scale}
Cw_qd qd vss {0.15f*wire_scale}
Cw_nr1 nr1 vss {0.15f*wire_scale}
Cw_pr1 pr1 vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_en1 en1 vss {0.15f*wire_scale}
Cw_en2 en2 vss {0.15f*wire_scale}
Cw_rstbu rstbu vss {0.15f*wire_scale}
Cw_rstu rstu vss {0.15f*wire_scale}
Cw_rstbd rstbd vss {0.15f*wire_scale}
Cw_rstd rstd vss {0.15f*wire_scale}
Cw_xu xu vss {0.15f*wire_scale}
Cw_tu tu vss {0.15f*wire_scale}
Cw_xd xd vss {0.15f*wire_scale}
Cw_td td vss {0.15f*wire_scale}
.ends pfd
