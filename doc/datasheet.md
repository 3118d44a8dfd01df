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

## Output range and bands (row 1, ring bench, runs C20 and X4, schematic)

| Corner | f_low 1× (band 0, vint 0.20 V) | f_low 2× | f_high 1× (band 31, vint vdd − 0.20 V) | f_high 2× | least band overlap 1× / 2× | K_vi/f over the bands (1×) |
|---|---|---|---|---|---|---|
| tt | 1.441 GHz | 1.395 | 6.375 GHz | 5.958 | 52.0 / 57.9 % | 0.625 to 0.662 /V |
| ss_hot | 0.923 | 0.896 | 4.831 | 4.469 | 32.9 / 46.5 | 0.621 to 0.683 |
| ss_cold | 0.987 | 0.957 | 5.458 | 5.039 | 43.7 / 55.7 | 0.865 to 0.931 |
| ff_cold | 2.152 | 2.077 | 7.715 | 7.295 | 65.3 / 50.9 | 0.535 to 0.553 |
| ff_hot | 1.973 | 1.906 | 6.856 | 6.489 | 60.5 / 42.3 | 0.422 to 0.438 |

Limits: f_low ≤ 2.4 GHz, f_high ≥ 4.0 GHz, overlap ≥ 10 %: met at every
corner at both wire loads. The coarse bank units sit behind transmission
gates with their capacitors to ground, so an off unit's plate and wire leave
the node, and no device only loads a node (R35, R40): with the wire loads
doubled the top band falls 5 to 8 % (12 to 13 % before), to 4.469 GHz at
ss_hot, 12 % over the row, room for the ring pair's 3 % (`doc/ring.md`,
`doc/failures.md`, ring 29). K_vp is a third of the vint device's gain by
device ratio; at the lock points it is 0.31 to 0.34 of the slope the logic
counts at the target (model bench, runs M9, M10). The band grid's top steps
are up to 10 %, so a target can sit up to about 0.06 V from vm; the trim
reaches the slopes of both bands around every target (`doc/model.md`, the
trim's reach).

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

## Pumps, PFD and bias (pfdcp bench, run C20, schematic)

| Corner | I_p, codes 0 / 4 / 7 (µA) | I_i, codes 0 / 4 / 7 (µA) | I_p up/dn, codes 0 / 7 | I_i up/dn, codes 0 / 7 | I_p0·R_p/vdd | static phase error | vpb | shortest up / dn pulse |
|---|---|---|---|---|---|---|---|---|
| tt | 81.6 / 189.0 / 346.5 | 7.73 / 18.14 / 34.04 | −3.05 / −6.58 % | +0.06 / −0.26 % | 0.583 | +1.44 ps | 0.350 V | 42.8 / 40.7 ps |
| ss_hot | 63.7 / 145.5 / 259.5 | 6.21 / 14.45 / 27.00 | −2.75 / −11.25 | +0.74 / −0.13 | 0.575 | +2.18 | 0.332 | 58.5 / 55.8 |
| ss_cold | 62.1 / 143.8 / 263.6 | 5.98 / 14.01 / 26.27 | −4.51 / −7.84 | +0.05 / −0.11 | 0.560 | +1.54 | 0.332 | 54.4 / 50.9 |
| ff_cold | 108.8 / 252.8 / 466.5 | 10.22 / 23.98 / 45.01 | −2.47 / −4.76 | +0.06 / −0.41 | 0.592 | +1.00 | 0.367 | 33.4 / 31.9 |
| ff_hot | 111.1 / 255.3 / 462.0 | 10.60 / 24.67 / 46.17 | −0.65 / −6.34 | +0.52 / −0.24 | 0.605 | +1.12 | 0.367 | 36.5 / 35.4 |

Run C20 (`.ci/run` on commit 9b2d774, its pfdcp bench at the five corners,
2026-12-25): each pump on the real loop filter and bias, the AOI21 PFD with
its delayed enable, trim steps drawn for 1.24 on a 43-fin base (1.223 to
1.238 a step at tt, issue 28; `doc/pumps_divider.md`). The static phase
error is a stretch row (±5 ps): met at every corner. I_p0·R_p/vdd is the
trim law's constant (0.583 at tt); it drifts −3.9 % (ss_cold) to +3.8 %
(ff_hot), over the plan's 3 % (listed, `bias-ratiometric-drift`), and
cp_prop's up/dn mismatch reaches −11.25 % at ss_hot, code 7 (listed,
`cp_prop-mismatch`; the codes in use run 0 to 5). The shortest pulse is the
PFD's at zero phase error; the pumps deliver their charge from about 50 ps at
ss_hot (`doc/pumps_divider.md`, Shortest pulse). Run P9's figures, on the
1.15 steps from a 60-fin base: I_p 113.3 / 194.8 / 290.7 µA at tt, static
phase error +0.53 to +1.34 ps.

