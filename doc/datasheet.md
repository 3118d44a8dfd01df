# hokku-clock datasheet (second cut, pre-layout)

Integer-N dual-path charge-pump PLL on ASAP7 FinFETs, 0.7 V ± 5 %, 0 to 110 °C.
A 400 MHz reference gives 2.4 to 4.0 GHz on eight phases (N = 6 to 10). Every
figure here is simulated on the hand-written SPICE netlists with the kit's
models and no layout, or computed by the sampled loop model from block runs on
those netlists; each table says which and names its run. The runs are listed
in `doc/runs.md` (RG, PH, PD, PB, L3, X3, X3R, X3L, FC2, FFC and C5, all on 2026-12-22;
C5 is the whole sign-off of commit 5753a20 on a clean clone).

Not on this sheet yet: the reference spur. The layout stage of this IP is the doubled wire load
(`wire_scale = 2`, 0.30 fF on every net); `doc/margins.md` gives every row's
margin at 1× and 2×, and the tables below add the 2× figures where the
specification asks for a view versus corner.

## Ports of the `pll` level (`analog/pll.sp`)

| Port | Dir | Meaning |
|---|---|---|
| ref | in | 400 MHz reference |
| b4..b0 | in | band code, 0 slowest, 31 fastest |
| trim2..trim0 | in | pump trim code, I = I0·1.23^code for both pumps |
| nc3, a1, a0 | in | divider: N = 3·(2 + nc3) + (2·a1 + a0), A ≤ Nc |
| run, ring_en, pfd_en, cpi_en, cpp_en | in | enables (closing and wake sequence) |
| iso | in | high: C_i isolated from the integral pump (T-switch) |
| frc1, frc0 | in | force vint: 00 off, 01 vl, 10 vm, 11 vh |
| bias_en | in | bias on |
| ph0..ph7 | out | eight phases, 45° apart, each on a 40 fF line |
| fdiv | out | divided clock, to the logic's counter |

The logic (`rtl/pll_control.sv`) drives every input but `ref`; its ports and
registers are in `doc/logic.md`.

## Output range and bands (row 1, ring bench, runs C5, X3 and X3R, schematic)

| Corner | f_low 1× (band 0, vint 0.20 V) | f_low 2× | f_high 1× (band 31, vint vdd − 0.20 V) | f_high 2× | least band overlap 1× / 2× | K_vi/f over the bands (1×) |
|---|---|---|---|---|---|---|
| tt | 1.307 GHz | 1.297 | 5.851 GHz | 5.146 | 52.9 / 46.7 % | 0.621 to 0.646 /V |
| ss_hot | 0.805 | 0.799 | 4.386 | **3.803** | 39.0 / 35.4 | 0.621 to 0.663 |
| ss_cold | 0.856 | 0.850 | 4.946 | 4.272 | 50.5 / 48.2 | 0.861 to 0.908 |
| ff_cold | 2.072 | 2.054 | 7.166 | 6.408 | 59.6 / 52.3 | 0.530 to 0.544 |
| ff_hot | 1.904 | 1.887 | 6.374 | 5.711 | 53.4 / 44.5 | 0.420 to 0.433 |

Limits: f_low ≤ 2.4 GHz, f_high ≥ 4.0 GHz, overlap ≥ 10 %. K_vp is a third of
the vint device's gain by device ratio; at the lock points it is 0.308 to
0.352 of the slope the logic counts at the target, and 0.318 to 0.399 of the
local K_vi (model bench, run M6).
With the wire loads doubled the top band falls 12 to 13 %, and at ss_hot it
misses row 1 (3.803 GHz). The off bank units' floating plates, each with its
own wire load, are most of the loss; a bank with its coarse units behind
transmission gates met row 1 at 2× (4.445 GHz at ss_hot) but moved row 5 at
ff_hot past its limit, so the ring stays as it is and the 2× miss is listed
(`doc/failures.md`, ring 16).

![tuning curves at tt](img/tuning_tt.png)

## Phase spacing and duty cycle versus corner (rows 3 and 4, phases bench, runs C5 and X3, schematic)

Ring, 24 buffers, eight 40 fF lines and the divider tap with its dummies, set
to 3.2 GHz with no mismatch, then 50 seeds at 10 mV σ on every device. Runs PH
and C5 have the wire loads at 1× (the same figures), run X3 at 2×.

