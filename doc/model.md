# The loop model and its bench

The `model` bench measures, at one corner, every block figure that the sampled
loop model needs, and then computes the model's rows from them: bandwidth and
phase margin (row 5), relock after standby (row 6), the divider over the ring's
whole range (a project row, F8) and the drift headroom (stretch, F7). The
`loop` bench is the same script's second stage: it makes the block runs that
the transistor loop needs, calibrates N = 8 and hands everything to the loop
deck (`decks/loopdeck.py`).

The script is `benches/model.py`; by hand, `python3 benches/model.py --stage
model --corner tt` writes its own corner header and netlist under
`build/model/tt`. The block runs are in `decks/blocks.py`,
the calibration in `model/calib.py` and the rows in `model/rows.py`; the loop
model itself (`model/loopsim.py`) and the trim law (`model/loopplan.py`) are
shared with the logic's bench. Every block run goes through the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the corner's own passive spread
and wire load are in every figure. Nothing is cached between benches or runs.

## The equations

The model has two views of the same loop (`model/loopsim.py`). `LoopSim` runs
it cycle by cycle. The PFD sets up on a reference edge and dn on an fdiv edge
and clears both t_on after the later one. Between events the pump currents are
constant, so C_i charges linearly and R_p ‖ C_p moves exponentially towards
i_p·R_p, and the ring's phase is their integral; fdiv rises every N ring
cycles, t_div after the N-th. The ring's frequency at each event is
`ring(vint, vprop)`, and its gains over the next interval are K_vi and K_vp,
or, where the parameters carry them, the partial derivatives of a measured
surface at the present vint and vprop (`surface_ring`); the proportional
pump's currents are constant, or taken at the present vprop from a measured
curve (`pump_over_vprop`). The loop bench compares its steps with the model
on both (`doc/loop.md`); the rows of this bench still use the linear ring.

`open_loop` and `margins` linearise the same loop and sample it once a
reference cycle. A charge q = I·e delivered at a reference edge, e being the
phase error in seconds, moves the ring's phase by

    h(t) = e · (K_vi·I_i·t / C_i + K_vp·I_p·R_p·(1 − exp(−t/τ)))   cycles,   τ = R_p·C_p,

and the later fdiv edges by −T_ref·h(t)/N, so

    L(z) = (T/N) · [A·T·z⁻¹/(1 − z⁻¹)² + B·(z⁻¹/(1 − z⁻¹) − a·z⁻¹/(1 − a·z⁻¹))],

with A = K_vi·I_i/C_i, B = K_vp·I_p·R_p, a = exp(−T/τ) and I the mean of the up
and down currents. Well below f_ref this is L(s) = (B/(N·s))·(1/(1 + s·τ) +
ω_z/s), ω_z = A/B. `loopsim.loop_tf` writes L(z) over its common
denominator (z − 1)²(z − a) as a python-control transfer function with
sample time T, and `margins` takes the unity-gain frequency and the phase
margin from python-control's `stability_margins`, refusing a loop that crosses
unity other than once between 10 kHz and f_ref/2. The closed loop and the
noise budget's transfers evaluate the same functions on the unit circle, each
path apart. The pytest cases check the event model against the sampled
recursion to 0.3 ps, the crossover against B/(2π·N), `crossover` on a
continuous second-order loop K(1 + s/ω_z)/s² against its closed form, and the
sampled loop against its continuous limit (τ → 0): the same f_c within 3 %
and ω_c·T/2 less phase margin within 1°. On 81 loops of the unit tests' kind
the python-control figures equal those of the grid search and bisection
they replace within 3e-10 of f_c and 1e-8° of margin.

The trim law (`model/loopplan.py`) sees only the three 8192-cycle counts at
vl, vm and vh. vint and vprop share the ring's tail, so K_vp at the lock point
follows the local slope of f(vint), not the vl–vh secant (R12). The parabola
through the counts at x = −1, 0, +1 has, at the target x_t = 2E/D, the slope
S = D + 4·C·E/D on the scale of the vl–vh step (D = c_h − c_l,
C = c_h − 2c_m + c_l, E = 8192 − c_m), and S = 8192·K·(vh − vl)/(N·f_ref) with
vh − vl = 0.22·vdd for a local slope K. Run KL (`make kvp-lock`, every corner
and N) gives K_vp at the lock point = ρ·K with ρ = 0.308 to 0.343 (0.324 taken)
and K_vi = κ·K with κ = 0.888 to 1.031 (0.961), where K_vp over the secant
spreads 0.185 to 0.425. So K_vp·I_p·R_p/N = ρ·(K/N)·G_P·vdd·1.23^code
carries neither vdd nor N, and the code follows from S alone: the one whose
sampled loop crosses unity nearest 9.8 MHz, the zero included. The law holds
four measured constants, G_P = I_p0·R_p/vdd, ρ, κ and I_i/I_p; the logic
compares S against the seven thresholds that `rtl/make_trim_thresholds.py`
writes from the law, as D² + 4·C·E < T·D in integers, and
`loopplan.trim_code` takes the same integers.

The bandwidth rows take K_vi and K_vp at each N's lock point as central
differences of ±25 mV of the ring's f(vint, vprop) there (`decks/blocks.py`,
`lock_slopes`), so they stand on the same K_vp as the loop. The cycle model
(relock) runs on the band's measured curve in vint, bent so that its slope at
the lock point is that K_vi, with K_vp in vprop.

## Block runs

Each deck is written into its own folder under `$SIGNOFF_DIR`, and its start
(span, largest step, point count) and its ngspice seconds go to the log as it
runs. At most two ngspice processes run at once. The bench prints the total
ngspice CPU as `core_seconds`.

