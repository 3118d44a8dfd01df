* pfdcp -- PFD, both charge pumps, loop filter and bias around ideal sources
*
* Two sets of blocks. Set 1 (the chain) runs in transient: ideal 400 MHz ref
* and fb edges into pfd, both pumps at trim code 4 into loop_filter (iso
* closed, frc off), vint held at vm by an ideal copy of vm through the probe
* Vhold, vprop free on R_p || C_p to vpb. Set 2 (a second bias and a pump of
* each kind) runs in DC with the pump outputs on ideal sources and up/dn set
* statically, for currents per trim code and up/dn mismatch.
* Figures (each from this run):
*   vl_v vm_v vh_v vpb_v        bias levels (op, set 1)
*   ip_ua ii_ua                 prop / integral pump current at code 4 (mean of up and dn)
*   ip_ua_cK ii_ua_cK           the same for each code K = 0..7
*   ip_ratio_7_0 ii_ratio_7_0   code 7 over code 0 (ideal 1.15^7 = 2.66)
*   mismatch_pct                cp_int |up - dn| / dn at out = 0.20, 0.35, 0.50 V, worst
*   ip_mismatch_pct             cp_prop |up - dn| / dn at out = vpb
*   pfd_min_pulse_ps            up width with ref and fb coincident (set 1)
*   spe_ps                      fb - ref offset at which cp_int's net charge a cycle is zero
*                               (linear through offsets -4 and +4 ps)
*   power_uw_<block>            vdd * mean supply current, set 1, offset 0, cycles 5-8
* Currents are read with up and dn both on, from the 0 V probes inside the
* pumps: with one side alone on, cp_int's other source dumps into hold and
* the replica op-amp answers it, which is its response to a one-sided pulse,
* not the current it delivers.
.param sigvt=0
.param toff=0
* 10 GOhm from every node to ground: without it the operating point of the
* whole deck fails (NaN in the transient op) at some trim codes though each
* set converges alone; 35 pA at 0.35 V is 2e-6 of the integral current.
.option rshunt=1e10
* ---- a supply per block, for power
Vdd_b vddb 0 {vdd}
Vdd_f vddf 0 {vdd}
Vdd_i vddi 0 {vdd}
Vdd_p vddp 0 {vdd}
Vdd_l vddl 0 {vdd}
Vdd vdd 0 {vdd}
* ---- static controls
Vben ben 0 {vdd}
Vcen cen 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Viso iso 0 0
Vf1 f1 0 0
Vf0 f0 0 0
* ---- set 1: the chain
Xb ben vl vm vh vpb ibi ibp vddb 0 bias
Vref ref 0 PULSE(0 {vdd} 1.5n 10p 10p 1.24n 2.5n)
Vfb fb 0 PULSE(0 {vdd} {1.5n+toff} 10p 10p 1.24n 2.5n)
Ven en 0 PWL(0 0 1n 0 1.01n {vdd})
Xf ref fb en up upb dn dnb vddf 0 pfd
Xi up upb dn dnb cen t2 t1 t0 icp vint hold ibi vddi 0 cp_int
Xp up upb dn dnb cen t2 t1 t0 pcp ibp vddp 0 cp_prop
Xl icp vint hold pcp vprop vl vm vh vpb iso f1 f0 vddl 0 loop_filter
Ehold vmh 0 vm 0 1
Vhold vmh vint 0
* ---- set 2: DC currents
Xb2 ben vl2 vm2 vh2 vpb2 ibi2 ibp2 vdd 0 bias
Vu2 u2 0 0
Vu2b u2b 0 {vdd}
Vd2 d2 0 0
Vd2b d2b 0 {vdd}
Vo2v vi2 0 0.35
Vo2 o2 vi2 0
Xi2 u2 u2b d2 d2b cen t2 t1 t0 o2 vi2 h2 ibi2 vdd 0 cp_int
Vu3 u3 0 0
Vu3b u3b 0 {vdd}
Vd3 d3 0 0
Vd3b d3b 0 {vdd}
Eo3 vp3 0 vpb2 0 1
Vo3 o3 vp3 0
Xp2 u3 u3b d3 d3b cen t2 t1 t0 o3 ibp2 vdd 0 cp_prop

