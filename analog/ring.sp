.subckt ring vint vprop en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* EN: enb holds r0..r3 low, enb2 (two inverters later) r4..r7; with en low every
* core node sits at 0, the replica and head are off, so no device fights another
Nenn enb en vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ 4 fins: drives the four 8-fin hold devices of r0..r3 and the next inverter
Nenp enb en vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nenn: enb falls and rises alike
Nedn end enb vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ two small inverters: r4..r7 are let go after r0..r3, so the start is one defined edge
Nedp end enb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nedn
Nebn enb2 end vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ 4 fins: drives the four hold devices of r4..r7, as Nenn
Nebp enb2 end vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nebn

* BANK GATE DRIVE: the complements of the coarse bits for the transmission gates
Nbip2 bn2 b2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ static levels, set once per calibration: a small inverter
Nbin2 bn2 b2 vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nbip2
Nbip3 bn3 b3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbin3 bn3 b3 vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbip4 bn4 b4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbin4 bn4 b4 vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* TAIL: fixed share, integral and proportional inputs, 2 L_min
Ntf vn vdd vss vss nmos_rvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ fixed share: keeps vn low, so the core keeps its overdrive
Nti vn vint vss vss nmos_slvt l=40n nfin=15 delvtrand={sigvt*agauss(0,1,1)}  $ integral input; against Ntf: K_vi/f 0.62 to 0.65 /V at tt (ring bench, 2026-12-22)
Ntp vn vprop vss vss nmos_slvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ proportional input, 1/3 of Nti (M = 3)

* REPLICA AND HEAD: the pull-up rail follows the tail. With en low the
* replica's gates go to 0 and vpc to vdd, so the head is off; nothing sits in
* series with the replica, whose drains and sources see what the tail's see
Nrf vpc en vss vss nmos_rvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ copy of Ntf; its gate on en, at vdd while the ring runs as Ntf's is
Nri vpc vgi vss vss nmos_slvt l=40n nfin=15 delvtrand={sigvt*agauss(0,1,1)}  $ copy of Nti
Nrp vpc vgp vss vss nmos_slvt l=40n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ copy of Ntp
Ngin vgi en vint vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ passes vint to the replica's gate: no DC current, so no drop; 1 fin, the gate's charge only
Ngip vgi enb vint vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ with Ngin a full-range pass gate over the whole vint window
Ngio vgi enb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ holds the replica's gate at 0 with en low; 1 fin: only the pass gate's leakage against it
Ngpn vgp en vprop vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngin, for vprop
Ngpp vgp enb vprop vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngip
Ngpo vgp enb vss vss nmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as Ngio
Nhx vpc en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ pulls vpc to vdd with en low, so the head is off; 2 fins: nothing fights it then
Nrd vpc vpc vdd vdd pmos_lvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ diode for the replica's current; the head mirrors it 2:1
Nhd vp vpc vdd vdd pmos_lvt l=40n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ head, 2x the diode, so the tail sets the current

* CORE NODE r0
Nmp0 r0 r3 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ main inverter from r(k+3); slvt for the most overdrive
Nmn0 r0 r3 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nmp0: the node's rise and fall are set alike by the rails
Nlp0 r0 r4 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ latch half from r(k+4): half the main inverter
Nln0 r0 r4 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nlp0
Nfn0 r0 enb vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ holds r0 low while en is low; 8 fins: the hold's size sets the release order at the wake, and so the restart's first edge and offset (F2): at 2 fins the ring started 255 ps late at tt (relock 50 to 65 cycles); at 4 and 6 fins it started 84 and 66 ps early against 57, and at 6 fins ff_hot's restart offset turned from +10.7 to -3.0 ps, where the loop bench's first cycles then read 21 % from the model (runs RS2, C18); 8 fins keep the restart the loop was built on (R35)
Cb0_0 r0 cb0_0 {0.62f*c_spread}  $ fine unit: off, it stays in series with its plate's wire and junction, so a step is about 0.4 fF
Nb0_0 cb0_0 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 1 fin: R*C near 6 ps, far below T/8
Cb1_0 r0 cb1_0 {1.09f*c_spread}  $ under 2x unit 0: its plate loses less in series, so its step is twice unit 0's
Nb1_0 cb1_0 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_0 cb2_0 b2 r0 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ coarse units behind transmission gates: off, their plates and wires leave the node, so the top band keeps its speed at 2x wire loads (R40)
Ngn2_0 cb2_0 bn2 r0 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ slvt, about 1.7 fins a fF: a weaker gate hides part of its unit behind its resistance (K_vi/f rose 13 % at ss_cold with 1 fin for 1.55 fF)
Cb2_0 cb2_0 vss {1.3f*c_spread}  $ an on gate adds its plate's wire and junction, so units 2 to 4 are sized for carries of about one fine step at 1x and 2x
Ngp3_0 cb3_0 b3 r0 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ gate fins in proportion to the unit, so every unit charges alike
Ngn3_0 cb3_0 bn3 r0 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_0 cb3_0 vss {2.76f*c_spread}  $ 8 fine steps with its gate and plate
Ngp4_0 cb4_0 b4 r0 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_0 cb4_0 bn4 r0 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_0 cb4_0 vss {5.72f*c_spread}  $ 16 fine steps with its gate and plate; the units 4 % over ring 26's, so band 0 sits at 2.15 GHz at ff_cold 1x with Nfp gone (hand probe)