| Run | Circuit | Figures |
|---|---|---|
| ring | `ringsim.ring_frequencies` (ring, buffers, lines, taps) | band search probes, counts at vl, vm and vh, per kept band f at 0.20 V, vl, vm, vh and vdd − 0.20 V and the chord K_vp at vm (datasheet); K_vi and K_vp at each N's lock point, ±25 mV |
| pumps | bias, cp_int, cp_prop; up and dn both on, outputs held | I_i and I_p up and down by trim code at each N's vint, up/dn mismatch over the window |
| PFD | kit-buffered ref and fb into the PFD, both pumps as its load | t_on, pulse-width gain, dead zone |
| droop | bias, cp_int disabled, loop_filter with iso open, three copies | droop over 10 µs from 0.20 V, vdd/2 and vdd − 0.20 V, equivalent i_leak |
| restart | ring, buffers, lines, tap and dummy taps (`phase_out`), divider, PFD and pumps, all stopped | first fdiv edge against its ref edge at N = 6, 8, 10; t_div; the ring's start |
| divider span | phase_buf, 40 fF line, the pll's `phase_tap`, divider, a gate like the PFD's fb input as the load of fdiv | worst \|T_out/T_in − N\| at N = 6 and 10 |
| drift | ring at the other temperature extreme | the target's vint in the kept band |

Notes on the decks:

- Clocks and logic levels reach every block through kit-device inverters.
  The clock sources ahead of them are smooth (`tanh` of a sine, edges of
  about 30 ps), because PWL edges a few picoseconds from another source's
  breakpoints stop ngspice with "timestep too small".
- The pump currents are read with up and dn both on, from each pump's own
  0 V probes (`Vpup`, `Vpdn`), with cp_int's output and its `vint` sense at the
  operating voltage. With one side alone on, cp_int's other source dumps into
  `hold` and the replica op-amp answers it, which is not the current that the
  loop sees in a short pulse.
- The PFD run sweeps fb − ref from −16 to +16 ps in 4 ps steps, one offset a
  reference cycle. t_on is the mean width of the lagging pulse; the gain is
  the slope of w_up − w_dn against the offset; the dead zone is the largest
  offset whose width difference falls short of half of it.
- The droop deck carries no `.option rshunt` (R4). The operating point of
  bias, pump and filter does not converge without some shunt, so a first
  deck (operating point only, rshunt, vint held by sources) lists the nodes,
  and the droop deck puts 1 GΩ on every node except vint, `hold`, the pump's
  output and every node of the loop filter (the switches' middle nodes). No
  shunt current reaches the held node or the switches beside it. At tt the
  droop from 0.50 V moved by 0.6 % between this and a shunt on every node but
  vint. vint starts from `.ic`; the droop is timed from 0.5 µs to 10.5 µs,
  and the run fails if `hold` is then more than 5 mV from vint.
- The restart deck starts in standby: ring_en, run, pfd_en and cpp_en low,
  vint held where the band runs at exactly N · 400 MHz (from the ring table;
  the calibration's extrapolated target is off by up to about 1 %, which moves
  the first edge by some 25 ps), vprop at vdd/2. The four controls
  rise 30 ps after a reference edge. Its operating point needs rshunt; the
  deck times edges only, with vint on a source.
- The divider span and restart decks step at 3 ps at most: at 4 ps the slow
  divider deck stopped with "timestep too small" at ss_cold and ff_hot, and
  the N = 6 restart deck at 6.5 ps at ff_hot. The divider decks start from
  an all-zero operating point (the supply ramps up in 50 ps, run low): at
  ff_hot an operating point taken with run low left both dividers parked for
  good. fdiv drives one gate of 2 + 2 fins, as the PFD's fb input does; a
  disabled PFD as the load left the deck with no operating point at ss_cold.
  The divider is judged over 3 output periods after the first.
- The ring runs size their segments from ringsim's guess of the frequency.
  The bench corrects that guess by the ratio of the nearest band already
  measured at vm (20 % lower for points below vm) and repeats a run once at
  0.6 of its guess when the ring still ran slower.
- The PFD and pump decks carry `.option rshunt=1e10` (35 pA at mid-rail
  against pump currents of 10 µA and more): at ss_cold, and at some trim
  codes, their operating points fail without it.

## Calibration

`model/calib.py` calibrates as the logic does, from the same integer counts
(`loopplan.counts`): a binary search of the 32 bands with 256-cycle counts at
vm, the nearer of the two bands around the target, then 8192-cycle counts at
vl and vh. The band is kept when the target's vint, extrapolated from the two
counts, lies in the window (0.20 V to vdd − 0.20 V); else the neighbour band
towards the target is tried once; else the run fails with CAL_FAIL. The trim
code is `loopplan.trim_code(count_hi − count_lo)`. All N are calibrated in
lockstep, so each search round is one ring deck.

## The ring at the loop deck's time step (R51)

Part (a) of the loop bench starts the whole transistor `pll` 100 ps to
either side of its restart, and the even half of the two starts, less the
model's, is the ring's own frequency error at the deck's largest step
against the ring table that the model uses (`doc/loop.md`). We read it at tt
and ff_cold at three steps (runs SA1 to SA6, no footer in the prescaler).

| Corner | 5 ps | 2.5 ps | 1.25 ps |
|---|---|---|---|
| tt | −30 ppm (−0.01 ps) | +1030 ppm (−14.53 ps) | +1290 ppm (−17.98 ps) |
| ff_cold | −288 ppm (+3.06 ps) | +822 ppm (−12.15 ps) | +1097 ppm (−15.80 ps) |

The offset shrinks about four times with each halving of the step, the
trapezoidal rule's h², so the ring at a vanishing step runs about 0.13 to
0.14 % faster than the table (extrapolated 1380 ppm at tt and 1190 ppm at
ff_cold). The table's own ring decks carry an error of the same size as the
5 ps loop deck, which is why the two agree there. For the lock point this is
δ·f/K_vi, about 1.8 mV of vint at tt (4.2 MHz at K_vi = 2.37 GHz/V) and
2.2 mV at ff_cold, under 1 % of the integral-node window. Over 2 mV K_vi
moves by 2·k_i2·Δv, about 1.5 % with the −6.16 GHz/V² of ff_hot's fitted
surface (run PC8), inside the ±5 % that the bandwidth budget gives K. The logic's
calibration counts the ring itself, so in silicon it carries no such error;
only the model's prediction of where vint settles does, and the drift
headroom (a stretch row) reads about 2 mV less than it would with a finer
table. We keep the table at its step, since its cost binds CI, and the loop
rows judge the odd half, which the step does not move.

## Loop parameters

For each N, `rows.loop_params` builds the `LoopParams` of its band and code:

- the ring's f(vint) is a monotone cubic through the five measured points at
  vprop = vdd/2, plus K_vp (vprop − vdd/2); K_vi is its slope at the lock
  vint, where f = N · 400 MHz;
- the pump currents are those measured at the N's vint and code; vpb is the
  bias's measured output;
- t_on from the PFD run, t_div from the restart run (N = 7 and 9 interpolated),
  i_leak from the droop run, interpolated at the lock vint;
- C_i, R_p and C_p are read from `loop_filter` in the netlist (nominal values,
  the spread parameter stripped) and multiplied by the factor of the case.

The bias makes every pump current k · vdd / R with R of R_p's kind, so a
resistor factor s multiplies R_p by s and the measured currents by
r_spread / s, where r_spread is the corner's own (the block runs were made at
it). I_p · R_p is then the same in every case.

