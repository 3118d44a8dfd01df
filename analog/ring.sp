* ring: four-stage pseudo-differential current-starved ring oscillator with
* cross-coupled latches, eight phases p0..p7 (p(k+1) lags p(k) by T/8, p4 = not p0),
* banded by a 5-bit binary switched-capacitor bank on all eight nodes (32 bands,
* b = 16*b4+8*b3+4*b2+2*b1+b0, b = 0 slowest).
* Budget: 2.5 mW at 3.2 GHz tt, driving eight phase_buf (hand run, tt, band 22,
* vint = vprop = 0.35 V: 3.19 GHz, ring 0.31 mW, eight buffers 0.56 mW).
* Open (hand runs, tt, 3.2 GHz, 12 seeds at sigvt = 10 mV): adjacent spacing sigma 4.2 ps
* and duty sigma 1.4 % at the lines, mostly from the main inverters (3.3 ps alone): rows
* 3 and 4 are not met with one offset per instance; see the block's report.
*
* Topology. All sixteen inverters (eight main, eight latch halves) run between two
* shared starved rails: vn, fed to vss by the tail network, and vp, fed from vdd by
* a PMOS head that mirrors a replica of the tail. The tail is a fixed rvt device
* (gate at vdd) in parallel with the integral device (slvt, gate vint) and the
* proportional device (slvt, gate vprop), a 1/M copy of the integral one, M = 3:
* K_vp = K_vi/3 by ratio. The fixed device carries most of the current (light
* starving, small K_vi/f); tail, replica and head are at 2 L_min for flicker.
* Main and latch inverters are at L_min: a first cut with them at 2 L_min ran at only
* 7.1 GHz in the top band with the tail unstarved (11.3 GHz at L_min; hand runs, tt),
* too close to 6 GHz for the tail to stay in control.
* Each p(k) is driven by an inverter from p(k+3); the latch pairs are p(k)/p(k+4).
* en low blocks the pull-down of p0 and the pull-up of p4 (series devices, with
* equal always-on dummies in the other six inverters) and holds p0 high, p4 low:
* the ring stops in p0..p3 = 1, p4..p7 = 0. On en rising, the first edge is
* always p0 falling / p4 rising.
* Bank: each bit a capacitor to a PMOS switch to vdd; bit = 0 connects it, so the
* band code raises frequency. Span by caps alone (no current scaling): 1.36..6.42 GHz
* at tt, adjacent bands overlapping >= 57 % (benches/ring.py, tt). The harmonic law
* makes the top steps the largest (about 9 %); the band span over the window (about
* 20 % at K_vi/f 0.77 /V) keeps the overlap, 43 % at ss_hot where c_spread = 1.2.
.subckt ring vint vprop en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
*
* en inverter (static, from vdd)
Nenn enb en vss vss nmos_rvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ drives the 112-fin enb device of p4 within a few ps
Nenp enb en vdd vdd pmos_rvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $
*
* tail: sets the ring current; the fixed part (9 fins rvt at vdd) against the integral part
* (6 fins slvt) sets K_vi/f: 0.74..0.79 /V over the bands at tt (benches/ring.py, tt)
Ntf vn vdd vss vss nmos_rvt l=40n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ fixed share, 2 L_min for flicker
Nti vn vint vss vss nmos_slvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ integral input; slvt so it conducts from vint = 0.2 V
Ntp vn vprop vss vss nmos_slvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ proportional input: 1/3 of Nti (M = 3)
*
* replica of the tail (1:1) into a diode; the head mirrors it so rise and fall track vint
Nrf vpc vdd vss vss nmos_rvt l=40n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ copy of Ntf
Nri vpc vint vss vss nmos_slvt l=40n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ copy of Nti
Nrp vpc vprop vss vss nmos_slvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ copy of Ntp (M = 3)
Nrd vpc vpc vdd vdd pmos_lvt l=40n nfin=14 delvtrand={sigvt*agauss(0,1,1)}  $ diode
Nhd vp vpc vdd vdd pmos_lvt l=40n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ head, 2x the diode: stronger than the tail, so the tail sets the current; swing about 0.2..0.55 V at tt

