# The transistor loop

The loop bench judges the closed loop at N = 8 in the two runs that the
specification allows where the whole transistor loop would take over 30
minutes a corner: the whole transistor `pll` from preset codes and voltages
through its lock and both steps took 3,100 to 4,300 s of ngspice a corner
(runs C5 and C6), and its lock alone over 160 cycles 1,995 to 2,156 s (runs
LQ and C8). The settling run has the ring, its buffers and the divider as a
behavioural view fitted to their benches at the corner; ten reference cycles
on transistors alone, started at the lock point, show the right count and a
correction of the right sign.

| Part | Circuit | Span | Prints | Where |
|---|---|---|---|---|
| (a) start | the whole transistor `pll`, from preset codes and vint at the lock point, with a phase error of at least 100 ps | 24 reference cycles after the wake | the first ten cycles' count and correction (`first_cycles_right`), power_mw over the last ten | `loop` bench, every corner |
| (b) settle and steps | transistor PFD, pumps, loop filter and bias, with the ring, its buffers and the divider as one phase-domain view fitted to the corner's runs | the same start, a 240-cycle settle, both steps (442 cycles) | lock_ns, settled_phase_ps, phase_step_err_pct, freq_step_err_pct | `loop` bench, every corner |
| (c) settle and steps | the whole transistor `pll` | as (b) | lock, power and both step figures | `make loop-steps`, outside CI |

Parts (a) and (b) run side by side under the `loop` stage of
`benches/model.py`, after the block runs that calibrate band and trim at the
corner; `decks/loopdeck.py` writes, runs and measures all three decks. The
bench prints lock_ns only when part (a)'s first cycles are right
(`loopdeck.loop_figures`). Each deck's own counts carry its part in their
names (`start_deck_seconds`, `view_deck_points`). Until run N1 the parts were
different: (a) ran 160 cycles and gave lock_ns on transistors, and (b) and (c)
ran the logic's sequence from vh and vm before the settle (494 cycles); the
runs below say which they are.

## The start all parts share

The operating point is solved with the ring stopped, C_i isolated and vint
held by `.ic` at the lock point that the corner's ring table gives for N = 8
(the vint at which the calibrated band runs at 3.2 GHz with vprop at vdd/2),
so every deck starts from the calibrated codes and voltages. On reference
edge 2 (6.3 ns) the wake sequence of `rtl/sequencer.sv` starts: ring_en, run,
pfd_en and cpp_en rise together, and 8 cycles later iso falls and cpi_en
rises. Every reference edge after the wake edge is moved 100 ps against the
corner's measured restart offset, so the first phase error is the restart
offset plus 100 ps on its own side. Levels change 30 ps after a reference
rising edge, as the logic's flip-flops would; edge k of the source rises at
T/2 + kT, T = 2.5 ns.

| Edge | Logic outputs, reference | Time (ns) |
|---|---|---|
| start | preset band, trim and word; bias on; ring, divider, PFD and pumps off; iso high, no force | 0 |
| 2 | the wake: ring_en, run, pfd_en and cpp_en rise | 6.3 |
| 3 | every reference edge from here 100 ps off its restart | 8.75 ± 0.1 |
| 10 | iso falls, cpi_en rises | 26.3 |
| 26 | part (a) ends half a period later | 67.4 |
| 242 | parts (b), (c): reference edges 50 ps later from here on | 606.2 |
| 342 | reference period T / 1.01 from here on | 856.2 |
| 442 | end, half a period later | 1105.0 |

The logic's calibration sequence (the counts at vl, vm and vh, the vm force,
CLOSE) is not run on transistors here: the logic's bench closes it around
the model (`doc/logic.md`). Until run N1 parts (b) and (c) ran it, and so
drove the force switches of the loop filter from vh to vm on transistors
(`doc/failures.md`, the loop 8); no deck in CI does now, and that is listed
(`loop-force-transistors`).

## Part (a): ten cycles started at the lock point

The deck holds the whole `pll` with the drivers of the shared deck below,
over 24 cycles after the wake at a 5 ps largest step (13,823 time points).
The measurement takes the phase error of every cycle after the wake and
prints:

- **first_error_ps**, the phase error at the first compared edge; under 90 ps
  the deck did not start as planned;
- **first_count_min** and **first_count_max**, the rising edges of phase line
  0 in each of the first ten fdiv periods, which must all be 8;
- **first_correction_pct**, how much of the first error the first ten cycles
  remove, which must be positive (a correction of the right sign);
