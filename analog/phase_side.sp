.subckt phase_side in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=15 delvtrand={sigvt*agauss(0,1,1)}  $ half of phase_buf: each line's two side drivers weigh 1:2:1 with its centre, which halves their fight over the 45-degree stagger
Nn out in vss vss nmos_slvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ half of phase_buf
Cw_in in vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends phase_side
