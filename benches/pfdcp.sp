* pfdcp -- PFD, both charge pumps, loop filter and bias: currents per trim code, static phase error
.param sigvt=0
* C_i of analog/loop_filter.sp before its spread: the static phase error reads
* cp_int's charge off C_i's voltage
.param ci_nom=5p
* 10 GOhm from every node to ground: without it the operating points at most
* trim codes fall back to source stepping or a transient op (minutes each);
* 35 pA at 0.35 V is 3e-6 of the integral current, and 7e-6 fC a cycle on C_i
* against the 0.07 fC that 4 ps of phase error moves. This deck measures no leakage.
.option rshunt=1e10

* BENCH DRIVERS
* The logic's levels come through an inverter sized as the kit's INVx1 (3 fins
* a side); up and dn of set 2 through one sized as the PFD's own output stage;
* ref and fb through a buffer sized as the kit's BUFx2 (2 fins, then 6).
.subckt drv_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ INVx1
Np y a vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ INVx1
Cw_y y vss {0.15f*wire_scale}
.ends drv_inv
.subckt drv_pfd a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}  $ as the PFD's Nou2_n
Np y a vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ as the PFD's Nou2_p
Cw_y y vss {0.15f*wire_scale}
.ends drv_pfd
.subckt drv_buf a y vdd vss
Nn1 m a vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, first stage
Np1 m a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, first stage
Nn2 y m vss vss nmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, output stage
Np2 y m vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, output stage
Cw_m m vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
.ends drv_buf

* SUPPLIES: one a block, for power; vdd feeds the drivers and set 2
Vdd_b vddb 0 {vdd}
Vdd_f vddf 0 {vdd}
Vdd_i vddi 0 {vdd}
Vdd_p vddp 0 {vdd}
Vdd_l vddl 0 {vdd}
Vdd vdd 0 {vdd}
* corner parameters read back in .control
Vrs nrs 0 {r_spread}
Vci nci 0 {ci_nom*c_spread}

* LOGIC LEVELS: each source is the complement of the level it makes
Vben benn 0 0
Vcen cenn 0 0
Vt2 t2n 0 0
Vt1 t1n 0 {vdd}
Vt0 t0n 0 {vdd}
Viso ison 0 {vdd}
Vf1 f1n 0 {vdd}
Vf0 f0n 0 {vdd}
Ven enn 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)
Xdben benn ben vdd 0 drv_inv
Xdcen cenn cen vdd 0 drv_inv
Xdt2 t2n t2 vdd 0 drv_inv
Xdt1 t1n t1 vdd 0 drv_inv
Xdt0 t0n t0 vdd 0 drv_inv
Xdiso ison iso vdd 0 drv_inv
Xdf1 f1n f1 vdd 0 drv_inv
Xdf0 f0n f0 vdd 0 drv_inv
Xden enn en vdd 0 drv_inv

* SET 1: the chain in transient, trim code 4
* Each pump is loaded by the real loop_filter: cp_int through the closed iso
* switch onto C_i, cp_prop onto R_p || C_p to the bias's vpb. Nothing holds
* vint: it starts at vm (.ic) and cp_int's net charge a cycle is C_i times its
* rise a cycle.
Vref refi 0 PULSE(0 {vdd} 1.5n 10p 10p 1.24n 2.5n)
Vfb fbi 0 PULSE(0 {vdd} 1.5n 10p 10p 1.24n 2.5n)
Xdref refi ref vdd 0 drv_buf
Xdfb fbi fb vdd 0 drv_buf
Xb ben vl vm vh vpb ibi ibp vddb 0 bias
Xf ref fb en up upb dn dnb vddf 0 pfd
Xi up upb dn dnb cen t2 t1 t0 icp vint hold ibi vddi 0 cp_int
Xp up upb dn dnb cen t2 t1 t0 vprop ibp vddp 0 cp_prop
Xl icp vint hold vprop vl vm vh vpb iso f1 f0 vddl 0 loop_filter
.ic v(vint)={0.5*vdd}