- **first_model_correction_pct** and **first_model_agreement_pct**: the
  sampled model started from the same state (vint and vprop half a period
  before the first compared edge, the first phase error), with the K_vi and
  K_vp of the bandwidth rows, and the RMS of the transistors' ten phase
  errors less the model's, over the model's RMS. It must be at most 20 %:
  the start 100 ps off the lock point is a phase step from lock, and the
  acceptance asks the phase step to agree within 20 %
  (`loopdeck.START_AGREEMENT_PCT`);
- **first_cycles_right**, 1 when all four hold, else 0, and then the bench
  gives no lock_ns;
- **power_mw**, the `pll`'s own supply over the last 10 cycles (cycles 15 to
  24 after the wake), logged with the output frequency on phase line 0.

On the present circuits (run N5's part (a) waveforms measured again, run
RA, 2026-12-24) the agreement is 11.96 % at tt, 5.78 % at ss_hot, 6.89 % at
ss_cold, 16.26 % at ff_cold and 5.02 % at ff_hot; the transistors remove
79.99 to 87.95 % of the first error and the model 86.61 to 95.65 %. On a
patched copy with Xout's vprop pin on vpb (the ring without its proportional
input, run MA at tt) the count was 8 and 15.78 % was corrected, which passed
the sign test alone; it now reads 105.9 % from the model and part (a) fails.
ff_cold's 16.26 % is the nearest to the bar: there the transistors correct
less than the model in the first cycles (82.2 against 95.7 %), as in part
(b)'s frequency step at that corner (12.43 %).

Part (b)'s settled phase error (−0.19 to −1.82 ps, run N5) and the pfdcp
bench's static phase error (+0.53 to +1.34 ps, run P9) differ by about 2 ps.
Part (c) on the whole transistor `pll` settles at +1.16 ps at tt, +1.05 at
ff_cold and +1.28 at ff_hot (run PC), with pfdcp, so the difference is the
phase-domain view's (its fdiv edge and latency), not the PFD, the pumps or
the reference buffer: a user reads pfdcp's static phase error.

Power is taken 15 cycles after the wake, where the phase error is some tens
of ps at most and the ring within 0.01 % of 3.2 GHz; over the last 40 cycles
of the 160-cycle deck it was the same within 0.001 mW at tt (2.847 mW in run
LT1, 2.848 here).

## Part (b): settling and steps on the phase-domain view

`behav/vco_div.sp` replaces the ring, its 24 buffers, the lines, the taps and
the divider with one view that makes only fdiv's edges. The ring's frequency
is a quadratic surface in vint and vprop about the lock point, the phase in
fdiv cycles is integrated from it over N on a capacitor, and fdiv rises where
that phase less the divider's latency crosses a whole cycle, with 20 ps edges.
With run or ring_en low the view parks fdiv high and holds its origin on the
phase, so the start gives the first fdiv edge N ring cycles and the latency
after the wake, as the transistor divider does. Each input carries the gate
load of the devices it drove in the ring and the divider.

The deck writes a `pll` level (`pll_view.sp` in the run folder) from
`analog/pll.sp` with `Xout` and `Xdiv` replaced by the view, so the
transistor PFD, pumps, filter and bias and their wiring are the `pll`'s own,
and it refuses a `pll` without exactly those two instances. The view is fitted
at the corner from runs the bench makes:

- the surface from 12 ring points of the calibrated band (vint at the lock
  point and ±40 mV, vprop at vdd/2 − 40, +0, +40 and +80 mV, since the 1 %
  step lifts vprop by about 85 mV), least squares, refused when a point
  misses the surface by more than 0.5 % of f;
- the latency from the N = 8 restart run: the divider's t_div plus the ring's
  start after the wake's control edge.

From the start above the loop settles for 240 cycles, then takes the 50 ps
phase step and, 100 cycles later, the 1 % frequency step, each compared with
the model over 100 cycles. lock_ns is measured from the wake to the phase
step. The settle is 240 cycles, not the 120 that lock alone needs: at tt the
loop's slow closed-loop pole leaves a tail after lock (−9.7 ps 39 cycles
after the wake, −7.5 ps at cycle 118, about 75 cycles a time constant), and
with 120 cycles the phase-step figure read 12.23 % against the 7.22 % of the
settled loop in run LT1 (run N1).

### The model the steps are compared with (R13)

