* A reduced ring for the noise source lists: one device or more on every node
.subckt ring vint vprop en b2 b1 vdd vss
Ntf vn vdd vss vss nmos_rvt l=40n nfin=6
Nti vn vint vss vss nmos_slvt l=40n nfin=15
Nrf vpc vdd vss vss nmos_rvt l=40n nfin=6
Nrd vpc vpc vdd vdd pmos_lvt l=40n nfin=16
Nhd vp vpc vdd vdd pmos_lvt l=40n nfin=32
Nmp0 r0 r3 vp vdd pmos_slvt l=20n nfin=4
Nmn0 r0 r3 vn vss nmos_slvt l=20n nfin=4
Nfp0 r0 en vdd vdd pmos_rvt l=20n nfin=8
Cb1_0 r0 cb1_0 {1.2f*c_spread}
Nb1_0 cb1_0 b1 vdd vdd pmos_rvt l=20n nfin=2
Nbp2_0 r0 b2 cb2_0 vdd pmos_lvt l=20n nfin=2
Cb2_0 cb2_0 vss {1.5f*c_spread}
Nmn1 r1 r4 vn vss nmos_slvt l=20n nfin=4
Nmn2 r2 r5 vn vss nmos_slvt l=20n nfin=4
Nmn3 r3 r6 vn vss nmos_slvt l=20n nfin=4
Nmn4 r4 r7 vn vss nmos_slvt l=20n nfin=4
Nmn5 r5 r0 vn vss nmos_slvt l=20n nfin=4
Nmn6 r6 r1 vn vss nmos_slvt l=20n nfin=4
Nmn7 r7 r2 vn vss nmos_slvt l=20n nfin=4
Cw_r0 r0 vss {0.15f*wire_scale}
.ends ring