## Rows

- `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`: `loopsim.margins` for N = 6 to 10
  at the calibrated band and code, with R_p, C_i and C_p each at 0.8, 1.0 and
  1.2 of nominal (27 cases a N). The log gives each N's bandwidth at the
  corner's own passives, its error from 9.8 MHz and the case of each extreme.
- `relock_cycles`: for N = 6, 8 and 10 the cycle model (`LoopSim`) is locked
  for 400 reference cycles, put in standby for 10 µs (vint droops by i_leak/C_i,
  the droop of cp_int, loop_filter and bias alone; the ring's vint leak, left
  out, makes the relock longer and its margin smaller),
  and woken on a reference edge. The ring restarts from phase 0 at the
  measured start, one of its periods before its first rising edge on phase line
  0, and fdiv follows its N-th rising edge by the measured t_div, so the
  model's first fdiv edge lands where the transistors' did. The PFD and the
  proportional pump start at the measured control delay; iso falls and the
  integral pump starts 8 cycles later. The count runs from the wake's
  reference edge to the first cycle after which the phase error stays within
  ±5 ps of its value before standby. The row takes the worst N. A run that
  has not relocked within 400 cycles prints 400, a lower bound, and says so.
- `div_span_err`: the worst of the two divider decks, at the top band with
  vint = vdd and at 0.8 of band 0's frequency at vint = 0.20 V. An output that
  stops counts as N.
- `drift_hold_pct` (stretch): the kept bands of N = 6, 8 and 10 at the other
  temperature extreme (0 °C for a hot corner, 110 °C for a cold one, 110 °C
  for tt), the target's vint from f at vl and vh; the headroom to the nearer
  window edge as a share of the window, worst N.

The bench also prints the datasheet's block figures: band, code, K_vi and K_vp
by N, pump currents at codes 0, 4 and 7, the measured I_p0 · R_p / vdd
(`gp_measured`) and K_vp/K_vi, mismatch, t_on, droop, the restart offsets and
t_div by N. A run or a figure that fails stops the bench with no figure;
`jitter_ps` comes with the next issue's noise budget.

## The trim's reach and the band grid (R41, R48)

The calibration keeps, of the two bands around N·f_ref, the one whose
256-cycle count at vm lies nearer the target, so the target's vint sits
within about half a band step of vm; at the top bands a step is up to 26
counts (10 %), 0.05 to 0.13 V of vint. The ring's slope falls steeply with
vint over the window (at tt the count rises about 1.8 times faster from vl to
vm than from vm to vh), so the counted slope S at the target, and the code
the law wants, follow where the band grid puts the target. `make trim-reach`
(`benches/trim_reach.py`, by hand, not in CI) counts the ring at vl, vm and
vh in all 32 bands and, for N = 6 to 10, judges both bands around the target
and gives each the ideal code: the code, as a real number, at which the
nominal loop crosses unity at 9.8 MHz. Runs TR1 (`make trim-reach
WIRE_SCALE=1`) and TR2 (`WIRE_SCALE=2`), 2026-12-25, on the ring with the
gated bank and 2-fin holds (RB13), in steps of the old law (1.15 a code from
the old 60-fin base, its code 0 = 0):

| Corner | Wire loads | target − vm of the bands kept (mV) | S kept | ideal code kept | largest step between the two bands (counts) | ideal code at a tie, faster to slower band |
|---|---|---|---|---|---|---|
| tt | 1× | −11 to +45 | 643 to 1019 | +0.02 to +3.31 | 16 | −0.72 to +5.22 |
| ss_hot | 1× | −47 to +61 | 540 to 1188 | −1.08 to +4.56 | 26 | −1.01 to +7.55 |
| ss_cold | 1× | −24 to +53 | 813 to 1440 | −2.46 to +1.63 | 26 | −3.00 to +3.53 |
| ff_cold | 1× | −11 to +19 | 749 to 935 | +0.63 to +2.22 | 9 | +0.73 to +4.91 |
| ff_hot | 1× | −7 to +53 | 439 to 692 | +2.79 to +6.04 | 10 | +2.10 to +6.85 |
| tt | 2× | −12 to +55 | 594 to 1050 | −0.20 to +3.88 | 16 | −0.62 to +5.01 |
| ss_hot | 2× | −37 to +44 | 620 to 1134 | −0.75 to +3.57 | 25 | −1.50 to +6.87 |
| ss_cold | 2× | −7 to +35 | 953 to 1279 | −1.61 to +0.50 | 25 | −3.07 to +3.27 |
| ff_cold | 2× | +8 to +51 | 555 to 820 | +1.57 to +4.37 | 16 | −0.59 to +7.58 |
| ff_hot | 2× | −20 to +57 | 423 to 744 | +2.27 to +6.31 | 16 | +0.86 to +9.16 |

