* divider bench: the whole feedback divider, N = 6 to 10 at 4.4 GHz
* Five dividers side by side on one clock (N set by nc3/a1/a0 ties), run low
* through the supply ramp and high from 270 ps, before the first ck edge.
* Prints n_err = the largest |T_out/T_in - N| over all five, each over 16
* fdiv periods from its 3rd rising edge on (vdd/2 crossings), n6_err..n10_err,
* and the run latency: the ck rising edge (counted from the first one after
* run rises) on which the first fdiv rising edge comes, and that edge's delay
* beside the steady-state delay.
* Clock: an ideal 4.4 GHz pulse with 20 ps ramps through one inverter.
.include $ROOT/analog/divider.sp
.param sigvt=0
.param fck=4.4g
.param tck={1/fck}

* Supplies ramp up in 50 ps from 0 V (the operating point is then all zero,
* which converges at every corner); run stays low until 250 ps, so the
* dividers power up parked, and rises before the first clock edge at 350 ps.
Vdd  vdd  0 PWL(0 0 50p {vdd})
Vdv  vdv  0 PWL(0 0 50p {vdd})
Vck  cki  0 PULSE(0 {vdd} 350p 20p 20p {tck/2-20p} {tck})
Vrun run  0 PWL(0 0 250p 0 270p {vdd})
* clock inverter (bench part, not the design); ck parks high while run is low
Nckn ck cki 0   0   nmos_lvt l=20n nfin=6
Nckp ck cki vdd vdd pmos_lvt l=20n nfin=6

*        ck nc3 a1  a0  run fdiv
Xd6  ck 0   0   0   run f6  vdv 0 divider
Xd7  ck 0   0   vdv run f7  vdv 0 divider
Xd8  ck 0   vdv 0   run f8  vdv 0 divider
Xd9  ck vdv 0   0   run f9  vdv 0 divider
Xd10 ck vdv 0   vdv run f10 vdv 0 divider
* fdiv load: a PFD input and the logic's counter, a few fF
Cl6  f6  0 2f
Cl7  f7  0 2f
Cl8  f8  0 2f
Cl9  f9  0 2f
Cl10 f10 0 2f

* N = 10: 19 periods after the start, 43.6 ns; at most 1 ps a step
.tran 1p 44.2n 0 1p

.control
set num_threads=1
run
let tend = time[length(time)-1]
if tend < 44.1e-9
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
let vh = v(vdd)[length(time)-1]/2
let fin = 4.4e9
let tin = 1/fin
let ok = 1
let tc1 = -1
meas tran tc1 when v(ck)=$&vh td=300p rise=1
if tc1 < 0
  let ok = 0
end
let errs = vector(5)
let lat = vector(5)
let d1 = vector(5)
let ds = vector(5)
let tf = vector(17)
let j = 0
foreach n 6 7 8 9 10
  let k = 0
  while k < 17
    let r = k + 3
    let tx = -1
    meas tran tx when v(f$n)=$&vh td=300p rise=$&r
    if tx < 0
      let ok = 0
    end
    let tf[k] = tx
    let k = k + 1
  end
  let per = tf[1,16] - tf[0,15]
  let errs[j] = vecmax(abs(per*fin - $n))
  let tx = -1
  meas tran tx when v(f$n)=$&vh td=300p rise=1
  if tx < 0
    let ok = 0
  end
  let lat[j] = floor((tx - tc1)/tin) + 1
  let d1[j] = (tx - tc1 - (lat[j] - 1)*tin)*1e12
  let ds[j] = (tf[16] - tc1 - floor((tf[16] - tc1)/tin)*tin)*1e12
  let j = j + 1
end
if ok = 0
  echo "ERROR: a crossing was not found"
  quit 1
end
let nerr = vecmax(errs)
let e6 = errs[0]
let e7 = errs[1]
let e8 = errs[2]
let e9 = errs[3]
let e10 = errs[4]
echo "n_err = $&nerr"
echo "n6_err = $&e6"
echo "n7_err = $&e7"
echo "n8_err = $&e8"
echo "n9_err = $&e9"
echo "n10_err = $&e10"
let l6 = lat[0]
let l10 = lat[4]
let l8 = lat[2]
let d8 = d1[2]
let s8 = ds[2]
let dmax = vecmax(abs(d1 - ds))
echo "run_lat_n6_edges = $&l6"
echo "run_lat_n8_edges = $&l8"
echo "run_lat_n10_edges = $&l10"
echo "run_first_delay_n8_ps = $&d8"
echo "run_steady_delay_n8_ps = $&s8"
echo "run_delay_diff_max_ps = $&dmax"
meas tran idv avg i(Vdv) from=10n to=43n
let pdv = -idv*2*vh*1e3/5
echo "pwr_divider_avg_mw = $&pdv"
.endc
.end