Static phase error versus corner on the 1.15 steps, with the wire loads at
1× (run P9) and 2× (run P10, at the slow corners only); issue 28's 2×
figures are in `doc/margins.md` (run X4):

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1× | +1.10 ps | +1.34 | +1.19 | +0.75 | +0.53 |
| 2× | not run | +2.14 | +1.95 | not run | not run |

At 2× the shortest pulse grows to 77.5 ps at ss_hot and 72.2 ps at ss_cold
(run P10). With the old PFD the static phase error was −3.40 to −4.65 ps at
1× and −5.81 ps at ss_cold at 2× (runs PB, X3).

## Loop dynamics (rows 5 and 6, model bench, run C20, model)

| Corner | bandwidth, least | bandwidth, greatest | phase margin, least | relock after 10 µs, on the droop of cp_int, loop_filter and bias alone | drift headroom (stretch) | trim codes, N = 6 to 10 |
|---|---|---|---|---|---|---|
| tt | 8.869 MHz | 11.051 MHz | 65.97° | 17 cycles | −3.7 % | 2, 4, 2, 3, 2 |
| ss_hot | 9.214 | 11.340 | 66.27 | 17 | +3.5 | 1, 3, 2, 1, 2 |
| ss_cold | 9.017 | 11.155 | 66.23 | 18 | −15.9 | 1, 1, 0, 1, 0 |
| ff_cold | 8.805 | 10.170 | 65.93 | 16 | −34.1 | 2, 3, 3, 3, 3 |
| ff_hot | 9.122 | 11.200 | 66.13 | 14 | −5.9 | 5, 4, 4, 4, 4 |

Over every N from 6 to 10 and band used, with R_p, C_p and C_i each at 0.8, 1.0
and 1.2, after trim. Limits: 8 to 12 MHz, 55° at least, 100 cycles at most.
The ring's vint leak, left out of the relock column, makes the relock longer
and its margin smaller (standby droop, below). A band kept from calibration
at one end of 0 to 110 °C may not reach the target at the other, so the loop
loses lock. The logic flags the loss and, in auto mode, calibrates again.
The model takes K_vi and K_vp at each N's lock point as ±25 mV central
differences of the ring's f(vint, vprop) (R12, R13). Run C20 is the model
bench of `.ci/run` on commit 9b2d774, 2026-12-25: issue 28's gated bank and
the trim of 1.23 a step from a 43-fin base, whose codes reach the lock points
of both bands around every N's target (`doc/model.md`, the trim's reach);
the codes in use run 0 to 5. On the 1.15 steps (run M6) the codes ran 0 to 6
and ss_cold kept code 0 for four N; on the gated bank without the new codes
ss_cold read 14.87 MHz (`doc/failures.md`, ring 26). The 2× figures are in
`doc/margins.md` (run X4).

## Standby droop and wake versus corner (model bench, run C5, schematic)