* CORE NODE r1
Nmp1 r1 r4 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn1 r1 r4 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp1 r1 r5 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln1 r1 r5 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn1 r1 enb vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cb0_1 r1 cb0_1 {0.62f*c_spread}
Nb0_1 cb0_1 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_1 r1 cb1_1 {1.09f*c_spread}
Nb1_1 cb1_1 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_1 cb2_1 b2 r1 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_1 cb2_1 bn2 r1 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_1 cb2_1 vss {1.3f*c_spread}
Ngp3_1 cb3_1 b3 r1 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_1 cb3_1 bn3 r1 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_1 cb3_1 vss {2.76f*c_spread}
Ngp4_1 cb4_1 b4 r1 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_1 cb4_1 bn4 r1 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_1 cb4_1 vss {5.72f*c_spread}

* CORE NODE r2
Nmp2 r2 r5 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn2 r2 r5 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp2 r2 r6 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln2 r2 r6 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn2 r2 enb vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cb0_2 r2 cb0_2 {0.62f*c_spread}
Nb0_2 cb0_2 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_2 r2 cb1_2 {1.09f*c_spread}
Nb1_2 cb1_2 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_2 cb2_2 b2 r2 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_2 cb2_2 bn2 r2 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_2 cb2_2 vss {1.3f*c_spread}
Ngp3_2 cb3_2 b3 r2 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_2 cb3_2 bn3 r2 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_2 cb3_2 vss {2.76f*c_spread}
Ngp4_2 cb4_2 b4 r2 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_2 cb4_2 bn4 r2 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_2 cb4_2 vss {5.72f*c_spread}

* CORE NODE r3
Nmp3 r3 r6 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn3 r3 r6 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp3 r3 r7 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln3 r3 r7 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn3 r3 enb vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cb0_3 r3 cb0_3 {0.62f*c_spread}
Nb0_3 cb0_3 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_3 r3 cb1_3 {1.09f*c_spread}
Nb1_3 cb1_3 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_3 cb2_3 b2 r3 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_3 cb2_3 bn2 r3 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_3 cb2_3 vss {1.3f*c_spread}
Ngp3_3 cb3_3 b3 r3 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_3 cb3_3 bn3 r3 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_3 cb3_3 vss {2.76f*c_spread}
Ngp4_3 cb4_3 b4 r3 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_3 cb4_3 bn4 r3 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_3 cb4_3 vss {5.72f*c_spread}

* CORE NODE r4
Nmp4 r4 r7 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn4 r4 r7 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp4 r4 r0 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln4 r4 r0 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn4 r4 enb2 vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ let go after r0..r3: the ring restarts from r0..r3 high, r4..r7 low
Cb0_4 r4 cb0_4 {0.62f*c_spread}
Nb0_4 cb0_4 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_4 r4 cb1_4 {1.09f*c_spread}
Nb1_4 cb1_4 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_4 cb2_4 b2 r4 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_4 cb2_4 bn2 r4 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_4 cb2_4 vss {1.3f*c_spread}
Ngp3_4 cb3_4 b3 r4 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_4 cb3_4 bn3 r4 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_4 cb3_4 vss {2.76f*c_spread}
Ngp4_4 cb4_4 b4 r4 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_4 cb4_4 bn4 r4 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_4 cb4_4 vss {5.72f*c_spread}

* CORE NODE r5
Nmp5 r5 r0 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn5 r5 r0 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp5 r5 r1 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln5 r5 r1 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn5 r5 enb2 vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cb0_5 r5 cb0_5 {0.62f*c_spread}
Nb0_5 cb0_5 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_5 r5 cb1_5 {1.09f*c_spread}
Nb1_5 cb1_5 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_5 cb2_5 b2 r5 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_5 cb2_5 bn2 r5 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_5 cb2_5 vss {1.3f*c_spread}
Ngp3_5 cb3_5 b3 r5 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_5 cb3_5 bn3 r5 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_5 cb3_5 vss {2.76f*c_spread}
Ngp4_5 cb4_5 b4 r5 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_5 cb4_5 bn4 r5 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_5 cb4_5 vss {5.72f*c_spread}

