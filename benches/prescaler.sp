* prescaler bench: row 2, the E-TSPC divide-by-3/4 at 4.4 GHz in both modes
* Two prescalers side by side on one clock, mc held at 1 (divide by 3) and 0
* (divide by 4), run high from 270 ps, each q loaded by a counters instance (its mc output
* left open). Prints div3_err and div4_err: the largest |T_out/T_in - 3| (4)
* over 16 output periods, from the 5th q rising edge after 300 ps on (vdd/2 crossings),
* and each block's supply power.
* Clock: an ideal 4.4 GHz pulse with 20 ps ramps through one inverter.
.param sigvt=0
.param fck=4.4g
.param tck={1/fck}

* Supplies ramp up in 50 ps from 0 V (the operating point is then all zero,
* which converges at every corner); run stays low until 250 ps, so both blocks
* power up parked, and rises before the first clock edge at 350 ps.
Vdd  vdd  0 PWL(0 0 50p {vdd})
Vd3  vd3  0 PWL(0 0 50p {vdd})
Vd4  vd4  0 PWL(0 0 50p {vdd})
Vdc  vdc  0 PWL(0 0 50p {vdd})
Vck  cki  0 PULSE(0 {vdd} 350p 20p 20p {tck/2-20p} {tck})
Vrun run  0 PWL(0 0 250p 0 270p {vdd})
* clock inverter (bench part, not the design)
Nckn ck cki 0   0   nmos_lvt l=20n nfin=4
Nckp ck cki vdd vdd pmos_lvt l=20n nfin=4
* wire of the clock net between the two prescalers (follows wire_scale)
Cw_ck ck 0 {0.15f*wire_scale}

* divide by 3 (mc = 1) and by 4 (mc = 0)
Xp3 ck vd3 run q3 vd3 0 prescaler
Xp4 ck 0   run q4 vd4 0 prescaler
* counters as the load on q (N = 8 word; mc and fdiv left open)
Xc3 q3 0 vdc 0 run mco3 fdo3 vdc 0 counters
Xc4 q4 0 vdc 0 run mco4 fdo4 vdc 0 counters

* 22 divide-by-4 periods and a margin: 20.5 ns, at most 1 ps a step
.tran 1p 20.5n 0 1p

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
let fin = 4.4e9
let ok = 1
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