The steps of parts (b) and (c) are compared with the sampled loop model on
the ring's measured surface, not on the bandwidth rows' linear ring. The
model's ring is the same quadratic surface f(vint, vprop) that the view is
fitted with, and between events the model integrates the ring's phase with
the surface's partial derivatives at the present vint and vprop, so K_vp
falls as vprop rises in the 1 % step (0.515 GHz/V at the lock point at tt,
0.35 with vprop 85 mV up). The proportional pump's up and down currents are
taken at the present vprop, linear between four operating points of the
pump deck at vpb − 40, +0, +40 and +80 mV at the code in use (at tt, code 4,
up 163.2 to 155.8 µA and down 165.6 to 170.5 µA over that span). Both come
from the corner's own runs in the same bench. The bandwidth rows take K_vi
and K_vp at each N's lock point too, as ±25 mV central differences, and the
trim law sees K_vp there through the slope it counts at the target
(`doc/failures.md`, the loop rows, 4 to 6; run M6).

## Part (c): the whole transistor pll, and the deck all parts share

`make loop-steps` runs part (c) at the five corners side by side, each a hand
run of `benches/model.py --stage steps`: part (b)'s start, settle and steps on
the whole transistor `pll`. The rest of this page describes its deck, whose
drivers and measurements parts (a) and (b) share. Part (c) has not been run
on the present start (run N1 on); its runs below are on the logic's sequence.

### What the deck holds

The deck includes the corner header, the leaf cells, `analog/divider.sp` and
`analog/pll.sp`, and drives every input of `pll` from kit devices:

| Input | Driver | Why this size |
|---|---|---|
| `ref` | a PWL source into a BUFx4 of kit devices (2:2 then 12:12 fins, rvt) | a clock buffer of the library; the steps ride on the source's edge times |
| each logic output (`b`, `trim`, `nc3`, `a`, `run`, `ring_en`, `pfd_en`, `cpi_en`, `cpp_en`, `iso`, `frc`, `bias_en`) | a source at the inverted level into an inverter of 3:3 fins, rvt | INVx1, the QN stage of the DFFHQNx1 that holds a logic output |

The deck reads the port list of `.subckt pll` and refuses to run when a port
has no driver, so a new control input cannot be left floating. The pll has its
own supply source (`Vddpll`); the reference buffer and the level inverters sit
on a second one, so `power_mw` is the pll's alone. `.option rshunt=1e9` stays in
this deck because the pump, filter and bias cluster has no operating point
without it (`doc/failures.md`, the loop 1 and 4); the deck has no standby, so no
droop is measured in it.

### Step size and cost

The span is fixed by the counts of cycles above, and the largest step by a
count a reference period (`STEPS_PER_REF`, `START_STEPS_PER_REF` and
`PHASE_STEPS_PER_REF`, each 500: 5 ps, 62 steps a 3.2 GHz cycle). The decks
are bound by the largest step nearly everywhere (run L1 took 1.02 time points
a largest step), so a deck's points are its span over the step: 13,823 for
part (a), 226,600 for part (b). Part (b) cannot take a step over about 6 ps,
since ngspice's OSDI devices do not recover from a Newton step that fails at
a logic edge (`doc/failures.md`, the loop 13), and a 6.25 ps step flattened
the whole pll's phase-step response (runs L3 and L4: 26.5 % against 10.3 % at
5 ps). In run N2 (five corners side by side on eight cores) part (a) took
225 to 244 s of ngspice and part (b) 897 to 927 s, and the whole bench 1,375
to 1,419 core-seconds and 19 to 20 minutes a corner, against 5,206 to 5,263
core-seconds in run C9 with the 160-cycle lock deck and the logic's sequence.

### Measurements

- **Reference edges** are taken at the pll's `ref` pin (after the buffer) and
  paired one for one with the source's schedule; the buffer delay must be the
  same for every edge within 3 ps, else the run fails.
- **Phase error** of reference cycle k is fdiv − ref for the fdiv rising edge
  within half a period of ref edge k (`model/measure.py`), from the first edge
  after the wake.
- **lock_ns** is `measure.lock_time` over the cycles from the wake to the phase
  step: the settled value is the mean of the last 16 cycles before the step,
  and lock is the first cycle after which every error stays within ±5 ps of
  it.
- **power_mw** is the mean of vdd · i(Vddpll) over the last 10 cycles of part
  (a), and over the 40 cycles before the phase step in part (c).
- **phase_step_err_pct** and **freq_step_err_pct** are
  100 · ‖φ_transistor − φ_model‖₂ / ‖φ_model‖₂ over the 100 reference cycles
  from the first stepped edge.

#### How the model is started and aligned

The transistors' state is read half a period before the last edge ahead of
each step: vint and vprop from the waveforms, and the phase error of that
edge. The model and the transistors are compared as deviations from their own
settled state:

1. The model runs 400 cycles on the unstepped reference from the transistors'
   state before the phase step, and its settled phase error, vint and vprop
   are taken at the same point of the cycle.
2. For each step the model starts from its settled state plus the transistors'
   deviation from theirs (vint, vprop and phase error, the transistors'
   settled state being the one before the phase step), its next fdiv edge
   placed by that phase error after the last edge ahead of the step, and runs
   on the measured reference edges.
3. φ_transistor is the measured phase error less the transistors' settled
   value, φ_model the model's less its own.

Starting the model in the transistors' absolute state instead is printed as a
diagnosis only. It fails because the model's ring reaches N·f_ref at a vint
some millivolts away from the transistors', so the model starts off frequency
and drifts through the whole window.

The per-cycle phase errors are written to `phase_error.csv` (every cycle from
the wake; `start_error.csv` in part (a)), `phase_step.csv` and `freq_step.csv`
(cycle, ref edge, transistor, model) in the run folder. The datasheet's plots are drawn from a run folder
with a title that names the run:

    python3 decks/plots.py lock FOLDER/spec/loop/tt/view doc/img/lock_tt.png "RUN"
    python3 decks/plots.py steps FOLDER/spec/loop/tt/view doc/img/steps_tt.png "RUN"

## Runs on the present start (2026-12-23)

On commit bc09403's circuits (nothing under `analog/` has changed since run
C9), with the model bench's block figures in the model as the sign-off makes
them.

- **N1**: `signoff sim signoff/hokku.toml loop --corner tt` and `--corner
  ff_hot`, side by side, with a 120-cycle settle: lock 54.9 and 127.4 ns,
  power 2.848 and 3.851 mW, steps 12.23/8.05 % at tt and 6.33/11.56 % at
  ff_hot, 1,160 and 1,102 core-seconds. At tt the phase error reached −9.7
  ps 39 cycles after the wake and crept back to −7.5 ps by cycle 118 (about
  75 cycles a time constant), so the 16 cycles before the phase step were not
  its settled state and the phase step read 12.23 % against 7.22 % in run
  LT1. The settle went to 240 cycles.
- **N2**: `signoff sim signoff/hokku.toml loop --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out /work/runs/n2_loop`, the
  present bench, five corners side by side on eight cores; the source of the
  lock, power and step rows and of `doc/img/lock_tt.png` and `steps_tt.png`.
- **N3**: part (b) at tt at a 3.5 ps largest step (`python3 benches/model.py
  --stage view --corner tt --steps-per-ref 714`) and part (a) the same way
  (`--stage start`), side by side by hand, for convergence in time step.

| Corner | band, trim | first error | first ten cycles | count | power (a) | lock (b) | settled phase error | phase step | frequency step | surface misfit | core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 4 | +113.31 ps | 79.3 % corrected | 8 every period | 2.848 mW | 52.4 ns | −6.82 ps | 7.86 % | 7.90 % | 0.038 % | 1,375 |
| ss_hot | 28, 4 | +186.75 | 81.3 % | 8 | 1.979 | 64.9 | −6.30 | 8.45 | 2.88 | 0.055 | 1,388 |
| ss_cold | 27, 0 | +143.71 | 83.0 % | 8 | 2.029 | 69.9 | −5.92 | 7.56 | 2.67 | 0.083 | 1,419 |
| ff_cold | 13, 5 | −113.96 | 78.4 % | 8 | 3.995 | 122.6 | −4.64 | 10.45 | 13.08 | 0.052 | 1,400 |
| ff_hot | 16, 7 | +104.33 | 88.3 % | 8 | 3.851 | 124.9 | −4.54 | 6.31 | 11.54 | 0.032 | 1,383 |

Every corner's first ten cycles count 8 ring cycles a period and remove 78 to
88 % of the first error; the loop locks in 52.4 to 124.9 ns and both step
rows are met with 6.9 points of margin at the worst (ff_cold's frequency
step). Run C9, on the same circuits with the 160-cycle transistor lock and
the logic's sequence before the steps, gave power 2.847 mW at tt (2.848
here), lock 52.4 to 132.4 ns (52.4 to 124.9 here) and steps 6.31 to 13.60 %
and 2.70 to 13.08 % (6.31 to 10.45 and 2.67 to 13.08 here); its figures
corner by corner are not on record in this page.