* node p0: main inverter from p3, latch half from p4, force pair, bank
Nsp0 xp0 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp0 p0 p3 xp0 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn0 p0 p3 xn0 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn0 xn0 en vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ en: blocks p0's pull-down while en is low; 2x the main device
Nlp0 p0 p4 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln0 p0 p4 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp0 p0 en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ holds p0 high while en is low
Nfn0 p0 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_0 p0 cb0_0 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_0 cb0_0 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_0 p0 cb1_0 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_0 cb1_0 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_0 p0 cb2_0 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_0 cb2_0 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_0 p0 cb3_0 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_0 cb3_0 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_0 p0 cb4_0 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_0 cb4_0 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p1: main inverter from p4, latch half from p5, force pair, bank
Nsp1 xp1 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp1 p1 p4 xp1 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn1 p1 p4 xn1 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn1 xn1 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp1 p1 p5 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln1 p1 p5 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp1 p1 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn1 p1 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_1 p1 cb0_1 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_1 cb0_1 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_1 p1 cb1_1 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_1 cb1_1 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_1 p1 cb2_1 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_1 cb2_1 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_1 p1 cb3_1 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_1 cb3_1 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_1 p1 cb4_1 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_1 cb4_1 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p2: main inverter from p5, latch half from p6, force pair, bank
Nsp2 xp2 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp2 p2 p5 xp2 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn2 p2 p5 xn2 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn2 xn2 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp2 p2 p6 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln2 p2 p6 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp2 p2 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn2 p2 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_2 p2 cb0_2 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_2 cb0_2 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_2 p2 cb1_2 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_2 cb1_2 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_2 p2 cb2_2 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_2 cb2_2 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_2 p2 cb3_2 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_2 cb3_2 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_2 p2 cb4_2 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_2 cb4_2 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p3: main inverter from p6, latch half from p7, force pair, bank
Nsp3 xp3 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp3 p3 p6 xp3 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn3 p3 p6 xn3 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn3 xn3 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp3 p3 p7 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln3 p3 p7 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp3 p3 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn3 p3 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_3 p3 cb0_3 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_3 cb0_3 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_3 p3 cb1_3 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_3 cb1_3 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_3 p3 cb2_3 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_3 cb2_3 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_3 p3 cb3_3 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_3 cb3_3 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_3 p3 cb4_3 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_3 cb4_3 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p4: main inverter from p7, latch half from p0, force pair, bank
Nsp4 xp4 enb vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ enb: blocks p4's pull-up while en is low; 2x the main device so the stack loses little
Nmp4 p4 p7 xp4 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn4 p4 p7 xn4 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn4 xn4 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp4 p4 p0 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln4 p4 p0 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp4 p4 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn4 p4 enb vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ holds p4 low while en is low
Cb0_4 p4 cb0_4 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_4 cb0_4 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_4 p4 cb1_4 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_4 cb1_4 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_4 p4 cb2_4 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_4 cb2_4 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_4 p4 cb3_4 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_4 cb3_4 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_4 p4 cb4_4 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_4 cb4_4 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p5: main inverter from p0, latch half from p1, force pair, bank
Nsp5 xp5 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp5 p5 p0 xp5 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn5 p5 p0 xn5 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn5 xn5 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp5 p5 p1 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln5 p5 p1 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp5 p5 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn5 p5 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_5 p5 cb0_5 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_5 cb0_5 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_5 p5 cb1_5 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_5 cb1_5 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_5 p5 cb2_5 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_5 cb2_5 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_5 p5 cb3_5 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_5 cb3_5 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_5 p5 cb4_5 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_5 cb4_5 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p6: main inverter from p1, latch half from p2, force pair, bank
Nsp6 xp6 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp6 p6 p1 xp6 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn6 p6 p1 xn6 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn6 xn6 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp6 p6 p2 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln6 p6 p2 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp6 p6 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn6 p6 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_6 p6 cb0_6 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_6 cb0_6 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_6 p6 cb1_6 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_6 cb1_6 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_6 p6 cb2_6 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_6 cb2_6 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_6 p6 cb3_6 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_6 cb3_6 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_6 p6 cb4_6 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_6 cb4_6 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
* node p7: main inverter from p2, latch half from p3, force pair, bank
Nsp7 xp7 vss vp vdd pmos_lvt l=20n nfin=112 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p4's enb device, always on; 2x the main device so the stack loses little
Nmp7 p7 p2 xp7 vdd pmos_lvt l=20n nfin=56 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-up
Nmn7 p7 p2 xn7 vss nmos_lvt l=20n nfin=42 delvtrand={sigvt*agauss(0,1,1)}  $ main pull-down
Nsn7 xn7 vdd vn vss nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}  $ dummy of p0's en device, always on; 2x the main device
Nlp7 p7 p3 vp vdd pmos_lvt l=20n nfin=28 delvtrand={sigvt*agauss(0,1,1)}  $ latch half: half the main inverter, on the starved rails
Nln7 p7 p3 vn vss nmos_lvt l=20n nfin=21 delvtrand={sigvt*agauss(0,1,1)}  $
Nfp7 p7 vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Nfn7 p7 vss vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ dummy (off), keeps the eight nodes equal
Cb0_7 p7 cb0_7 {1.2f*c_spread}  $ bit 0: 1 x 1.2 fF
Nb0_7 cb0_7 b0 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb1_7 p7 cb1_7 {2.4f*c_spread}  $ bit 1: 2 x 1.2 fF
Nb1_7 cb1_7 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb2_7 p7 cb2_7 {4.8f*c_spread}  $ bit 2: 4 x 1.2 fF
Nb2_7 cb2_7 b2 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb3_7 p7 cb3_7 {9.6f*c_spread}  $ bit 3: 8 x 1.2 fF
Nb3_7 cb3_7 b3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
Cb4_7 p7 cb4_7 {19.2f*c_spread}  $ bit 4: 16 x 1.2 fF
Nb4_7 cb4_7 b4 vdd vdd pmos_rvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}  $ switch, 4 fins a unit: R*C << T/8
*
* wire loads
Cw_vint vint vss {0.15f*wire_scale}
Cw_vprop vprop vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_p4 p4 vss {0.15f*wire_scale}
Cw_p5 p5 vss {0.15f*wire_scale}
Cw_p6 p6 vss {0.15f*wire_scale}
Cw_p7 p7 vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
Cw_vp vp vss {0.15f*wire_scale}
Cw_vpc vpc vss {0.15f*wire_scale}
Cw_xp0 xp0 vss {0.15f*wire_scale}
Cw_xp1 xp1 vss {0.15f*wire_scale}
Cw_xp2 xp2 vss {0.15f*wire_scale}
Cw_xp3 xp3 vss {0.15f*wire_scale}
Cw_xp4 xp4 vss {0.15f*wire_scale}
Cw_xp5 xp5 vss {0.15f*wire_scale}
Cw_xp6 xp6 vss {0.15f*wire_scale}
Cw_xp7 xp7 vss {0.15f*wire_scale}
Cw_xn0 xn0 vss {0.15f*wire_scale}
Cw_xn1 xn1 vss {0.15f*wire_scale}
Cw_xn2 xn2 vss {0.15f*wire_scale}
Cw_xn3 xn3 vss {0.15f*wire_scale}
Cw_xn4 xn4 vss {0.15f*wire_scale}
Cw_xn5 xn5 vss {0.15f*wire_scale}
Cw_xn6 xn6 vss {0.15f*wire_scale}
Cw_xn7 xn7 vss {0.15f*wire_scale}
Cw_cb0_0 cb0_0 vss {0.15f*wire_scale}
Cw_cb1_0 cb1_0 vss {0.15f*wire_scale}
Cw_cb2_0 cb2_0 vss {0.15f*wire_scale}
Cw_cb3_0 cb3_0 vss {0.15f*wire_scale}
Cw_cb4_0 cb4_0 vss {0.15f*wire_scale}
Cw_cb0_1 cb0_1 vss {0.15f*wire_scale}
Cw_cb1_1 cb1_1 vss {0.15f*wire_scale}
Cw_cb2_1 cb2_1 vss {0.15f*wire_scale}
Cw_cb3_1 cb3_1 vss {0.15f*wire_scale}
Cw_cb4_1 cb4_1 vss {0.15f*wire_scale}
Cw_cb0_2 cb0_2 vss {0.15f*wire_scale}
Cw_cb1_2 cb1_2 vss {0.15f*wire_scale}
Cw_cb2_2 cb2_2 vss {0.15f*wire_scale}
Cw_cb3_2 cb3_2 vss {0.15f*wire_scale}
Cw_cb4_2 cb4_2 vss {0.15f*wire_scale}
Cw_cb0_3 cb0_3 vss {0.15f*wire_scale}
Cw_cb1_3 cb1_3 vss {0.15f*wire_scale}
Cw_cb2_3 cb2_3 vss {0.15f*wire_scale}
Cw_cb3_3 cb3_3 vss {0.15f*wire_scale}
Cw_cb4_3 cb4_3 vss {0.15f*wire_scale}
Cw_cb0_4 cb0_4 vss {0.15f*wire_scale}
Cw_cb1_4 cb1_4 vss {0.15f*wire_scale}
Cw_cb2_4 cb2_4 vss {0.15f*wire_scale}
Cw_cb3_4 cb3_4 vss {0.15f*wire_scale}
Cw_cb4_4 cb4_4 vss {0.15f*wire_scale}
Cw_cb0_5 cb0_5 vss {0.15f*wire_scale}
Cw_cb1_5 cb1_5 vss {0.15f*wire_scale}
Cw_cb2_5 cb2_5 vss {0.15f*wire_scale}
Cw_cb3_5 cb3_5 vss {0.15f*wire_scale}
Cw_cb4_5 cb4_5 vss {0.15f*wire_scale}
Cw_cb0_6 cb0_6 vss {0.15f*wire_scale}
Cw_cb1_6 cb1_6 vss {0.15f*wire_scale}
Cw_cb2_6 cb2_6 vss {0.15f*wire_scale}
Cw_cb3_6 cb3_6 vss {0.15f*wire_scale}
Cw_cb4_6 cb4_6 vss {0.15f*wire_scale}
Cw_cb0_7 cb0_7 vss {0.15f*wire_scale}
Cw_cb1_7 cb1_7 vss {0.15f*wire_scale}
Cw_cb2_7 cb2_7 vss {0.15f*wire_scale}
Cw_cb3_7 cb3_7 vss {0.15f*wire_scale}
Cw_cb4_7 cb4_7 vss {0.15f*wire_scale}
.ends ring