The last column is the band the calibration can choose at its worst: the
ideal code, fitted (a parabola in the search count, residual 0.09 to 0.32
codes) over the ten bands of each run, at the counts where the two bands tie,
half the largest step either side of 256. Any draw of the ring, mid corner
or N can put a target there, so the trim must reach the whole of it: −3.07
(ss_cold 2×, the faster band) to +9.16 (ff_hot 2×, the slower band), 12.2
old steps, a current ratio of 5.5. The old codes 0 to 7 reached −0.5 to +7.5.

Two ways were open: a band choice that keeps the target at or above vm, or
codes that reach. Keeping the target above vm trades the low end for the
high one: above vm S falls fastest (tt, N = 10: ideal +0.40 at vm, +8.07 at
+0.10 V), and the slower band of a pair at a tie already needs +5.0 to +9.2.
So the codes reach instead, with the 3-bit trim kept: 8 codes must cover
12.2 old steps to within half a step at each end, so a step of at least
12.2 / 8 = 1.53 old steps, 1.15^1.53 = 1.238. The segments are drawn for 1.24
on a 43-fin base and measure 1.223 to 1.238 a step at tt, 4.25 over the
range (run PF1, `doc/pumps_divider.md`); the law takes R_TRIM = 1.23 and
G_P = 0.5827. Code 0 sits at −2.35 old steps and code 7 at +8.02, so the
codes reach −3.09 to +8.76 within half a step; at ff_hot 2×'s tie extreme
(+9.16) code 7 is 0.40 old steps short, a bandwidth 5.5 % under 9.8 MHz.
The price is the step: the nearest code is within ±10.4 % of the target
bandwidth (±7.2 % on the 1.15 steps), which leaves 8.9 to 10.8 MHz before the
passives' spread and the law's constants (ρ within −5 to +6 %). The budget on
measured terms, over both bands around every target, is in the next
section.

A tie in the search counts now keeps the faster band (R48): at equal counts
from the target the faster band's target lies below vm, where the slope is
steeper, so nearer vm. The RTL takes the same rule (`rtl/sequencer.sv`, the
nearer band with `<=`), and `tests/test_model_calib.py` has the tie.

## The restart at every N

On a wake the logic raises ring_en, run, pfd_en and cpp_en together just after
a reference edge (50 ps after it in the restart deck, through the bench's
inverters). The ring's first rising edge on line 0 follows, the divider's
first fdiv edge comes N ring periods and t_div after that, and the PFD
compares it with the next reference edge. The plan budgeted this first error,
the restart offset, at 50 ps (F2). CI's model bench measures it at N = 6, 8
and 10 and starts the relock row from it. `make restart-every-n`
(`benches/restart_every_n.py`, by hand, not in CI) runs the bench's
calibration, pumps, PFD and droop runs and its restart deck at every N from 6
to 10 (the `restart` stage of `run_blocks`), then the model's relock from
each, at the five corners one after another. Run RN1:

| Corner | Offset, N = 6 / 7 / 8 / 9 / 10 (ps) | Relock, N = 6 / 7 / 8 / 9 / 10 (cycles) |
|---|---|---|
| tt | −34.0 / −3.2 / +26.4 / +45.8 / +58.0 | 11 / 1 / 13 / 14 / 17 |
| ss_hot | +35.0 / +58.9 / +85.3 / +99.7 / +113.4 | 14 / 16 / 15 / 18 / 17 |
| ss_cold | +8.9 / +38.2 / +62.4 / +83.2 / +95.4 | 7 / 12 / 15 / 15 / 18 |
| ff_cold | −75.3 / −39.3 / −12.1 / +7.4 / +21.8 | 16 / 13 / 5 / 7 / 12 |
| ff_hot | −55.4 / −20.8 / +5.5 / +22.6 / +37.0 | 13 / 9 / 5 / 13 / 14 |

The whole table, with bands, codes, the ring's start and t_div, is under RN1
in `doc/runs.md`. At every corner the offset rises with N, by 78 to 97 ps
from N = 6 to 10, and 10 of the 25 cases lie outside ±50 ps. Relock takes 1
to 18 cycles in every case, on the droop of cp_int, loop_filter and bias
alone. The ring's vint leak, left out, makes the relock longer and its margin
smaller, here and in the offsets moved below.

### Why the offset moves with N