* SET 2: a second bias and one pump of each kind in DC, each output held by
* the bench's own source (cp_int's at a fixed voltage, cp_prop's at vpb2 once
* the first operating point gives it), whose current is all that is read: the
* pumps have no probe inside. The probes Vibi and Vibp read the bias currents.
Vu2 u2n 0 {vdd}
Vu2b u2bn 0 0
Vd2 d2n 0 {vdd}
Vd2b d2bn 0 0
Xdu2 u2n u2 vdd 0 drv_pfd
Xdu2b u2bn u2b vdd 0 drv_pfd
Xdd2 d2n d2 vdd 0 drv_pfd
Xdd2b d2bn d2b vdd 0 drv_pfd
Xb2 ben vl2 vm2 vh2 vpb2 ibi2 ibp2 vdd 0 bias
Vibi ibi2 ibi2x 0
Vibp ibp2 ibp2x 0
Vo2v vi2 0 0.35
Xi2 u2 u2b d2 d2b cen t2 t1 t0 vi2 vi2 h2 ibi2x vdd 0 cp_int
Vo3 o3 0 {0.5*vdd}
Xp2 u2 u2b d2 d2b cen t2 t1 t0 o3 ibp2x vdd 0 cp_prop

.control
set num_threads=1
set width=200
* ngspice makes a new plot at each analysis: values that cross analyses are
* kept in variables (set name = "$&vector")

* LEVELS AND BIAS CURRENTS
op
let vddv = v(vdd)
set vddv = "$&vddv"
let half = vddv/2
set half = "$&half"
let rs = v(nrs)
set rs = "$&rs"
let ci = v(nci)
set ci = "$&ci"
let vl_v = v(vl)
let vm_v = v(vm)
let vh_v = v(vh)
let vpb_v = v(vpb)
let vpb2_v = v(vpb2)
alter vo3 dc = $&vpb2_v
echo "vl_v = $&vl_v"
echo "vm_v = $&vm_v"
echo "vh_v = $&vh_v"
echo "vpb_v = $&vpb_v"