| Corner | setting 1× | spacing 1× | spacing 2× | duty low 1× | duty low 2× | duty high 1× | duty high 2× |
|---|---|---|---|---|---|---|---|
| tt | band 22, vint 0.3885 V, 3.2032 GHz | 4.92 ps | 4.86 ps | 48.43 % | 48.71 % | 53.16 % | 53.33 % |
| ss_hot | band 28, 0.3184 V, 3.2038 GHz | 5.40 | 5.24 | 46.24 | 46.79 | 51.62 | 51.86 |
| ss_cold | band 27, 0.3315 V, 3.2002 GHz | 5.73 | 5.73 | 47.91 | 47.59 | 53.33 | 53.08 |
| ff_cold | band 13, 0.3565 V, 3.2035 GHz | 4.57 | 4.56 | 48.40 | 48.52 | 52.70 | 52.77 |
| ff_hot | band 16, 0.3261 V, 3.2023 GHz | 4.82 | 4.81 | 47.59 | 48.05 | 52.29 | 52.58 |

Spacing is the largest |mean| + 3σ over the eight pairs; duty low and high
are the least mean − 3σ and the greatest mean + 3σ over the eight lines.
Limits ±5 ps and 48 to 52 %: spacing is missed at ss_hot and ss_cold, duty at
every corner, after three recorded attempts (`doc/failures.md`, ring 8 to 11).
At 2× the ring takes one band higher for 3.2 GHz and the figures move by
0.5 ps and 0.6 % at most. The mean spacing errors are under 0.3 ps, so the
divider tap adds no visible skew.

## Divider (row 2 and the divider rows, runs PD and M3, schematic)

| Corner | ÷3 at 4.4 GHz | ÷4 at 4.4 GHz | N = 6 to 10 at 4.4 GHz | ring's extremes, N = 6 and 10 |
|---|---|---|---|---|
| tt | 0.0024 | 0.0025 | 5.2e-5 | 0.00031 |
| ss_hot | 0.0027 | 0.0026 | 4e-5 | 0.00037 |
| ss_cold | 0.0026 | 0.0025 | 4e-5 | 0.00037 |
| ff_cold | 0.0020 | 0.0020 | 4e-5 | 0.00021 |
| ff_hot | 0.0025 | 0.0025 | 4e-5 | 0.00027 |

Each figure is the worst |T_out/T_in − ratio|; the limit is 0.02. Every N
divides from 0.5 GHz at ff_hot up to 8.5 GHz at ss_hot and 7.0 GHz at ss_cold
(hand sweep through the pll's tap, `doc/pumps_divider.md`). Clocked through
the pll's own phase buffer, line and tap at ss_hot, the prescaler in both
modes and the whole divider at N = 6 to 10 work up to 8.5 GHz with the wire
loads at 1× and up to 7.0 GHz at 2×, the next clock of the sweep failing
(run FC2, `doc/margins.md`): the E-TSPC divider runs 59 % past 4.4 GHz at
the layout stage.

## Pumps, PFD and bias (pfdcp bench, run P9, schematic)

| Corner | I_p, codes 0 / 4 / 7 (µA) | I_i, codes 0 / 4 / 7 (µA) | I_p up/dn, codes 0 / 7 | I_i up/dn, codes 0 / 7 | I_p0·R_p/vdd | static phase error | vpb | shortest up / dn pulse |
|---|---|---|---|---|---|---|---|---|
| tt | 113.3 / 194.8 / 290.7 | 10.76 / 18.69 / 28.23 | −3.29 / −5.45 % | +0.07 / −0.17 % | 0.809 | +1.10 ps | 0.350 V | 42.8 / 40.7 ps |
| ss_hot | 88.2 / 150.0 / 220.5 | 8.61 / 14.88 / 22.43 | −3.39 / −8.65 | +0.54 / +0.02 | 0.796 | +1.34 | 0.332 | 58.5 / 55.8 |
| ss_cold | 86.2 / 148.2 / 221.1 | 8.31 / 14.43 / 21.79 | −4.72 / −6.74 | +0.07 / −0.06 | 0.778 | +1.19 | 0.332 | 54.4 / 50.9 |
| ff_cold | 151.2 / 260.5 / 390.0 | 14.22 / 24.70 / 37.32 | −2.64 / −4.05 | +0.04 / −0.29 | 0.823 | +0.75 | 0.367 | 33.4 / 31.9 |
| ff_hot | 153.9 / 263.2 / 389.8 | 14.69 / 25.41 / 38.32 | −1.13 / −4.64 | +0.39 / −0.08 | 0.838 | +0.53 | 0.367 | 36.5 / 35.4 |

Run P9 (`signoff sim signoff/hokku.toml pfdcp` at the five corners,
2026-12-24, on commit 6266859): each pump on the real loop filter and bias,
the AOI21 PFD with its delayed enable, trim steps of 1.15. The static phase
error is a stretch row (±5 ps): met at every corner (it was −2.75 to
−5.08 ps with the old PFD and vint held by a source, run C9). I_p0·R_p/vdd
is the trim law's constant (0.809 at tt); it drifts −3.9 % (ss_cold) to
+3.5 % (ff_hot), over the plan's 3 % (listed, `bias-ratiometric-drift`), and
cp_prop's up/dn mismatch reaches −8.65 % at ss_hot, code 7 (listed,
`cp_prop-mismatch`). The shortest pulse is the PFD's at zero phase error;
the pumps deliver their charge from about 50 ps at ss_hot
(`doc/pumps_divider.md`, Shortest pulse).