With en low every core node of the ring sits at 0 V and line 0 is parked
high. When ring_en rises, the holds of r0 to r3 let go, those of r4 to r7
about 20 ps later, and the head's rail comes up within about 35 ps. The core
nodes then rise from 0 V together, before any wave has formed: r3 to r7
cross mid-rail within 0.2 T of each other, where a running ring spaces them
T/8 apart. Line 0 falls with r3 to r5 (its buffers read p7, p0 and p1, and
p0 is r3 to r5 inverted) and rises again when they fall, about a third of a
period later, while the wave settles. So line 0's first rise comes a fixed
delay (the release, the rail and the line's buffers) plus a fraction of the
ring's own period after ring_en, 0.64 T at band 21 and 0.81 T at band 29 at
ss_cold, not the whole period that the plan's latency assumed.

`make restart-band` runs the restart deck at one corner and N = 6 with the
band and vint forced and reads line 0's first edge after ring_en against the
steady period. At ss_cold (run RT4) bands 21 to 31 at vm, and band 25 at
0.25 and 0.42 V, give 99 ps + 0.40 T. The points moved by vint lie on the
line of those moved by the band within 5 ps, so the fraction follows the
period whatever sets it. At ff_hot (run RT5, bands 4 to 24 and band 12 at
0.25 and 0.48 V) the line is 58 ps + 0.45 T. The first period is at most
0.31 % longer than the steady one, so the ring runs at full speed from its
first edge. The restart decks of RN1 give the same line at each corner,
59 to 103 ps + 0.39 to 0.44 T.

![line 0's first edge after the wake against the ring's period, ss_cold](img/restart_band_ss_cold.png)

![the ring's nodes after the wake at bands 21 and 29, ss_cold](img/restart_nodes_ss_cold.png)

The model takes the ring's start one period before that first edge, and fdiv
N periods and t_div after the start, so its first fdiv edge lands where the
transistors' did at each N that was measured. In the transistors the first
fdiv edge lands t_c + a + b·T + (N − 1)·T + t_div after the wake's
reference edge, t_c being the controls' delay, and the PFD compares it with
the reference edge N·T later. The offset is therefore

    offset = t_c + a + t_div − (1 − b) · T_ref / N,

which is R11's L − T_ref/(2N) with 1 − b near 0.6 in place of one half.
From N = 6 to 10 the last term falls by 0.6 × 167 ps, about 100 ps, less the
few picoseconds by which t_div shortens on the faster bands (up to 11 ps at
the slow corners): the 78 to 97 ps that RN1 shows. The corner sets where
that span sits, through a and t_div. Its middle moves from −27 ps at ff_cold
to +74 ps at ss_hot.

### The budget, restated

Every N within 50 ps would need the latency from the wake to fdiv to be a
whole number of ring periods at every N and corner. A park state from which
line 0's first rise comes a whole period after ring_en (b = 1) would remove
the N term, but leave t_c + a + t_div, about 175 to 260 ps over the
corners, which the logic cannot take back since it moves its levels only
just after reference edges. A delay on ring_en set from N (R11's fallback),
stepping over about 100 ps, would remove the span at each corner, but the
spans' middles move by 101 ps over the corners, so the delay would also
have to follow the corner to keep all five within ±50 ps. That is a new
analog block, not a small change, and the row it would serve already holds
with a wide margin, so we do not add it.

The 50 ps was the plan's share for the first error that the loop removes
after a wake, chosen so that row 6 holds. We restate it as the figure it
serves: at every N and corner, the model started from that N's and corner's
measured restart (offset, ring start, t_div, the controls' delay and the
droop) must relock within 100 reference cycles. The offset stays a measured
datasheet figure, not a limit. RN1 gives 1 to 18 cycles over all 25 cases,
82 cycles inside the row. To see how far the offset could go, the same run
moves each case's offset in the model by ±100, ±200 and ±400 ps. Moved by
±100 or ±200 ps every case relocks within 65 cycles, and moved by ±400 ps
(offsets of −475 to +513 ps) within 91 (ss_hot, N = 9, +400 ps). So on
that droop the row would still hold with offsets about four times the
largest measured one, with 9 cycles left at the far end. Relock is not
monotone in the offset, because the count ends where the error enters the
±5 ps band for good (tt, N = 7, at −3.2 ps relocks in one cycle).

![relock against the restart offset at every N and corner](img/restart_relock.png)

CI's model bench runs the relock at N = 6, 8 and 10, and at those N RN1's
counts give CI's figure at every corner (17, 17, 18, 16 and 14 cycles at
tt, ss_hot, ss_cold, ff_cold and ff_hot, run C20). Over every N the worst
relock is 18 cycles, at ss_cold (N = 10, which CI runs) and at ss_hot (N = 9,
one cycle over N = 10 there, which CI does not run), so the row's figure,
the worst corner's, stays 18 cycles.

RN1 cost 3,280 core-seconds of ngspice, 571 to 781 a corner (calibration
180 to 414, the five restart decks 160 to 164, lock slopes 121 to 146,
pumps 37 to 63, PFD 19 to 23, droop 10 to 13), and 44 minutes on two cores
with the band runs beside it. A band run costs about 30 core-seconds a deck,
214 to 261 for eight.

## Row 5 on both bands around every target (R54)

The model bench judges each N at the band the calibration keeps. At a tie in
the search counts the other band of the pair can be kept instead, and its
target lands elsewhere in the code step. `make band-pair WIRE_SCALE=1|2`
(`benches/band_pair.py`, by hand, not in CI) calibrates as the model bench
does, then takes for each N both bands of the pair that the search ended
between. Each band gets the code the law sets from its own three counts,
K_vi and K_vp at its own lock point (±25 mV central differences, as the
model bench takes them) and the pumps at its target vint, at the law's code
and at every other code. Row 5 is then computed over R_p, C_i and C_p at
0.8, 1.0 and 1.2 as `rows.bandwidth` does. A band that the logic accepts on
the line through its vl and vh counts but whose ring compresses above vh
gets up to two table points 50 mV past the window's top. On the kept bands
the bench gives the model bench's figures within 0.4 % (C20: tt 8.869 to
11.051 MHz against BW3's 8.868 to 11.055).

Runs BW2 to BW11 (`doc/runs.md`), on the law of commit f4fb0ff (codes
from the thresholds 1280 down to 370):

| Run | Corner | Wire loads | kept bands (MHz) | both bands (MHz) | least margin | neighbours judged + not reaching | lock points past the window | neighbours' ring core-seconds | core-seconds |
|---|---|---|---|---|---|---|---|---|---|
| BW3 | tt | 1× | 8.868 to 11.055 | 8.868 to 11.055 | 65.97° | 5 + 0 | 2 | 233 | 646 |
| BW4 | ss_hot | 1× | 9.214 to 11.351 | 8.718 to 11.351 | 66.27° | 4 + 1 | 2 | 194 | 585 |
| BW5 | ss_cold | 1× | 9.017 to 11.135 | 8.797 to **12.537** | 66.00° | 5 + 0 | 2 | 219 | 632 |
| BW6 | ff_cold | 1× | 8.773 to 10.172 | 8.773 to 10.824 | 65.73° | 5 + 0 | 0 | 237 | 656 |
| BW7 | ff_hot | 1× | 9.121 to 11.199 | 8.705 to 11.199 | 65.85° | 5 + 0 | 0 | 222 | 641 |
| BW10 | tt | 2× | 9.376 to 11.067 | 9.376 to **12.208** | 66.36° | 5 + 0 | 1 | 197 | 600 |
| BW8 | ss_hot | 2× | 9.647 to 11.348 | 9.133 to 11.348 | 66.68° | 5 + 0 | 1 | 223 | 613 |
| BW9 | ss_cold | 2× | 8.749 to 10.983 | 8.749 to **13.628** | 65.95° | 5 + 0 | 0 | 223 | 608 |
| BW11 | ff_cold | 2× | 9.175 to 11.111 | 8.392 to 11.111 | 66.19° | 5 + 0 | 1 | 229 | 620 |
| BW2 | ff_hot | 2× | 9.026 to **11.854** | 8.816 to **11.854** | 65.93° | 5 + 0 | 0 | 214 | 596 |

Figures within 2 % of a limit or past it are in bold. What they come from:

- ff_hot 2×, N = 9, band 19 (kept): S = 357 takes code 7 and reads 11.39 to
  11.85 MHz, where code 6 would read 9.44 to 9.85. The law predicts 10.46 MHz
  at code 7, and the loop runs 13 % above that, because K_vp over S is 0.357
  there against the law's 0.324 and the corner's pumps and passives add the
  rest.
- tt 2×, N = 10, band 25 (neighbour): the same at S = 361, 11.79 to 12.21 MHz
  at code 7, 9.71 to 10.07 at code 6.
- ss_cold 1× and 2×, the faster neighbour of N = 6 (band 22) and N = 10
  (band 30), S = 1649 and 1791: code 0 reads 12.10 to 12.54 and 13.18 to
  13.63 MHz. The ideal codes lie 1.0 and 1.6 codes below 0, so no code
  reaches them. N = 8's at 2× (band 27, S = 1584) reads 11.46 to 11.90 at
  code 0.

Every neighbour here is judged at the N's own target, so it lies further
from the target in search counts than the kept band, past the tie (at a
tie the target sits half a step from each band). ss_cold 2×, N = 10 counts
251 in band 29 and 276 in band 30: the kept band is 5 counts from 256, the
neighbour 20, the tie 12.5. So the figures above bound what a tie can give.

Nine neighbour bands are accepted by the logic on the line through their
counts but lock 8 to 57 mV past the window's top (0.5222 V at ss_hot 1×,
N = 9, band 28, where the window ends at 0.465 V), and one (ss_hot 1×,
N = 10, band 29) does not reach 4.0 GHz within 0.1 V past it. No kept band
locks outside the window. The logic would keep such a band only at a tie,
and the drift headroom (stretch) already shows the window's top as the weak
side (R48).

### The bandwidth budget on measured terms

The plan's budget adds half a 1.24 step (±11.4 % of I_p·R_p), the law's
constants (±5 %), the mirrors (±3.9 %), the count (0.5 %) and the
proportional pole (2 %), about ±22.7 %, 7.6 to 12.0 MHz around 9.8 MHz.
Measured on both bands under that law (BL1, every run above):

| Term | Measured | Source |
|---|---|---|
| Code step, f_c at code k + 1 over k | 1.200 to 1.228, so half a step is +10.8 and −9.7 % at most | BW runs, f_c at every code; the pumps step 1.223 to 1.238 (PF1), the integral zero takes the rest |
| Law, f_c measured over the law's nominal loop at the same S and code | kept bands −5.6 to +13.0 % (median +2.1 %), both bands −6.4 to +34.1 % (median +2.4 %) | BL1; the large values are lock points high in a band, where K_vp over S reaches 0.44 |
| Mirrors, I_p0·R_p/vdd | −3.9 % (ss_cold) to +3.8 % (ff_hot) of tt | C19, C20 (`bias-ratiometric-drift`), inside the law term above |
| Count | ±1 count on S of 213 to 1791, 0.1 to 0.5 % | the counts' quantisation |
| Passives, R_p, C_i, C_p at 0.8 to 1.2 with the pole | f_min −4.9 % and f_max +5.6 % of the figure at the corner's own passives | BL1 |

The worst-case sum on the kept bands is +10.8 + 13.0 + 0.5 + 5.6 = +30 %
and −9.7 − 5.6 − 0.5 − 4.9 = −21 %, 7.8 to 12.7 MHz around 9.8 MHz. The law
term is the one that moved from the plan, and it is biased high. The runs
stay inside because the worst terms do not meet in one band.

### The law aims each band at its own centre

The law held K_vp = 0.324 S and K_vi = 0.961 S from run KL, which saw the
kept bands only. Over both bands K_vp over S runs 0.302 to 0.447 and rises
where S is small (the target high in a flat band); K_vi over S runs 0.641 to
1.044 and falls there. So we fitted, over BW2 to BW5 and BW8 to BW10 (BL0),
the K_vp over S that puts the law's nominal loop at each band's own centre,
the geometric mean of its least and greatest figure over the passives, at
the code it takes: ρ = 0.3443 (S/600)^−0.0605 (residual within 21.7 %), with
κ = 0.8967 (S/600)^0.1097 fitted on K_vi over S directly. The 3-bit trim,
its 1.23 step and the logic's integer test stay; only the seven thresholds
move, to 1260, 1013, 814, 655, 526, 423 and 340 (`rtl/trim_thresholds.svh`
regenerated; the logic bench on them, LB1: no failure, the 4 listed misses).

Judged under the new thresholds from the same runs (`make band-law`, BL2;
BW6 and BW11 were not in the fit):

| Corner | Wire loads | kept bands (MHz) | both bands (MHz) | least margin | codes moved |
|---|---|---|---|---|---|
| ff_hot | 2× | 8.655 to 10.749 | 8.655 to 10.749 | 65.51° | 3 of 10 |
| tt | 1× | 8.591 to 10.446 | 8.591 to 10.869 | 65.40° | 1 of 10 |
| ss_hot | 1× | 8.620 to 9.987 | 8.620 to 10.890 | 66.11° | 2 of 9 |
| ss_cold | 1× | 9.017 to 11.135 | 8.401 to **12.537** | 66.00° | 1 of 10 |
| ff_cold | 1× | 8.773 to 10.172 | 8.396 to 10.521 | 65.73° | 1 of 10 |
| ff_hot | 1× | 8.687 to 10.251 | 8.687 to 10.269 | 65.55° | 2 of 10 |
| ss_hot | 2× | 8.525 to 10.145 | 8.525 to 11.265 | 65.83° | 4 of 10 |
| ss_cold | 2× | 8.749 to 10.983 | 8.253 to **13.628** | 65.95° | 1 of 10 |
| tt | 2× | 9.376 to 11.067 | 8.529 to 11.067 | 66.36° | 2 of 10 |
| ff_cold | 2× | 8.654 to 10.667 | 8.392 to 10.667 | 65.95° | 2 of 10 |

The law term on the kept bands becomes −8.5 to +5.8 % (median −1.3 %), and
every kept band stays inside 8.16 to 11.76 MHz, 2 % inside both limits:
8.525 MHz (ss_hot 2×) to 11.135 MHz (ss_cold 1×). Over both bands the
only figures past 11.76 MHz are the three faster neighbours at ss_cold at
code 0, which no code reaches. The least
figure falls to 8.253 MHz (ss_cold 2×, N = 6, band 21, neighbour), 3.2 %
over 8 MHz.

The model bench at ff_hot 2× on the new law (MB1) reads 8.654 to 10.750 MHz
and 65.51° or more, as BL2 has it for that run's kept bands (8.655 to
10.749), where the old law read 9.026 to 11.854 (BW2; X5 11.863). Relock
took 17 cycles and the jitter is 1.922 ps there. At ss_cold 1× (MB2) it
reads 9.017 to 11.155 MHz against BL2's 9.017 to 11.135, and at ss_hot 2×
(MB3) 8.451 to 10.144 against 8.525 to 10.145. MB3's N = 9 is 0.9 % lower
because its K_vp at the same lock point came out 0.656 GHz/V against BW8's
0.667: the ±25 mV slopes move by about 2 % between ring decks, a term of
its own. Every binding row of the three runs is met, and the drift
headroom (stretch) misses at ff_hot 2× and ss_cold as before. The worst-case sum under the new law is +10.8 + 5.8 + 0.5 +
5.7 = +23 % and −9.7 − 8.5 − 0.5 − 5.1 = −24 %. The law term is centred
but hardly narrower, since K_vp over S also moves with corner (0.31 at
ff_hot, 0.33 to 0.34 at ss_hot at similar S), which the counts cannot
see.