* CURRENTS PER CODE (SET 2)
* Each point is two operating points. With dn alone on, the held source's
* current is the dn current; with up and dn both on it is up minus dn, and
* cp_int's replica loop is as in lock (nothing dumped into hold), so up is
* their sum. Both pumps' dn sources are set by their reference alone, so dn
* alone gives the dn current of the both-on state. Up alone would not: cp_int's
* dn source would dump into hold, and the op-amp answers that on the up side.
alter vd2 dc = 0
alter vd2b dc = $vddv
alter vo2v dc = $half
set ipmin = 1e9
set ipmax = 0
set iimin = 1e9
set iimax = 0
set rmin = 1e9
set rmax = 0
set psmin = 9
set psmax = 0
set ismin = 9
set ismax = 0
foreach c 0 1 2 3 4 5 6 7
  let cc = $c
  let b2 = floor(cc/4)
  let b1 = floor((cc-4*b2)/2)
  let b0 = cc-4*b2-2*b1
  let v2 = (1-b2)*$vddv
  let v1 = (1-b1)*$vddv
  let v0 = (1-b0)*$vddv
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  alter vu2 dc = $vddv
  alter vu2b dc = 0
  op
  let ipd = -i(vo3)*1e6
  let iid = -i(vo2v)*1e6
  set ipd_s = "$&ipd"
  set iid_s = "$&iid"
  alter vu2 dc = 0
  alter vu2b dc = $vddv
  op
  let ipd = $ipd_s
  let iid = $iid_s
  let ipu = i(vo3)*1e6 + ipd
  let iiu = i(vo2v)*1e6 + iid
  let ip = 0.5*(ipu + ipd)
  let ii = 0.5*(iiu + iid)
  let ipm = 100*(ipu - ipd)/ip
  let iim = 100*(iiu - iid)/ii
  let r = ip/ii
  if (ip < 1) | (ii < 0.1)
    echo "ERROR: no pump current at code $c: ip $&ip uA, ii $&ii uA"
    quit 1
  end
  set ip_$c = "$&ip"
  set ii_$c = "$&ii"
  echo "ip_ua_c$c = $&ip"
  echo "ii_ua_c$c = $&ii"
  echo "ip_updn_pct_c$c = $&ipm"
  echo "ii_updn_pct_c$c = $&iim"
  echo "ip_over_ii_c$c = $&r"
  if r < $rmin
    set rmin = "$&r"
  end
  if r > $rmax
    set rmax = "$&r"
  end
  if $c = 0
    let ibp_ua = i(vibp)*1e6
    let ibi_ua = i(vibi)*1e6
    let ip0_rp_over_vdd = ip*1e-6*5e3*$rs/$vddv
    let ibp_rref_over_vdd = ibp_ua*1e-6*35e3*$rs/$vddv
    let ip0_over_ibp = ip/ibp_ua
    let ii0_over_ibi = ii/ibi_ua
    echo "ip0_rp_over_vdd = $&ip0_rp_over_vdd"
    echo "ibp_ua = $&ibp_ua"
    echo "ibi_ua = $&ibi_ua"
    echo "ibp_rref_over_vdd = $&ibp_rref_over_vdd"
    echo "ip0_over_ibp = $&ip0_over_ibp"
    echo "ii0_over_ibi = $&ii0_over_ibi"
    let tr_nref_v = v(xb2.nref)
    let tr_vl_v = v(vl2)
    let tr_vbn_v = v(xp2.vbn)
    let tr_dnc_v = v(xp2.dnc)
    let tr_vbq_v = v(xp2.vbq)
    let tr_upc_v = v(xp2.upc)
    let tr_ibp_v = v(ibp2)
    echo "trace_nref_v = $&tr_nref_v"
    echo "trace_vl_v = $&tr_vl_v"
    echo "trace_cpp_vbn_v = $&tr_vbn_v"
    echo "trace_cpp_dnc_v = $&tr_dnc_v"
    echo "trace_cpp_vbq_v = $&tr_vbq_v"
    echo "trace_cpp_upc_v = $&tr_upc_v"
    echo "trace_cpp_ib_v = $&tr_ibp_v"
  end
  if $c > 0
    let sp = ip/$pip
    let si = ii/$pii
    echo "ip_step_c$c = $&sp"
    echo "ii_step_c$c = $&si"
    if sp < $psmin
      set psmin = "$&sp"
    end
    if sp > $psmax
      set psmax = "$&sp"
    end
    if si < $ismin
      set ismin = "$&si"
    end
    if si > $ismax
      set ismax = "$&si"
    end
  end
  set pip = "$&ip"
  set pii = "$&ii"
  if $c = 4
    let ip_mismatch_pct = 100*abs(ipu - ipd)/ipd
    echo "ip_mismatch_pct = $&ip_mismatch_pct"
  end
end
let ip_ua = $ip_4
let ii_ua = $ii_4
let ip_ratio_7_0 = $ip_7/$ip_0
let ii_ratio_7_0 = $ii_7/$ii_0
let ip_step_min = $psmin
let ip_step_max = $psmax
let ii_step_min = $ismin
let ii_step_max = $ismax
let ip_over_ii_spread_pct = 100*($rmax/$rmin - 1)
echo "ip_ua = $&ip_ua"
echo "ii_ua = $&ii_ua"
echo "ip_ratio_7_0 = $&ip_ratio_7_0"
echo "ii_ratio_7_0 = $&ii_ratio_7_0"
echo "ip_step_min = $&ip_step_min"
echo "ip_step_max = $&ip_step_max"
echo "ii_step_min = $&ii_step_min"
echo "ii_step_max = $&ii_step_max"
echo "ip_over_ii_spread_pct = $&ip_over_ii_spread_pct"

* CP_INT MISMATCH OVER THE WINDOW, CODE 4
alter vt2 dc = 0
alter vt1 dc = $vddv
alter vt0 dc = $vddv
let vtop = $vddv - 0.2
set vtop = "$&vtop"
set mm = 0
foreach vo 0.2 $half $vtop
  alter vo2v dc = $vo
  alter vu2 dc = $vddv
  alter vu2b dc = 0
  op
  let id = -i(vo2v)
  set id_s = "$&id"
  alter vu2 dc = 0
  alter vu2b dc = $vddv
  op
  let id = $id_s
  let iu = i(vo2v) + id
  let m = 100*abs(iu - id)/id
  echo "cp_int at out = $vo V: up $&iu A, dn $&id A, $&m %"
  if m > $mm
    set mm = "$&m"
  end