Convergence in time step (run N3, tt, both parts by hand at 3.5 ps beside
each other, against run N2's 5 ps):

| Part | Largest step | Points | lock | settled phase error | phase step | frequency step | first error | first ten cycles | power |
|---|---|---|---|---|---|---|---|---|---|
| (b) | 5 ps (N2) | 226,600 | 52.4 ns | −6.82 ps | 7.86 % | 7.90 % | | | |
| (b) | 3.5 ps (N3) | 321,021 | 52.4 | −7.04 | 6.65 | 7.84 | | | |
| (a) | 5 ps (N2) | 13,823 | | | | | +113.31 ps | 8 a period, 79.3 % | 2.848 mW |
| (a) | 3.5 ps (N3) | 19,593 | | | | | +110.50 | 8 a period, 88.9 % | 2.849 |

Lock and the frequency step agree to the digit and within 0.06 points, the
phase step within 1.21 points, 12.1 points under its limit at 3.5 ps; the
5 ps step is kept. Part (a)'s count, sign and power agree, but its phase
error does not converge at the ps level at 5 ps: 79.3 against 88.9 %
corrected over the first ten cycles, and −3.90 against −12.65 ps at the last
edge. Part (a) judges only the count and the sign, for which both steps
agree; a lock on the whole transistor `pll` at 5 ps would carry that
inaccuracy (62 steps a 3.2 GHz cycle, as the loop 6 in `doc/failures.md`).

## Runs of the three parts on the logic's sequence (before run N1)

All on 2026-12-23, on the circuits of commit c3bfab3 (nothing under
`analog/` has changed since), with the model bench's block figures in the
model as the sign-off makes them.

- **LQ**: `signoff sim signoff/hokku.toml loop --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5` on commit deaa3de, beside 10 to 15
  other ngspice runs of this page. Part (a) ran at five corners. Part (b)'s
  decks ran through at tt, ss_hot and ff_cold, and the bench then stopped on
  its own control block, which computed the supply current that the view deck
  does not save (fixed in commit 81227a8, with a test). At ss_cold
  and ff_hot part (b)'s surface ring runs passed their 600 s guard while the
  whole run was held stopped for a few minutes, so part (b) made no deck there.
- **LQR**: `python3 benches/model.py --stage view --corner C --out FOLDER
  --reuse` on each of LQ's folders with a view deck, on commit 8c2553e: the
  block runs and the surface again, the same deck (compared line by line up to
  its control block), and LQ's waveforms measured.
- **LQV**: part (b) alone at ff_hot by hand (`--stage view --corner ff_hot`)
  on commit deaa3de, measured the same way; **LQV2** the same at ss_cold on
  commit 8c2553e.
- **C6**: part (c) at five corners is the loop deck of the whole sign-off of
  commit c3bfab3 (`doc/runs.md`), the deck that `make loop-steps` writes. A fresh run
  of it at five corners on this session's first commit was ended at 6,400 s,
  before it finished, and has no figures.
- **CT**: part (c) at tt by hand at a 3.5 ps largest step (`--stage loop
  --steps-per-ref 714` on commit b2aaa53, whose `loop` stage was part (c)),
  and at 2.5 ps (`1000`), both re-measured with `--stage steps --reuse`
  after their guards had been held off (their decks ran 2 h 25 min and 3 h
  of ngspice beside the other runs).

### Part (a), lock from a preset state (run LQ)

| Corner | band | trim | first error | first ten cycles | count | lock | settled phase error | power | points | ngspice CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22 | 4 | +113.31 ps | 74.7 % corrected | 8 every period | 142.4 ns | −3.94 ps | 2.824 mW | 83,465 | 2,095 s |
| ss_hot | 28 | 4 | +186.75 | 87.5 % | 8 | 67.4 | −3.86 | 1.998 | 83,453 | 1,995 |
| ss_cold | 27 | 0 | +143.71 | 83.0 % | 8 | 59.9 | −3.18 | 2.029 | 83,453 | 1,995 |
| ff_cold | 13 | 5 | −113.96 | 85.3 % | 8 | 37.6 | −1.86 | 4.032 | 83,493 | 2,140 |
| ff_hot | 16 | 7 | +104.33 | 94.1 % | 8 | 104.9 | −2.00 | 3.926 | 83,463 | 2,052 |

Every corner locks and holds, every one of the first ten fdiv periods counts
8 ring cycles, and the first ten cycles remove 75 to 94 % of the first error.
The power and the settled phase error are those of part (c) in run C6 within
0.001 mW and 0.7 ps. Lock from the preset state is shorter than from vm (37.6
to 142.4 ns against 142.5 to 375.0 in run C6), since the integral path starts
at the lock point. The decks ran 1,995 to 2,140 s of ngspice beside 10 to 15
other runs, over the 30 minutes a corner that the part was planned for; the
whole sign-off's figures are in `doc/runs.md` (run C7).

### Part (b), steps on the phase-domain view (runs LQ, LQR, LQV, LQS)

| Corner | surface misfit | latency | lock from CLOSE | settled phase error | phase step, model on the surface (LQS) | frequency step (LQS) | phase step, linear model | frequency step, linear model |
|---|---|---|---|---|---|---|---|---|
| tt | 0.038 % | −23.1 ps | 247.5 ns | −5.94 ps | 6.79 % | 6.73 % | 11.02 % | 25.35 % |
| ss_hot | 0.055 | +52.1 | 377.5 | −6.85 | 13.68 | 5.12 | 18.04 | 6.53 |
| ss_cold | 0.083 | +8.9 | 110.0 | −6.01 | 7.12 | 2.71 | 11.45 | 5.40 |
| ff_cold | 0.052 | −50.2 | 157.5 | −4.62 | 11.68 | 16.61 | 15.49 | 6.86 |
| ff_hot | 0.032 | −30.1 | 182.5 | −4.26 | 8.14 | 17.03 | 23.11 | 8.28 |

**LQS** (2026-12-23) measured run C7's part (b) waveforms again at each
corner with the model on the ring's surface and the pump's curve
(`python3 benches/model.py --stage view --corner C --out FOLDER --reuse` on a
copy of each corner's `view` folder, the block runs and the surface made again
by the bench): both step rows are met at every corner. The frequency step's
peak at tt is 159.9 ps in the model against 167.4 in the transistors (136.6
with the linear ring). At the fast corners the model now answers the
frequency step a little short (ff_cold 106.2 against 120.9 ps, ff_hot 94.8
against 107.2), which sets the largest figures. The last two columns are the
linear model of runs LQ, LQR, LQV and LQV2 on the same waveforms.

LQV2 is part (b) alone at ss_cold by hand on commit 8c2553e (253,239 time
points, 1,963 s of ngspice beside the sign-off of run C7). Part (b) follows
part (c) closely: the frequency step at tt peaks at 167 ps against 170 in
transistors, and with the linear model the step figures sit within 3.7
points of part (c)'s (run C6: 12.8/28.7 % tt, 15.7/6.0 ss_hot, 14.4/9.7
ff_cold, 21.6/7.4 ff_hot). The linear model's misses came from its K_vp, a
chord at vm (`doc/failures.md`, the loop 12).