What the neighbour bands would cost the model bench: their ring decks (table
points past the calibration's and the lock-point slopes) took 194 to 237
core-seconds a corner, and their pump points about 1 s each. That is about
four times the 60 core-seconds a corner that CI can take, and the cp_prop
fault runs the model bench again at five corners, so about 2,000 to 2,400
core-seconds in all. The pair stays a make target outside CI, and its
results are recorded here.

Open: the faster neighbour's code 0 at ss_cold (the trim's floor, listed as
`bandwidth-neighbour-bands`), and the neighbours accepted on their counts'
line that lock past the window's top.

## Results on issue 28's ring and trim

Runs M9 (`signoff sim signoff/hokku.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/p28/m2`, 2026-12-25) and
M10 (`--corner ss_hot,ff_cold --out build/p28/m3`, after the ring noise's two
mends, `doc/failures.md`, the loop rows, 7), on the gated bank with 6-fin
holds and the 1.23 trim; tt, ss_cold and ff_hot from M9, ss_hot and ff_cold
from M10. The committed holds are 8 fins (`doc/failures.md`, ring 29); CI's
model bench on them (run C20, commit 9b2d774) reads bandwidth 8.805 (ff_cold)
to 11.340 MHz (ss_hot), margin 65.93° or more, relock 14 to 18 cycles,
jitter 1.475 to 2.679 ps and div_span_err 0.00041 at most, codes 0 to 5
(`doc/datasheet.md`, loop dynamics; 2× in `doc/margins.md`). Rows 5, 6 and 7 are met at every corner; 1× wire loads. The
core-seconds were taken with up to thirty ngspice runs on the eight cores.

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_cycles | jitter_ps | div_span_err | drift_hold_pct | band@vint and code, N = 6 / 7 / 8 / 9 / 10 | core-seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.069 | 10.686 | 66.38 | 16 | 1.920 | 0.00034 | −1.4 | 14@0.342 2, 17@0.398 4, 21@0.347 2, 23@0.361 2, 25@0.360 2 | 883 |
| ss_hot | 9.150 | 10.374 | 66.50 | 19 | 2.894 | 0.00041 | +2.4 | 23@0.293 1, 25@0.353 3, 27@0.302 1, 29@0.297 1, 30@0.302 1 | 771 |
| ss_cold | 9.203 | 11.475 | 66.28 | 17 | 2.197 | 0.00038 | −39.4 | 21@0.348 1, 24@0.333 1, 25@0.392 3, 27@0.331 1, 29@0.318 0 | 956 |
| ff_cold | 9.008 | 10.507 | 66.19 | 17 | 1.456 | 0.00024 | −32.7 | 0@0.362 2, 6@0.393 3, 11@0.384 3, 15@0.384 3, 18@0.380 3 | 761 |
| ff_hot | 8.984 | 11.247 | 65.82 | 14 | 1.904 | 0.00029 | −7.0 | 4@0.391 5, 10@0.383 4, 15@0.355 3, 18@0.380 4, 21@0.373 4 | 844 |