| Corner | droop of vint in 10 µs, cp_int, loop_filter and bias alone, from 0.20 V / mid-window / vdd − 0.20 V | leak on C_i at the top | restart offset, N = 6 / 8 / 10 | PFD reset pulse |
|---|---|---|---|---|
| tt | +0.005 / +0.051 / +0.190 mV | 0.095 nA | −22.2 / +21.4 / +44.4 ps | 79.3 ps |
| ss_hot | +0.003 / +0.030 / +0.101 | 0.061 | +59.4 / +95.9 / +111.3 | 109.9 |
| ss_cold | +0.003 / +0.025 / +0.089 | 0.053 | +12.2 / +53.0 / +71.8 | 100.1 |
| ff_cold | +0.008 / +0.106 / +0.420 | 0.168 | −51.0 / −5.8 / +18.0 | 61.6 |
| ff_hot | +0.005 / +0.119 / +0.445 | 0.178 | −39.9 / +12.6 / +39.0 | 68.5 |

On the present circuits the restart offset at every N from 6 to 10 reads
−75.3 ps (ff_cold, N = 6) to +113.4 ps (ss_hot, N = 10), rising with N at
every corner, and relock from it takes 1 to 18 cycles (run RN1, model on
schematic restart decks; `doc/model.md`, the restart at every N), on the
droop of cp_int, loop_filter and bias alone. The ring's vint leak, left out,
makes the relock longer and its margin smaller.