### Convergence in time step (R14)

Against the model on the ring's surface (the step rows' model), each run's
waveforms measured again with `--reuse` (**LQC**, 2026-12-23):

| Part | Largest step | Waveforms of run | lock | phase step | frequency step |
|---|---|---|---|---|---|
| (b) | 5 ps | C7 (LQS) | 247.5 ns | 6.79 % | 6.73 % |
| (b) | 5 ps, trtol = 1 | CV2 | 247.5 | 6.58 | 6.73 |
| (b) | 3.5 ps | CV | 252.5 | 6.49 | 6.72 |
| (b) | 2.5 ps | CV2 | 252.5 | 6.45 | 6.76 |
| (c) | 3.5 ps | CT | 245.0 | 7.06 | 8.18 |
| (c) | 2.5 ps | CT | 247.5 | 6.58 | 7.74 |

Against the linear model of the bandwidth rows, as first measured:

| Part | Largest step | Run | lock | phase step | frequency step |
|---|---|---|---|---|---|
| (c) | 5 ps | C6 (and C5) | 235.0 ns | 12.80 % | 28.69 % |
| (c) | 3.5 ps | CT | 245.0 | 13.15 | 27.13 |
| (c) | 2.5 ps | CT | 247.5 | 12.61 | 26.56 |
| (b) | 5 ps | LQ, LQR | 247.5 | 11.02 | 25.35 |
| (b) | 5 ps, trtol = 1 | CV2 | 247.5 | 11.22 | 25.35 |
| (b) | 3.5 ps | CV | 252.5 | 12.57 | 25.38 |
| (b) | 2.5 ps | CV2 | 252.5 | 12.35 | 25.41 |

