* divider -- the whole feedback divider, N = 6 to 10 at 4.4 GHz, clocked through the pll's phase line and tap
.include $ROOT/analog/pll.sp
.include $ROOT/analog/divider.sp
.param sigvt=0
.param fck=4.4g
.param tck={1/fck}

* BENCH DRIVERS
* The logic's levels come through an inverter sized as the kit's INVx1; the
* ring node is stood for by a buffer sized as the kit's BUFx2.
.subckt drv_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ INVx1
Np y a vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ INVx1
Cw_y y vss {0.15f*wire_scale}
.ends drv_inv
.subckt drv_buf a y vdd vss
Nn1 m a vss vss nmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, first stage
Np1 m a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, first stage
Nn2 y m vss vss nmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, output stage
Np2 y m vdd vdd pmos_rvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}  $ BUFx2, output stage
Cw_m m vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
.ends drv_buf
* Clock path of the pll: phase buffer, 40 fF phase line, divider tap
.subckt ck_path in dck vdd vss
Xd in p vdd vss drv_buf
Xb p ph vdd vss phase_buf
Cl ph vss {40f*c_spread}
Xt ph dck vdd vss phase_tap
Cw_p p vss {0.15f*wire_scale}
Cw_ph ph vss {0.15f*wire_scale}
.ends ck_path

* SUPPLIES
* They ramp up in 50 ps from 0 V, so the operating point is all zero, which
* converges at every corner; run stays low until 270 ps, so the dividers
* power up parked.
Vdd  vdd  0 PWL(0 0 50p {vdd})
Vdv  vdv  0 PWL(0 0 50p {vdd})

* LEVELS AND CLOCK (sources are complements of the levels)
Vrun runn 0 PWL(0 {vdd} 250p {vdd} 280p 0)
Vlo lon 0 {vdd}
Vhi hin 0 0
Xdrun runn run vdd 0 drv_inv
Xdlo lon lo vdd 0 drv_inv
Xdhi hin hi vdd 0 drv_inv
Vck cki 0 PULSE(0 {vdd} 350p 20p 20p {tck/2-20p} {tck})
Xk6 cki ck6 vdd 0 ck_path
Xk7 cki ck7 vdd 0 ck_path
Xk8 cki ck8 vdd 0 ck_path
Xk9 cki ck9 vdd 0 ck_path
Xk10 cki ck10 vdd 0 ck_path

* DIVIDERS
*     ck   nc3 a1 a0 run fdiv
Xd6  ck6  lo  lo lo run f6  vdv 0 divider
Xd7  ck7  lo  lo hi run f7  vdv 0 divider
Xd8  ck8  lo  hi lo run f8  vdv 0 divider
Xd9  ck9  hi  lo lo run f9  vdv 0 divider
Xd10 ck10 hi  lo hi run f10 vdv 0 divider
* fdiv load: a PFD input and the logic's counter
Cl6  f6  0 2f
Cl7  f7  0 2f
Cl8  f8  0 2f
Cl9  f9  0 2f
Cl10 f10 0 2f

* N = 10: the 13th fdiv edge comes near 29.8 ns
.tran 2p 30.6n 0 2p

.control
set num_threads=1
run
let tend = time[length(time)-1]
if tend < 30.5e-9
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
let vh = v(vdd)[length(time)-1]/2
* the clock period from the source itself, so a swept fck is judged at its own period
let tk0 = -1
let tk1 = -1
meas tran tk0 when v(cki)=$&vh rise=2
meas tran tk1 when v(cki)=$&vh rise=42
let tin = (tk1 - tk0)/40
let fin = 1/tin
let ok = 1
if tk0 < 0
  let ok = 0
end
if tk1 < 0
  let ok = 0
end
* the first clock edge at the prescaler after run rises
let tc1 = -1
meas tran tc1 when v(ck8)=$&vh td=300p rise=1
if tc1 < 0
  let ok = 0
end
let errs = vector(5)
let lat = vector(5)
let d1 = vector(5)
let ds = vector(5)
let tf = vector(11)
let j = 0
* 10 fdiv periods from the 3rd rising edge
foreach n 6 7 8 9 10
  let k = 0
  while k < 11
    let r = k + 3
    let tx = -1
    meas tran tx when v(f$n)=$&vh td=300p rise=$&r
    if tx < 0
      let ok = 0
    end
    let tf[k] = tx
    let k = k + 1
  end
  let per = tf[1,10] - tf[0,9]
  let errs[j] = vecmax(abs(per*fin - $n))
  let tx = -1
  meas tran tx when v(f$n)=$&vh td=300p rise=1
  if tx < 0
    let ok = 0
  end
  let lat[j] = floor((tx - tc1)/tin) + 1
  let d1[j] = (tx - tc1 - (lat[j] - 1)*tin)*1e12
  let ds[j] = (tf[10] - tc1 - floor((tf[10] - tc1)/tin)*tin)*1e12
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
meas tran idv avg i(Vdv) from=5n to=30n
let pdv = -idv*2*vh*1e3/5
echo "pwr_divider_avg_mw = $&pdv"
.endc
.end