* CORE NODE r6
Nmp6 r6 r1 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn6 r6 r1 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp6 r6 r2 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln6 r6 r2 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn6 r6 enb2 vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cb0_6 r6 cb0_6 {0.62f*c_spread}
Nb0_6 cb0_6 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_6 r6 cb1_6 {1.09f*c_spread}
Nb1_6 cb1_6 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_6 cb2_6 b2 r6 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_6 cb2_6 bn2 r6 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_6 cb2_6 vss {1.3f*c_spread}
Ngp3_6 cb3_6 b3 r6 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_6 cb3_6 bn3 r6 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_6 cb3_6 vss {2.76f*c_spread}
Ngp4_6 cb4_6 b4 r6 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_6 cb4_6 bn4 r6 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_6 cb4_6 vss {5.72f*c_spread}

* CORE NODE r7
Nmp7 r7 r2 vp vdd pmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nmn7 r7 r2 vn vss nmos_slvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nlp7 r7 r3 vp vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nln7 r7 r3 vn vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nfn7 r7 enb2 vss vss nmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cb0_7 r7 cb0_7 {0.62f*c_spread}
Nb0_7 cb0_7 b0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cb1_7 r7 cb1_7 {1.09f*c_spread}
Nb1_7 cb1_7 b1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngp2_7 cb2_7 b2 r7 vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ngn2_7 cb2_7 bn2 r7 vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cb2_7 cb2_7 vss {1.3f*c_spread}
Ngp3_7 cb3_7 b3 r7 vdd pmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Ngn3_7 cb3_7 bn3 r7 vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
Cb3_7 cb3_7 vss {2.76f*c_spread}
Ngp4_7 cb4_7 b4 r7 vdd pmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Ngn4_7 cb4_7 bn4 r7 vss nmos_slvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Cb4_7 cb4_7 vss {5.72f*c_spread}

* LATCH FOOTER: with en low every output parks high with no latch half against it
Nof vo en vss vss nmos_slvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ shared by the eight latch halves: 8 x 2 fins, about a tenth of their drop

* OUTPUT p0: the average of r3, r4, r5 inverted, latched to p4
Nop3_0 p0 r3 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ three taps on full rails: each core node's offset and reading counts a third
Non3_0 p0 r3 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nop3_0; slvt: the core's starved edge read with the most overdrive
Nop4_0 p0 r4 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_0 p0 r4 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_0 p0 r5 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_0 p0 r5 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp0 p0 p4 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ weak latch: p(k) and p(k+4) cross together; without it the spacing rose from 4.76 to 5.53 ps (hand runs, tt, 20 seeds)
Noln0 p0 p4 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ equal to Nolp0; its source on the footer vo