Part (b), the step rows' source, agrees within 0.34 points over 5, 3.5 and
2.5 ps and with ngspice's truncation tolerance at 1 against the model on
the surface (and within 1.55 against the linear model), so its 5 ps step is
kept; at 5 ps with `trtol=1` it took 253,250 time points against 253,239,
since the largest step bounds the deck nearly everywhere. Part (c) agrees
within 0.5 points between 3.5 and 2.5 ps, and against the linear model
within 0.35 and 1.56 points between 5 and 3.5 ps. Part (b) cannot take a
step over about 6 ps, since ngspice's OSDI devices do not recover from a
Newton step that fails at a logic edge (`doc/failures.md`, the loop 13).
Run CV is `make loop-converge` on commit deaa3de at 3.5 ps; **CV2** is part
(b) at tt by hand on commit d81782c, at 2.5 ps (`--steps-per-ref 1000`,
499,990 time points, 3,419 s of ngspice) and at 5 ps with `--trtol 1`
(1,727 s), each beside five to eight other runs. Part (c) at tt at 5 ps
with `trtol=1` (commit d81782c) and part (c) at 5 ps against the model on the
surface (commit ec603a0) both ran past their 6,300 s guard beside run C8
(5,505 and 4,458 core-seconds of ngspice) and have no figures; part (c)
at 5 ps stands on the linear model (run C6).

## Hand runs

`python3 benches/loop.py --corner tt --out build/loop/tt` builds the corner
header and the netlist in the folder (the leaf cells and copies of
`analog/pll.sp` and `analog/divider.sp`), calibrates on ring runs through
`model/calib.py`, and runs the deck. `--reuse` measures the folder's
waveforms again and refuses when the deck it would write differs from the one
that made them; `--steps-per-ref` sets the largest step for a step-size
check; `--behav ring,pfd` takes those blocks from `behav/`.

## Earlier runs