The droop is that of cp_int, loop_filter and bias together in standby, with
no shunt on the held nodes, over 10 µs from three starting points of vint
(the window's ends and its middle); the budget is 2 mV. It leaves out the
ring's vint input. In standby the ring's pass gate to its replica gate
(Ngin, Ngip) is off against Ngio, which holds that gate at 0 V, and it leaks
more than these blocks. The pll's droop is therefore larger, and it is over
the 2 mV budget at ss_hot and ff_hot. The droop of these blocks at ff_hot
from the top of the window, 0.445 mV, is about twice run M3's (0.244 mV): the
24-fin T-switches of the vm force from vpb leak more into the held C_i
(`doc/failures.md`, the loop 8).

## Transistor loop at N = 8, 3.2 GHz (loop bench, run C24, schematic)

Band and trim come from the logic's calibration at the corner. The loop bench
has three parts (`doc/loop.md`): (a) the whole transistor `pll` from preset
codes and vint at the corner's lock point, in two decks whose reference sits
100 ps earlier and later than its restart; their first ten cycles show the
count, and the odd half of the two starts shows the correction and its
agreement with the model from the same state on the deck's own schedule,
with the plus deck's power 15 to 24 cycles after the wake; (b) from the
logic's PRESET (vh, then vpb forced through the loop filter's own switches,
CLOSE's stop, the wake), the settling run, 440 cycles, then the 50 ps phase
step and the 1 % frequency step, on transistor PFD, pumps, filter and bias
with a phase-domain view of the ring and divider fitted at the corner over
the span the run crosses; (c) (b) on the whole transistor `pll`, outside CI.
Lock is part (b)'s, from the wake, given only when part (a)'s first cycles
are right. Run C24 (2026-12-26):

| Corner | band | trim | first ten cycles (a), odd half | power (a) | lock (b), from PRESET | settled phase error (b) | phase step (b) | frequency step (b) |
|---|---|---|---|---|---|---|---|---|
| tt | 21 | 2 | 8 ring cycles a period, 82.9 % corrected (the model 81.1 %, 4.24 % apart) | 2.753 mW | 352.5 ns | −0.30 ps | 8.09 % | 4.32 % |
| ss_hot | 27 | 1 | 8, 81.5 % (77.8 %, 4.42 % apart) | 1.942 | 672.5 | +0.08 | 11.79 | 3.97 |
| ss_cold | 26 | 0 | 8, 89.0 % (85.4 %, 5.41 % apart) | 1.977 | 655.0 | −0.76 | 9.64 | 3.87 |
| ff_cold | 11 | 3 | 8, 80.4 % (80.1 %, 2.15 % apart; 2.5 ps) | 4.014 | 147.5 | −1.60 | 6.57 | 11.23 |
| ff_hot | 15 | 3 | 8, 76.9 % (77.2 %, 1.00 % apart) | 3.858 | 190.0 | −0.27 | 9.21 | 10.94 |

Limits: lock within 1000 ns, power 12 mW at tt, step agreement within
20 %, part (a) within 20 % of the model from the same state: all met at
every corner.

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

### The stopped pll, block by block

The loop bench's standby deck (`decks/standby.py`) holds the whole
transistor pll in STANDBY (ring_en, run, pfd_en, cpi_en, cpp_en low, iso
high, no force, bias on, N = 8) with the 400 MHz reference running, each
block of `pll.sp` on its own supply, and reads each supply's mean over the
last two reference periods (checked against the two before). Two held
states: band 0, trim 0, vint 0.20 V, and band 31, trim 7, vint vdd − 0.20 V.
Only cp_int differs between them by more than 0.01 µW. The table gives the
band 31, trim 7 state from run C24 (2026-12-26, the prescaler's footer back,
R36, and cp_prop's gated holder, R37); µW:

| Corner | ring and lines | divider | cp_int | cp_prop | loop_filter | pfd | without the bias | bias |
|---|---|---|---|---|---|---|---|---|
| tt | 0.294 | 0.008 | 28.912 | 0.004 | 0.002 | 0.006 | 29.226 | 84.809 |
| ss_hot | 2.198 | 0.053 | 21.849 | 0.043 | 0.004 | 0.019 | 24.165 | 63.436 |
| ss_cold | 0.063 | 0.005 | 21.097 | 0.003 | 0.001 | 0.004 | 21.173 | 61.253 |
| ff_cold | 0.177 | 0.006 | 40.248 | 0.004 | 0.002 | 0.006 | 40.442 | 118.203 |
| ff_hot | 5.612 | 0.113 | 41.468 | 0.079 | 0.009 | 0.039 | 47.319 | 120.181 |

Without the footer (hand runs SB7 and SB10, 2026-12-25) the divider read
15.690 to 37.830 µW and the stopped pll 37.873 to 82.107 µW.
At trim 0 cp_int reads 6.702 (ss_cold) to 12.924 µW (ff_hot). Before R37
(runs SB2, SB3) cp_prop read 3.488 to 28.098 µW, its dump-node holder two
diodes from vdd to vss.

The architecture's budget without the bias is 21 µW at ff_hot (project row
`pll_standby`, listed in `signoff/pending`), missed at every corner:
- The divider's parked prescaler fought itself (R36): the lines park at vdd,
  so ck parks high and M6 was on against M5 and the T3 park device. The
  footer under M6 takes it to 0.005 to 0.113 µW with the prescaler's rows
  unchanged (runs PK1 to PK6, SB11, C24). It was out of the tree while part
  (a) read the ring's step error at ff_cold (R50, R51); on the odd half of
  two starts part (a) reads 2.15 % from the model there with it (C24).
- cp_int's main sources run on into its hold node with en low. Its op-amp
  and replica stay on by the architecture, but the sources' dump does not
  appear in its budget. Of cp_int's 41.468 µW at ff_hot, trim 7, the dump is
  35.4, the replica 5.5 and the op-amp 0.6 (hand run CS1). en (cpi_en) rises
  only when cp_int enters, so the sources' mirror wants an enable that rises
  at the wake (`doc/failures.md`, pfd, cp_int, cp_prop, entry 20).

With both mended by hand (the footer, and cp_int's mirror on cpp_en through a
new port, branch work of issue 29, runs SB11 and SB13) the stopped pll reads
2.975 to 11.815 µW without the bias.

The deck's 0.1 nS node shunts add about 0.035 µW at tt (run SB5: with the
shunt halved to 0.05 nS the total fell 0.017 µW), and its 10 ps step agrees
with 5 ps to 0.0002 µW (run SB4).