end
let mismatch_pct = $mm
echo "mismatch_pct = $&mismatch_pct"

* set 2 idle for the transients
alter vu2 dc = $vddv
alter vu2b dc = 0
alter vd2 dc = $vddv
alter vd2b dc = 0
alter vo2v dc = $half

* TRANSIENTS: FB - REF = -4 AND +4 PS
* 12 reference cycles. cp_int's net charge is C_i times vint's rise over
* cycles 5 to 12, read halfway between reference edges (no pulse then); the
* pulses, power and vpb over cycles 5 to 8. With fb early the up pulse is the
* PFD's shortest (its reset follows ref), with fb late the dn.
foreach k 1 2
  let off = -4e-12
  if $k = 2
    let off = 4e-12
  end
  let tfb = 1.5e-9 + off
  set offs = "$&off"
  alter @vfb[pulse] = [ 0 $vddv $&tfb 10p 10p 1.24n 2.5n ]
  tran 2p 31.5n 0 2p
  let tend = time[length(time)-1]
  if tend < 31.49e-9
    echo "ERROR: transient stopped at $&tend"
    quit 1
  end
  let va = -1
  let vb = -1
  meas tran va find v(vint) at=10.25n
  meas tran vb find v(vint) at=30.25n
  if (va < 0) | (vb < 0)
    echo "ERROR: vint not read"
    quit 1
  end
  let q = $ci*(vb - va)/8
  set q_$k = "$&q"
  echo "offset $offs s: cp_int net charge a cycle $&q C, vint $&va V to $&vb V"
  if $k = 1
    let wup = -1
    meas tran wup trig v(up) val=$half rise=5 targ v(up) val=$half fall=5
    if wup < 0
      echo "ERROR: no up pulse"
      quit 1
    end
    let pfd_min_pulse_ps = wup*1e12
    echo "pfd_min_pulse_ps = $&pfd_min_pulse_ps"
    meas tran ib avg i(vdd_b) from=11.5n to=21.5n
    meas tran if avg i(vdd_f) from=11.5n to=21.5n
    meas tran ii avg i(vdd_i) from=11.5n to=21.5n
    meas tran ip avg i(vdd_p) from=11.5n to=21.5n
    meas tran il avg i(vdd_l) from=11.5n to=21.5n
    let power_uw_bias = -ib*$vddv*1e6
    let power_uw_pfd = -if*$vddv*1e6
    let power_uw_cp_int = -ii*$vddv*1e6
    let power_uw_cp_prop = -ip*$vddv*1e6
    let power_uw_loop_filter = -il*$vddv*1e6
    echo "power_uw_bias = $&power_uw_bias"
    echo "power_uw_pfd = $&power_uw_pfd"
    echo "power_uw_cp_int = $&power_uw_cp_int"
    echo "power_uw_cp_prop = $&power_uw_cp_prop"
    echo "power_uw_loop_filter = $&power_uw_loop_filter"
    meas tran vpb_min min v(vpb) from=11.5n to=21.5n
    meas tran vpb_max max v(vpb) from=11.5n to=21.5n
    let vpb_ripple_mv = (vpb_max - vpb_min)*1e3
    echo "vpb_ripple_mv = $&vpb_ripple_mv"
  end
  if $k = 2
    let wdn = -1
    meas tran wdn trig v(dn) val=$half rise=5 targ v(dn) val=$half fall=5
    if wdn < 0
      echo "ERROR: no dn pulse"
      quit 1
    end
    let pfd_min_pulse_dn_ps = wdn*1e12
    echo "pfd_min_pulse_dn_ps = $&pfd_min_pulse_dn_ps"
  end
end
* the net charge is linear in the offset: its zero from the two runs
let slope = ($q_2 - $q_1)/8e-12
let q0 = 0.5*($q_1 + $q_2)
let spe_ps = -q0/slope*1e12
let ii_pulse_ua = slope*1e6
echo "spe_ps = $&spe_ps"
echo "slope of net charge: $&ii_pulse_ua uA (the integral current seen by the PFD)"
.endc
.end