.control
set num_threads=1
set width=200
* ngspice makes a new plot at each analysis: values that cross analyses are
* kept in variables (set name = "$&vector")
* ------------------------------------------------ levels
op
let vddv = v(vdd)
set vddv = "$&vddv"
let half = vddv/2
set half = "$&half"
let vl_v = v(vl)
let vm_v = v(vm)
let vh_v = v(vh)
let vpb_v = v(vpb)
echo "vl_v = $&vl_v"
echo "vm_v = $&vm_v"
echo "vh_v = $&vh_v"
echo "vpb_v = $&vpb_v"
* ------------------------------------------------ currents per code (set 2)
* up and dn both on, each pump's out on an ideal source: the pumps' own 0 V
* probes (Vpup, Vpdn) give the up and dn currents; the replica loop of cp_int
* stays in its normal state (nothing is dumped into hold).
alter vu2 dc = $vddv
alter vu2b dc = 0
alter vd2 dc = $vddv
alter vd2b dc = 0
alter vu3 dc = $vddv
alter vu3b dc = 0
alter vd3 dc = $vddv
alter vd3b dc = 0
foreach c 0 1 2 3 4 5 6 7
  let cc = $c
  let b2 = floor(cc/4)
  let b1 = floor((cc-4*b2)/2)
  let b0 = cc-4*b2-2*b1
  let v2 = b2*$vddv
  let v1 = b1*$vddv
  let v0 = b0*$vddv
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let ip = 0.5*(i(v.xp2.vpup) + i(v.xp2.vpdn))*1e6
  let ii = 0.5*(i(v.xi2.vpup) + i(v.xi2.vpdn))*1e6
  set ip_$c = "$&ip"
  set ii_$c = "$&ii"
  echo "ip_ua_c$c = $&ip"
  echo "ii_ua_c$c = $&ii"
  if $c = 4
    let ip_mismatch_pct = 100*abs(i(v.xp2.vpup) - i(v.xp2.vpdn))/i(v.xp2.vpdn)
    echo "ip_mismatch_pct = $&ip_mismatch_pct"
  end
end
let ip_ua = $ip_4
let ii_ua = $ii_4
let ip_ratio_7_0 = $ip_7/$ip_0
let ii_ratio_7_0 = $ii_7/$ii_0
echo "ip_ua = $&ip_ua"
echo "ii_ua = $&ii_ua"
echo "ip_ratio_7_0 = $&ip_ratio_7_0"
echo "ii_ratio_7_0 = $&ii_ratio_7_0"
* ------------------------------------------------ cp_int mismatch at code 4
alter vt2 dc = $vddv
alter vt1 dc = 0
alter vt0 dc = 0
set mm = 0
foreach vo 0.20 0.35 0.50
  alter vo2v dc = $vo
  op
  let iu = i(v.xi2.vpup)
  let id = i(v.xi2.vpdn)
  let m = 100*abs(iu - id)/id
  echo "cp_int at out = $vo V: up $&iu A, dn $&id A, $&m %"
  if m > $mm
    set mm = "$&m"
  end
end
let mismatch_pct = $mm
echo "mismatch_pct = $&mismatch_pct"
* set 2 idle for the transients
alter vu2 dc = 0
alter vu2b dc = $vddv
alter vd2 dc = 0
alter vd2b dc = $vddv
alter vu3 dc = 0
alter vu3b dc = $vddv
alter vd3 dc = 0
alter vd3b dc = $vddv
alter vo2v dc = 0.35
* ------------------------------------------------ transients: fb - ref = 0, -4, +4 ps
* 8 reference cycles (1 ps step), measured over cycles 5-8
foreach k 0 1 2
  let off = 0
  if $k = 1
    let off = -4e-12
  end
  if $k = 2
    let off = 4e-12
  end
  let tfb = 1.5e-9 + off
  set off = "$&off"
  alter @vfb[pulse] = [ 0 $vddv $&tfb 10p 10p 1.24n 2.5n ]
  tran 1p 21.5n 0 1p
  meas tran qnet integ i(vhold) from=11.5n to=21.5n
  let q = -qnet/4
  set q_$k = "$&q"
  echo "offset $off s: cp_int net charge a cycle $&q C"
  if $k = 0
    meas tran wup trig v(up) val=$half rise=5 targ v(up) val=$half fall=5
    meas tran wdn trig v(dn) val=$half rise=5 targ v(dn) val=$half fall=5
    let pfd_min_pulse_ps = wup*1e12
    let pfd_min_pulse_dn_ps = wdn*1e12
    echo "pfd_min_pulse_ps = $&pfd_min_pulse_ps"
    echo "pfd_min_pulse_dn_ps = $&pfd_min_pulse_dn_ps"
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
    meas tran vprop_avg avg v(vprop) from=11.5n to=21.5n
    meas tran vpb_avg avg v(vpb) from=11.5n to=21.5n
    meas tran vpb_min min v(vpb) from=11.5n to=21.5n
    meas tran vpb_max max v(vpb) from=11.5n to=21.5n
    meas tran hold_avg avg v(hold) from=11.5n to=21.5n
    let vpb_ripple_mv = (vpb_max - vpb_min)*1e3
    echo "vpb_ripple_mv = $&vpb_ripple_mv"
  end
end
* the net charge is linear in the offset: zero crossing from the -4 / +4 ps runs
let slope = ($q_2 - $q_1)/8e-12
let spe_ps = -$q_0/slope*1e12
let ii_pulse_ua = slope*1e6
echo "spe_ps = $&spe_ps"
echo "slope of net charge: $&ii_pulse_ua uA (the integral current seen by the PFD)"
.endc
.end