Static phase error versus corner, with the wire loads at 1× (run P9) and
2× (run P10, at the slow corners only):

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1× | +1.10 ps | +1.34 | +1.19 | +0.75 | +0.53 |
| 2× | not run | +2.14 | +1.95 | not run | not run |

At 2× the shortest pulse grows to 77.5 ps at ss_hot and 72.2 ps at ss_cold
(run P10). With the old PFD the static phase error was −3.40 to −4.65 ps at
1× and −5.81 ps at ss_cold at 2× (runs PB, X3).

## Loop dynamics (rows 5 and 6, model bench, run M6, model)

| Corner | bandwidth, least | bandwidth, greatest | phase margin, least | relock after 10 µs | drift headroom (stretch) | trim codes, N = 6 to 10 |
|---|---|---|---|---|---|---|
| tt | 9.737 MHz | 10.821 MHz | 67.06° | 14 cycles | −18.2 % | 1, 0, 4, 3, 3 |
| ss_hot | 9.147 | 10.167 | 66.36 | 19 | 13.5 | 2, 4, 1, 5, 6 |
| ss_cold | 9.111 | 10.844 | 66.07 | 17 | −43.4 | 0, 0, 0, 0, 3 |
| ff_cold | 9.013 | 10.517 | 66.18 | 13 | −43.0 | 4, 1, 2, 2, 4 |
| ff_hot | 9.304 | 10.870 | 66.19 | 15 | −8.3 | 4, 3, 2, 6, 4 |

Over every N from 6 to 10 and band used, with R_p, C_p and C_i each at 0.8, 1.0
and 1.2, after trim. Limits: 8 to 12 MHz, 55° at least, 100 cycles at most.
The model takes K_vi and K_vp at each N's lock point as ±25 mV central
differences of the ring's f(vint, vprop) (R12, R13); K_vp there is 0.308 to
0.352 of the slope the logic counts at the target. Run M6 is `signoff sim
signoff/hokku.toml model --corner tt` and `python3 benches/model.py --stage
model --corner C --out /work/runs/m6/C` for the other four, 2026-12-23, with
the trim steps of 1.15; before them (steps of 1.10, run M5) ss_hot's N = 10
reached only 7.957 MHz at code 7 (`doc/failures.md`, the loop rows, 5).

## Standby droop and wake versus corner (model bench, run C5, schematic)

| Corner | droop of vint in 10 µs from 0.20 V / mid-window / vdd − 0.20 V | leak on C_i at the top | restart offset, N = 6 / 8 / 10 | PFD reset pulse |
|---|---|---|---|---|
| tt | +0.005 / +0.051 / +0.190 mV | 0.095 nA | −22.2 / +21.4 / +44.4 ps | 79.3 ps |
| ss_hot | +0.003 / +0.030 / +0.101 | 0.061 | +59.4 / +95.9 / +111.3 | 109.9 |
| ss_cold | +0.003 / +0.025 / +0.089 | 0.053 | +12.2 / +53.0 / +71.8 | 100.1 |
| ff_cold | +0.008 / +0.106 / +0.420 | 0.168 | −51.0 / −5.8 / +18.0 | 61.6 |
| ff_hot | +0.005 / +0.119 / +0.445 | 0.178 | −39.9 / +12.6 / +39.0 | 68.5 |