The codes in use run from 0 (ss_cold, N = 10) to 5 (ff_hot, N = 6), so the
range has two codes to spare at the top for the slower band of a pair near a
tie, where the trim-reach table puts the need.

## Results on the committed blocks

Runs M3: `signoff sim signoff/hokku.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/lead/model3`, 2026-12-22, on
the ring, pumps and trim law as committed (the pumps' third attempt,
`doc/failures.md`, the loop rows). Every row is met at every corner; the drift
row is a stretch row.

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_cycles | div_span_err | drift_hold_pct | core-seconds |
|---|---|---|---|---|---|---|---|
| tt | 9.160 | 10.375 | 59.99 | 15 | 0.00031 | -18.2 | 432 |
| ss_hot | 9.124 | 10.864 | 63.79 | 19 | 0.00037 | 13.5 | 450 |
| ss_cold | 9.442 | 10.656 | 66.39 | 16 | 0.00037 | -43.4 | 458 |
| ff_hot | 9.158 | 10.665 | 60.32 | 15 | 0.00027 | -8.3 | 450 |
| ff_cold | 9.099 | 10.369 | 60.57 | 14 | 0.00021 | -43.0 | 423 |

| Corner | t_on ps | droop mV in 10 µs | restart ps, N = 6 / 8 / 10 | t_div ps (N = 8) | I_p0·R_p/vdd | I_p/I_i | K_vp/K_vi at lock |
|---|---|---|---|---|---|---|---|
| tt | 79.3 | 0.104 | -22.2 / +21.4 / +44.4 | 84.5 | 0.809 | 10.41 | 0.213 to 0.405 |
| ss_hot | 109.9 | 0.056 | +59.4 / +95.9 / +111.3 | 111.1 | 0.796 | 10.24 | 0.268 to 0.596 |
| ss_cold | 100.1 | 0.048 | +12.2 / +53.0 / +71.8 | 103.7 | 0.778 | 10.33 | 0.328 to 0.496 |
| ff_hot | 68.5 | 0.244 | -39.9 / +12.6 / +39.0 | 70.2 | 0.837 | 10.54 | 0.216 to 0.369 |
| ff_cold | 61.6 | 0.229 | -51.0 / -5.8 / +18.0 | 65.8 | 0.823 | 10.59 | 0.219 to 0.356 |