* OUTPUT p1: the average of r4, r5, r6 inverted, latched to p5
Nop3_1 p1 r4 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_1 p1 r4 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_1 p1 r5 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_1 p1 r5 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_1 p1 r6 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_1 p1 r6 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp1 p1 p5 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln1 p1 p5 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* OUTPUT p2: the average of r5, r6, r7 inverted, latched to p6
Nop3_2 p2 r5 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_2 p2 r5 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_2 p2 r6 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_2 p2 r6 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_2 p2 r7 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_2 p2 r7 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp2 p2 p6 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln2 p2 p6 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* OUTPUT p3: the average of r6, r7, r0 inverted, latched to p7
Nop3_3 p3 r6 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_3 p3 r6 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_3 p3 r7 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_3 p3 r7 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_3 p3 r0 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_3 p3 r0 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp3 p3 p7 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln3 p3 p7 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* OUTPUT p4: the average of r7, r0, r1 inverted, latched to p0
Nop3_4 p4 r7 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_4 p4 r7 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_4 p4 r0 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_4 p4 r0 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_4 p4 r1 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_4 p4 r1 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp4 p4 p0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln4 p4 p0 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* OUTPUT p5: the average of r0, r1, r2 inverted, latched to p1
Nop3_5 p5 r0 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_5 p5 r0 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_5 p5 r1 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_5 p5 r1 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_5 p5 r2 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_5 p5 r2 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp5 p5 p1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln5 p5 p1 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* OUTPUT p6: the average of r1, r2, r3 inverted, latched to p2
Nop3_6 p6 r1 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_6 p6 r1 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_6 p6 r2 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_6 p6 r2 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_6 p6 r3 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_6 p6 r3 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp6 p6 p2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln6 p6 p2 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* OUTPUT p7: the average of r2, r3, r4 inverted, latched to p3
Nop3_7 p7 r2 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non3_7 p7 r2 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop4_7 p7 r3 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non4_7 p7 r3 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nop5_7 p7 r4 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Non5_7 p7 r4 vss vss nmos_slvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nolp7 p7 p3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Noln7 p7 p3 vo vss nmos_slvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* WIRE LOADS
Cw_vint vint vss {0.15f*wire_scale}
Cw_vprop vprop vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_bn2 bn2 vss {0.15f*wire_scale}
Cw_bn3 bn3 vss {0.15f*wire_scale}
Cw_bn4 bn4 vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_p4 p4 vss {0.15f*wire_scale}
Cw_p5 p5 vss {0.15f*wire_scale}
Cw_p6 p6 vss {0.15f*wire_scale}
Cw_p7 p7 vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_end end vss {0.15f*wire_scale}
Cw_enb2 enb2 vss {0.15f*wire_scale}
Cw_vgi vgi vss {0.15f*wire_scale}
Cw_vgp vgp vss {0.15f*wire_scale}
Cw_vo vo vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
Cw_vp vp vss {0.15f*wire_scale}
Cw_vpc vpc vss {0.15f*wire_scale}
Cw_cb0_0 cb0_0 vss {0.15f*wire_scale}
Cw_cb1_0 cb1_0 vss {0.15f*wire_scale}
Cw_cb2_0 cb2_0 vss {0.15f*wire_scale}
Cw_cb3_0 cb3_0 vss {0.15f*wire_scale}
Cw_cb4_0 cb4_0 vss {0.15f*wire_scale}
Cw_r0 r0 vss {0.15f*wire_scale}
Cw_cb0_1 cb0_1 vss {0.15f*wire_scale}
Cw_cb1_1 cb1_1 vss {0.15f*wire_scale}
Cw_cb2_1 cb2_1 vss {0.15f*wire_scale}
Cw_cb3_1 cb3_1 vss {0.15f*wire_scale}
Cw_cb4_1 cb4_1 vss {0.15f*wire_scale}
Cw_r1 r1 vss {0.15f*wire_scale}
Cw_cb0_2 cb0_2 vss {0.15f*wire_scale}
Cw_cb1_2 cb1_2 vss {0.15f*wire_scale}
Cw_cb2_2 cb2_2 vss {0.15f*wire_scale}
Cw_cb3_2 cb3_2 vss {0.15f*wire_scale}
Cw_cb4_2 cb4_2 vss {0.15f*wire_scale}
Cw_r2 r2 vss {0.15f*wire_scale}
Cw_cb0_3 cb0_3 vss {0.15f*wire_scale}
Cw_cb1_3 cb1_3 vss {0.15f*wire_scale}
Cw_cb2_3 cb2_3 vss {0.15f*wire_scale}
Cw_cb3_3 cb3_3 vss {0.15f*wire_scale}
Cw_cb4_3 cb4_3 vss {0.15f*wire_scale}
Cw_r3 r3 vss {0.15f*wire_scale}
Cw_cb0_4 cb0_4 vss {0.15f*wire_scale}
Cw_cb1_4 cb1_4 vss {0.15f*wire_scale}
Cw_cb2_4 cb2_4 vss {0.15f*wire_scale}
Cw_cb3_4 cb3_4 vss {0.15f*wire_scale}
Cw_cb4_4 cb4_4 vss {0.15f*wire_scale}
Cw_r4 r4 vss {0.15f*wire_scale}
Cw_cb0_5 cb0_5 vss {0.15f*wire_scale}
Cw_cb1_5 cb1_5 vss {0.15f*wire_scale}
Cw_cb2_5 cb2_5 vss {0.15f*wire_scale}
Cw_cb3_5 cb3_5 vss {0.15f*wire_scale}
Cw_cb4_5 cb4_5 vss {0.15f*wire_scale}
Cw_r5 r5 vss {0.15f*wire_scale}
Cw_cb0_6 cb0_6 vss {0.15f*wire_scale}
Cw_cb1_6 cb1_6 vss {0.15f*wire_scale}
Cw_cb2_6 cb2_6 vss {0.15f*wire_scale}
Cw_cb3_6 cb3_6 vss {0.15f*wire_scale}
Cw_cb4_6 cb4_6 vss {0.15f*wire_scale}
Cw_r6 r6 vss {0.15f*wire_scale}
Cw_cb0_7 cb0_7 vss {0.15f*wire_scale}
Cw_cb1_7 cb1_7 vss {0.15f*wire_scale}
Cw_cb2_7 cb2_7 vss {0.15f*wire_scale}
Cw_cb3_7 cb3_7 vss {0.15f*wire_scale}
Cw_cb4_7 cb4_7 vss {0.15f*wire_scale}
Cw_r7 r7 vss {0.15f*wire_scale}
.ends ring