The droop is that of cp_int, loop_filter and bias together in standby, with
no shunt on the held nodes, over 10 µs from three starting points of vint
(the window's ends and its middle); the budget is 2 mV. The worst, 0.445 mV
at ff_hot from the top of the window, leaves 78 % of the budget. It is about
twice run M3's (0.244 mV): the 24-fin T-switches of the vm force from vpb
leak more into the held C_i (`doc/failures.md`, the loop 8).

## Transistor loop at N = 8, 3.2 GHz (loop bench, schematic)

Band and trim come from the logic's calibration at the corner. The loop bench
has three parts (`doc/loop.md`): (a) the whole transistor `pll` from preset
codes and vint at the corner's lock point with the reference 100 ps off its
restart, whose first ten cycles show the count, the sign of the correction
and agreement with the model from the same state, and its power 15 to 24
cycles after the wake; (b) from the logic's PRESET (vh, then vpb forced
through the loop filter's own switches, CLOSE's stop, the wake), the settling
run, 360 cycles, then the 50 ps phase step and the 1 % frequency step, on
transistor PFD, pumps, filter and bias with a phase-domain view of the ring
and divider fitted at the corner over the span the run crosses; (c) (b) on
the whole transistor `pll`, outside CI. Lock is part (b)'s, from the wake,
given only when part (a)'s first cycles are right.

| Corner | band | trim | first ten cycles (a) | power (a) | lock (b), from PRESET | settled phase error (b) | phase step (b) | frequency step (b) |
|---|---|---|---|---|---|---|---|---|
| tt | 22 | 4 | 8 ring cycles a period, 79.77 % corrected (the model 88.87 %, 11.48 % apart) | 2.846 mW | 297.5 ns | −1.06 ps | 10.40 % | 7.17 % |
| ss_hot | 28 | 1 | 8, 80.59 % (86.61 %, 7.48 % apart) | 1.978 | 535.0 | −0.23 | 12.11 | 4.05 |
| ss_cold | 27 | 0 | 8, 80.63 % (88.90 %, 10.38 % apart) | 2.028 | 285.0 | −1.47 | 10.24 | 4.04 |
| ff_cold | 13 | 2 | 8, 82.60 % (96.56 %, 16.75 % apart) | 3.993 | 165.0 | −1.73 | 6.12 | 10.90 |
| ff_hot | 16 | 2 | 8, 86.60 % (92.20 %, 6.04 % apart) | 3.849 | 210.0 | −0.50 | 9.46 | 11.01 |

Run LP6 (`signoff sim signoff/hokku.toml loop --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`, 2026-12-24, on commit 23d4465:
cp_int's hold loop with Cff and the ring's stop, before phase_buf's lvt
pair). Limits: lock within 1000 ns, power 12 mW at tt, step agreement within
20 %, part (a) within 20 % of the model from the same state: all met at
every corner. From the lock point with the reference 100 ps off (run N6, the
same circuits) lock read 44.9 to 142.4 ns.

The step figures compare with the model on the ring's measured surface and the
proportional pump's current over vprop, both from the corner's own runs.
Part (c), the same deck on the whole transistor `pll` from PRESET, on the
present circuits (runs PC5 to PC7, 2026-12-25; ff_cold at a 3.5 ps step,
where the 5 ps deck stops): lock 297.5, 172.5 and 195.0 ns at tt, ff_cold
and ff_hot; phase step 10.21, 12.86 and 7.23 %; frequency step 11.42, 12.95
and **19.42 %**; settled phase error +1.92, +1.10 and +1.69 ps; power 2.839,
4.004 and 3.847 mW. On transistors the frequency step reads 1.8 to 8.4
points above part (b)'s, and at ff_hot 0.58 points under the limit. Its
settled phase error agrees with pfdcp's static phase error; part (b)'s reads
about 2 to 3 ps lower from the view (`doc/loop.md`).

With the wire loads doubled (run X3L, the loop bench at `wire_scale = 2` on
commit 5753a20, its model fed by its own 2× block runs):

| Corner | lock | settled phase error | power | phase step | frequency step |
|---|---|---|---|---|---|
| tt | 482.5 ns | −7.81 ps | 2.863 mW | 45.3 % | 63.6 % |
| ss_hot | 345.0 | −6.94 | 2.028 | 15.7 | 28.4 |
| ss_cold | 440.0 | −6.52 | 2.033 | 20.5 | 12.4 |
| ff_cold | 130.0 | −4.51 | 4.060 | 16.7 | 16.4 |
| ff_hot | 125.0 | −4.24 | 3.967 | 8.1 | 28.7 |

Lock and power hold at 2× at every corner. These step figures are against
the linear model (run X3L), not the model on the surface; they have not been
measured again at 2×.

The two plots below are of run LP6 at tt, part (b): vh forced, PRESET's
force to vpb with the ring running, CLOSE's stop, the wake at 138.8 ns, the
settle, and both steps.

![settling and steps at tt, part (b)](img/lock_tt.png)
![step responses at tt, part (b)](img/steps_tt.png)