The codes in use run from 0 and 1 at ss_cold to 7 at ff_hot, so the trim range
is spent from end to end (the pending row `ring-kvi-spread`, closed by issue 28's
trim reach, above).

## Results of the first runs

Runs M1: `signoff sim signoff/hokku.toml model --corner CORNER --out build/model/...`
on the working tree of 2026-12-22, one corner after another from 00:51 to
01:22 (ss_cold, tt, ff_cold, ss_hot, ff_hot), with the ring, pumps and divider
as they stood in the tree then, while they were being reworked. All figures
are from the model on schematic block runs.

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_cycles | div_span_err | drift_hold_pct | core-seconds |
|---|---|---|---|---|---|---|---|
| tt | 8.219 | 10.218 | **50.90** | 16 | 0.00031 | −18.2 | 441 |
| ss_hot | 8.282 | 9.746 | **54.76** | 20 | 0.00037 | 13.5 | 417 |
| ss_cold | 8.386 | 10.033 | 58.68 | 18 | 0.00037 | −43.4 | 503 |
| ff_hot | **6.996** | 9.110 | **49.07** | 17 | 0.00027 | −8.3 | 436 |
| ff_cold | **7.973** | 10.205 | **51.55** | 15 | 0.00021 | −43.0 | 361 |

Limits: 8 to 12 MHz, 55° at least, 100 cycles at most, 0.02 at most; the
drift row is a stretch row (0 % at least). Misses are in bold.

Block figures of the same runs:

| Corner | t_on ps | droop mV (i_leak nA), from vdd − 0.2 V | restart ps, N = 6 / 8 / 10 | t_div ps (N = 8) | I_p0·R_p/vdd | I_p/I_i | mismatch % int / prop |
|---|---|---|---|---|---|---|---|
| tt | 79.3 | 0.104 (0.052) | −22.2 / +21.4 / +44.4 | 84.5 | 0.591 | 6.82 | 0.37 / 2.35 |
| ss_hot | 109.9 | 0.056 (0.033) | +59.4 / +95.9 / +111.3 | 111.1 | 0.586 | 6.78 | 0.61 / 2.60 |
| ss_cold | 100.1 | 0.048 (0.029) | +12.2 / +53.0 / +71.8 | 103.7 | 0.570 | 6.80 | 0.38 / 3.73 |
| ff_hot | 68.4 | 0.243 (0.097) | −39.9 / +12.6 / +39.0 | 70.2 | 0.613 | 6.93 | 0.54 / 0.71 |
| ff_cold | 61.5 | 0.229 (0.092) | −51.0 / −5.8 / +18.0 | 65.8 | 0.599 | 6.91 | 0.54 / 1.78 |

What the misses come from, as the log shows them:

- Phase margin. Every worst case is R_p and C_i at 0.8 with C_p at 1.2, and
  the low margins go with a low K_vp/K_vi at the lock point: 0.21 to 0.60
  over the corners, against the 1/3 that the plan and the trim law assume.
  The ring of these runs bends strongly over the window (at ff_hot, band 16:
  2.2 GHz/V near 0.2 V, 0.56 GHz/V near 0.5 V), so its slope at the lock
  point differs from the vl-to-vh secant that the logic counts by −49 % to
  +38 % (`kvi_ghz_v_nN` against `kvi_secant_ghz_v_nN`); at ss_hot, N = 10,
  1.25 against 2.45 GHz/V.
- Bandwidth. The codes land between 2 (ss_cold) and 7, and sit at 7 for every
  N at ff_hot and for four of five at ff_cold, so the trim has no room left
  there; the low ends (N = 9 at ff_hot and ff_cold) have R_p and C_i at 1.2.
- Drift. The kept band moves the target's vint by 0.1 to 0.26 V between 0 and
  110 °C, up to three quarters of the window.

The bench took 361 to 503 core-seconds a corner, over the 300 it aims at.
The largest decks are the ring table of the five kept bands (105 to 115 s),
the three restart decks (about 30 s each at 3 ps steps) and the slow divider
deck (38 to 57 s, and more where it is made again at 1.5 ps).

Not done here: `jitter_ps` (the next issue's noise budget), and a run of the
`loop` stage (the loop deck is `decks/loopdeck.py`; the stage is tested with a
stand-in for it).