Every run is a hand run of `python3 benches/loop.py --corner CORNER --out
build/loop/FOLDER` on 2026-12-21 and 22, on the tree of its start time while
the ring and the pumps were being redesigned. The step figures of these runs
use the hand model parameters of `benches/loop.py` (the ring linear between
the calibration's points, the pumps from the trim law's constants with run
S1's up/dn mismatch, the PFD and divider delays at tt), not the block figures
of the model bench; under signoff the `loop` stage takes the model bench's.

| Run | Corner, start | Largest step | Points | ngspice CPU (s) | Lock (ns) | Settled phase (ps) | Power (mW) | Phase step (%) | Frequency step (%) |
|---|---|---|---|---|---|---|---|---|---|
| L1 | tt, 12-21 23:26 (first-cut ring and pumps) | 5 ps | 186,205 | 1,985 | 150.0 | −1.71 | 1.141 | 10.86 | 13.27 |
| L2 | ss_cold, 12-22 00:03 | 6.25 ps | 149,601 | 2,074 | 202.5 | −4.43 | 2.020 | 12.84 | 12.93 |
| L3 | tt, 12-22 00:04 | 6.25 ps | 149,601 | 2,086 | 157.5 | −1.17 | 2.844 | 26.53 | 13.29 |
| L4 | tt, 12-22 00:40, L3's netlist | 5 ps | 186,209 | 2,441 | 152.5 | −2.06 | 2.846 | 8.38 | 9.02 |
| L5 | tt, 12-22 00:40 | 6.25 ps | 149,597 | 2,352 | 132.5 | −4.82 | 2.811 | 34.13 | 57.89 |

L2's step figures were measured again from its waveforms (`--reuse`) after a
fix to the hand parameters, whose pump currents had missed the passive spread
(29.14 % and 37.59 % before). Started in the transistors' absolute state, the
model gave 55 to 94 % on the phase step.

## Runs at five corners through the sign-off

Run LP (`signoff sim signoff/hokku.toml loop --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/lead/loop`, 2026-12-22) ran
the `loop` bench on the committed blocks, with the model bench's block figures
in the model (local K_vi and K_vp at the lock point, measured pump currents,
t_on and t_div). The figures are in `doc/datasheet.md`. tt locks in 187.5 ns
at 2.824 mW, and its phase step agrees with the model to 19.0 %. ff_hot locks
in 157.5 ns. At ss_hot and ss_cold vint is 42 to 45 mV above the lock point at
CLOSE, and the loop still creeps when the phase step comes, so no lock is
declared and the step comparisons there are void. At ff_cold the deck stopped
on "timestep too small" at the reference buffer's inner node. The frequency
step shows the model's peak low at tt (136 against 170 ps), which points at
the integral path's gain in the model at the locked vint. Each deck took
3,400 to 3,520 s of ngspice, with about 191,900 time points, five decks side
by side and a sign-off running beside them.

Run C5, the whole sign-off of commit 5753a20 on a clean clone (`doc/runs.md`), ran
the present sequence (the force from vpb, the 240-cycle settle, KLU) at five
corners. tt locks in 235.0 ns at 2.824 mW, ss_hot in 375.0 ns, ss_cold in
142.5 ns and ff_hot in 157.5 ns, each settled within 4.6 ps. The phase step
agrees with the model to 12.8 % (tt), 15.7 % (ss_hot), 7.6 % (ss_cold) and
21.6 % (ff_hot), the frequency step to 28.7, 6.0, 4.2 and 7.4 %. The
frequency step at tt still peaked higher in transistors than in the linear
model (172 against 137 ps), while vprop swings about 85 mV above its locked
level; the model on the ring's surface (run LQS; `doc/img/steps_tt.png` shows run LT1, on the 1.15 steps)
follows it. At ff_cold the deck stopped at 789.7 ns, as in run C4
(`doc/failures.md`, the loop 11). Each deck took 3,071 to 3,225 s of ngspice
for about 253,000 time points.

## Force and solver

The vm force takes vpb, the vm tap behind the bias's follower, through 24-fin
T-switches. Through the ladder's own tap, C_i's charge lifted vm by 34 mV and
vint was still 42 to 50 mV above vm at the start edge (findings below). With
vpb, vint reaches 0.3499 V at tt, 0.3316 V at ss_hot and 0.3326 V at ss_cold
in the 130 ns of PRESET (a bias and loop filter deck of the PRESET alone,
within 1 mV of the whole deck's figures before the change). The deck solves
with KLU: ngspice's default sparse solver stopped the ff_cold deck on
"timestep too small" at the reference buffer's inner node, and the same deck
with its elements reordered, or with KLU, ran through (`doc/failures.md`, the
loop 10). KLU with its default pivot threshold then stopped the ff_cold deck of
run C5 at 789.7 ns; with `pivrel=0.1` the same deck ran through and locked in
155.0 ns (run FFC, the loop 11), and the deck now solves that way.

## Findings

The findings below were made with the ladder's vm tap as the force and the
120-cycle settle.

- **The vm force does not reach vm in 0.1 µs.** From vh, 102.5 ns of frc = 10
  leaves vint at 0.390 V against a nominal vm of 0.350 V at tt (L1, L3) and
  at 0.383 V against 0.333 V at ss_cold (L2); the present sequence's 130 ns
  leaves 0.384 V at tt (probe below). The loop closes about 100 MHz (3 %)
  off target. Part of it is the switches' time constant into C_i (about
  150 ns), part the vm level giving way (next item).
- **The force lifts vm itself, and vpb with it.** A 160 ns probe of the
  present sequence at tt (`build/loop/probe_seq`, L5's netlist, 2026-12-22
  01:48, 32,809 points, 469 s), with vm and vpb saved, shows C_i's discharge
  through the vm switch raising the bias's vm from 0.350 to 0.384 V within
  40 ns and vpb following it exactly (vprop = vpb while the proportional pump
  is off); at the start edge vm is still 0.369 V and vint 0.384 V. The same
  probe shows the ring running through PRESET (3.23 GHz at vint 0.39 V),
  stopped for the 4 cycles of CLOSE, and the first fdiv edge 9.8 ps after its
  reference edge.
- **The loop is still creeping at the phase step.** Over the 40 cycles before
  the step the phase error moves from −0.2 to −2.5 ps at tt (L4) and by 0.2
  ps a cycle at ss_cold (L2), although both pass the lock test, and the creep
  goes on through the step windows. The model, settled by construction, has
  no such mode, so the creep counts against the step figures: about 1 ps in
  the last 20 cycles of L4's phase step, half of its 8.4 %.
- **K_vp inside the loop is 11 to 16 % below the calibration's.** A fit of
  each ring period's frequency to its mean vint and vprop over the step
  windows gives K_vp = 0.81 GHz/V at tt (L3) against 0.91 from a +50 mV step
  of vprop at vm, and 0.95 to 0.97 against 1.07 to 1.14 at ss_cold (L2); K_vi
  agrees within 2 to 10 %. With the fitted K_vi and K_vp, L2's figures fall to
  11.9 and 6.5 %, while L3's phase step stays at 27.9 % (its step size, above).
- **The redesigned ring is strongly concave in vint.** In L5's band 22 it
  gains 2.56 GHz/V from vl to vm and 1.41 GHz/V from vm to vh, and the fit in
  the loop gives K_vi = 1.19 to 1.41 GHz/V at the locked vint of 0.389 V,
  against the hand model's chord of 1.99 GHz/V. That chord is most of L5's
  34 and 58 %; with the fitted K_vi and K_vp (1.30 and 0.47 GHz/V) they fall
  to 17.1 and 14.8 %, still at the 6.25 ps step. The model bench's
  parameters take K_vi as the local slope of the band's table at the locked
  vint, which this case needs.
