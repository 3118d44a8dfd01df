* prescaler -- the E-TSPC divide-by-3/4 at 4.4 GHz in both modes, clocked through the pll's phase line and tap
.include $ROOT/analog/pll.sp
.param sigvt=0
.param fck=4.4g
.param tck={1/fck}

* BENCH DRIVERS
* The logic's levels come through an inverter sized as the kit's INVx1; mc
* through one as strong as the counters' AOI222 stacks (1 fin lvt a side);
* the ring node is stood for by a buffer sized as the kit's BUFx2.
.subckt drv_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ INVx1
Np y a vdd vdd pmos_rvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}  $ INVx1
Cw_y y vss {0.15f*wire_scale}
.ends drv_inv
.subckt drv_mc a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as two 2-fin lvt in series
Np y a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}  $ as three 3-fin lvt in series
Cw_y y vss {0.15f*wire_scale}
.ends drv_mc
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
* converges at every corner; run stays low until 270 ps, so both blocks
* power up parked.
Vdd  vdd  0 PWL(0 0 50p {vdd})
Vd3  vd3  0 PWL(0 0 50p {vdd})
Vd4  vd4  0 PWL(0 0 50p {vdd})
Vdc  vdc  0 PWL(0 0 50p {vdd})

* LEVELS AND CLOCK (sources are complements of the levels)
Vrun runn 0 PWL(0 {vdd} 250p {vdd} 280p 0)
Vm3 m3n 0 0
Vm4 m4n 0 {vdd}
Vlo lon 0 {vdd}
Vhi hin 0 0
Xdrun runn run vdd 0 drv_inv
Xdm3 m3n mc3 vdd 0 drv_mc
Xdm4 m4n mc4 vdd 0 drv_mc
Xdlo lon lo vdd 0 drv_inv
Xdhi hin hi vdd 0 drv_inv
Vck cki 0 PULSE(0 {vdd} 350p 20p 20p {tck/2-20p} {tck})
Xk3 cki ck3 vdd 0 ck_path
Xk4 cki ck4 vdd 0 ck_path

* DIVIDE BY 3 (MC = 1) AND BY 4 (MC = 0)
Xp3 ck3 mc3 run q3 vd3 0 prescaler
Xp4 ck4 mc4 run q4 vd4 0 prescaler
* counters as the load on q (N = 8 word; their mc and fdiv left open)
Xc3 q3 lo hi lo run mco3 fdo3 vdc 0 counters
Xc4 q4 lo hi lo run mco4 fdo4 vdc 0 counters

* 22 divide-by-4 periods and a margin
.tran 2p 20.5n 0 2p

.control
set num_threads=1
run
* the analysis must have reached its end (ASAP7 can abort silently)
let tend = time[length(time)-1]
if tend < 20.4e-9
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
let vh = v(vdd)[length(time)-1]/2
* the clock period from the source itself, so a swept fck is judged at its own period
let tk0 = -1
let tk1 = -1
meas tran tk0 when v(cki)=$&vh rise=2
meas tran tk1 when v(cki)=$&vh rise=42
let fin = 40/(tk1 - tk0)
let ok = 1
if tk0 < 0
  let ok = 0
end
if tk1 < 0
  let ok = 0
end
let tq3 = vector(17)
let tq4 = vector(17)
let k = 0
while k < 17
  let r = k + 5
  let tx = -1
  meas tran tx when v(q3)=$&vh td=300p rise=$&r
  if tx < 0
    let ok = 0
  end
  let tq3[k] = tx
  let tx = -1
  meas tran tx when v(q4)=$&vh td=300p rise=$&r
  if tx < 0
    let ok = 0
  end
  let tq4[k] = tx
  let k = k + 1
end
if ok = 0
  echo "ERROR: a q crossing was not found"
  quit 1
end
let per3 = tq3[1,16] - tq3[0,15]
let per4 = tq4[1,16] - tq4[0,15]
let e3 = vecmax(abs(per3*fin - 3))
let e4 = vecmax(abs(per4*fin - 4))
* power over the measured window, per block
let t0 = tq4[0]
let t1 = tq4[16]
meas tran i3 avg i(Vd3) from=$&t0 to=$&t1
meas tran i4 avg i(Vd4) from=$&t0 to=$&t1
meas tran ic avg i(Vdc) from=$&t0 to=$&t1
let p3 = -i3*2*vh*1e3
let p4 = -i4*2*vh*1e3
let pc = -ic*1e3*vh
echo "div3_err = $&e3"
echo "div4_err = $&e4"
echo "pwr_div3_mw = $&p3"
echo "pwr_div4_mw = $&p4"
echo "pwr_counters_mw = $&pc"
.endc
.end
