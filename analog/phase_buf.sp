.subckt phase_buf in out vdd vss
* Stopped, the lines park at vdd: in high, mid low, out high, so Np1 and Nn2
* are the devices that are off across the supply. They are lvt (about a sixth
* of slvt's leakage at ff_hot, 0.85 to 0.89 of its drive), with fins added to
* keep the falling edge; Nn1 and Np2, on while stopped, stay slvt.
Np1 mid in vdd vdd pmos_lvt l=20n nfin=9 delvtrand={sigvt*agauss(0,1,1)}  $ off while stopped: lvt; 9 fins for slvt's 5, about 0.35 % of duty a fin: mean duty 50.7 % tt, 49.3 % ss_hot (nominal hand deck)
Nn1 mid in vss vss nmos_slvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}  $ on while stopped: slvt for the most overdrive on the ring output's rising edge
Np2 out mid vdd vdd pmos_slvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}  $ on while stopped: slvt; a third of the line's drive, rise 46 ps 20-80 % on the 40 fF line at tt
Nn2 out mid vss vss nmos_lvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}  $ off while stopped: lvt; 10 fins for slvt's 9 (a fin moves the duty about 1.8 %), fall 43 ps at tt
Cw_in in vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends phase_buf