## Phase noise and jitter versus corner (row 7, model bench, run C5, model)

The integrated jitter is an **estimate**: ngspice has no periodic noise
analysis, so each block's device noise comes from `.noise` at its operating
points and the ring's from `.noise` at 24 instants of its cycle weighted by
its impulse sensitivity, measured with charge kicks in a transient; each
source is shaped by the sampled loop model's transfer from its point of entry
and integrated from 100 kHz to 200 MHz (`doc/noise.md`). It is not taken from
a noiseless transient. N = 8, 3.2 GHz, with the band and trim that the
calibration picks at the corner.

| Corner | jitter, 100 kHz to 200 MHz | L(1 MHz) | L(10 MHz) | ring alone, L(1 MHz) | loop power (loop bench) | figure of merit |
|---|---|---|---|---|---|---|
| tt | 1.860 ps | −106.6 dBc/Hz | −105.7 dBc/Hz | −82.9 dBc/Hz | 2.824 mW | −230.1 dB |
| ss_hot | **2.689** | −104.7 | −102.3 | −80.3 | 1.998 | −228.4 |
| ss_cold | 2.258 | −104.1 | −104.0 | −81.7 | 2.029 | −229.9 |
| ff_cold | 1.475 | −113.6 | −106.8 | −84.7 | 4.032 (run C6) | −230.6 (C6's power) |
| ff_hot | 1.836 | −113.6 | −104.7 | −83.5 | 3.926 | −228.8 |

Limit 5 ps at the worst corner: met with 46 % margin (ss_hot). The figure of
merit is 10·log10(σ²·P / 1 mW) with σ the integrated jitter and P the whole
`pll`'s supply in lock from the same run's loop bench (`python -m model.noise
--loop`). A flat −150 dBc/Hz floor on the 400 MHz reference, left out of row
7, would add 75 to 87 fs rms in quadrature. Each source's part at each corner
is in `doc/noise.md`; the ring's own thermal noise is 75 to 86 % of the
variance.

![phase noise by source at tt](img/noise_tt.png)

## The logic, routed (flow bench, run FL3)

`pll_control` through the kit's stock OpenROAD flow on asap7, RVT cells
(`doc/logic.md`, run FL4): 6,141 standard cells and 640.47 µm² of cells, as the flow
reports them (`6_report.json`; the core is sized for 40 % utilisation).
Worst setup slack +339.3 ps at the slow corner and worst hold slack +17.0 ps
at the fast corner, against ref at 2.5 ns and fdiv at 818 ps with 50 ps of
uncertainty and a 5 % derate, from OpenSTA on the routed design's extracted
parasitics; 0 violations after detailed routing.

## Power by block at tt

| Block | Power | Run |
|---|---|---|
| bias | 92 µW | PB |
| pfd | 4 µW | PB |
| cp_int | 16 µW | PB |
| cp_prop | 134 µW | PB |
| loop_filter | 0.002 µW | PB |
| ring at 3.20 GHz | 1.02 mW | hand deck at tt, band 22 (`doc/ring.md`) |
| 24 phase_buf and 8 taps with the 40 fF lines | 1.51 mW | hand deck at tt, 3.2 GHz, band 22, with phase_buf of commit f564467 (1.523 mW before it) |
| divider at 4.4 GHz, mean of N = 6 to 10 | 0.045 mW | PD, divider at tt |
| whole pll, locked at 3.2 GHz | 2.848 mW | N2, loop part (a) at tt |
| logic (`pll_control`), routed | 0.5200 mW, as the flow reports it (switching from its default activity, not a simulated workload) | FL4 |

In standby (en low) the ring, its 24 line drivers and the 8 taps park with
every output and line at vdd and no fight. Their supply power, the worse of
band 0 with vint at 0.20 V and band 31 at vdd − 0.20 V (ring bench):

| Corner | standby power, the worse of band 0 and band 31 |
|---|---|
| tt | 0.284 µW |
| ss_hot | 2.313 |
| ss_cold | 0.053 |
| ff_cold | 0.163 |
| ff_hot | 5.864 (11.605 with phase_buf all slvt, run S5) |

Run C15 (CI on commit 65cfb6b, the ring bench at five corners).

The architecture's budget is 10 µW (project row `ring_standby`), met at every
corner. The two phase_buf devices that are off while stopped are lvt, which
leak about a sixth of slvt (`doc/failures.md`, ring 28). About 4 µW of ff_hot's remainder is
the ring's own slvt output stage. Bias and cp_int's op-amp stay on in standby
(92 and 16 µW, the table above).
