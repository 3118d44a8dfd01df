# hokku-clock

PHY clock IP for a wide stacked-memory interface: an integer-N, dual-path
charge-pump PLL on ASAP7 FinFETs at 0.7 V that makes 2.4 to 4.0 GHz on eight
phases (45° apart) from a 400 MHz reference. Its feedback divider is built on
the 16-transistor E-TSPC divide-by-3/4 prescaler of "A High-Speed Low-Power
Divide-by-3/4 Prescaler using E-TSPC Logic DFFs" (section 2.3, Figure 3) with
TSPC program and swallow counters: N = 3·Nc + A gives every N from 6 to 10.
This is a pre-layout design on the kit's predictive models: hand-written SPICE
for every analog block, SystemVerilog for the logic, Python for the benches and the
sampled loop model.

```
 ref ─┬──────────► PFD(en) ──up/dn──┬─► CP_INT(trim) ─►[iso]─ C_i ─ vint ──┐
      │             ▲               └─► CP_PROP(trim) ─► R_p‖C_p ─ vprop ──┤
      │             │ fdiv                                                 ▼
      │   DIVIDER ◄─┴── tap of phase line 0 ◄─ BUF ×24 ◄── RING(en): 4 pseudo-diff
      │   ÷3/4 E-TSPC + TSPC counters (run)      │ (3 a line)   stages, latches,
      ▼      ▲ nc3, a, run                       ▼              5-bit cap bank
    LOGIC ───┴─ band, trim, frc, iso, enables   40 fF phase lines ph0..ph7
  (ref clock) ◄── fdiv                          BIAS: iref = k·vdd/R, vl vm vh vpb
```

## Results

Second cut, pre-layout. Every figure below is simulated, and the last column
says whether it comes from the transistor schematics (ngspice on the hand
netlists, no layout) or from the sampled loop model fed by block runs on those
schematics. The runs are named in the table and listed under it; per-corner
tables are in `doc/datasheet.md`.

| Row | Limit | Result (worst corner) | Run | Source | State |
|---|---|---|---|---|---|
| Output range, low end | ≤ 2.4 GHz | 2.072 GHz (ff_cold) | C5 | schematic | met, 5 corners |
| Output range, high end | ≥ 4.0 GHz | 4.386 GHz (ss_hot) | C5 | schematic | met, 5 corners |
| Band overlap | ≥ 10 % | 39.0 % (ss_hot) | C5 | schematic | met, 5 corners |
| Prescaler ÷3 / ÷4 at 4.4 GHz | ≤ 0.02 | 0.0027 / 0.0026 (ss_hot) | C5 | schematic | met, 5 corners |
| Divider, N = 6 to 10 at 4.4 GHz | ≤ 0.02 | 5.2e-5 (tt) | C5 | schematic | met, 5 corners |
| Divider over the ring's range | ≤ 0.02 | 0.00037 (ss_cold) | C5 | schematic | met, 5 corners |
| Phase spacing, 3σ, 50 seeds | ±5 ps | 5.73 ps (ss_cold); 4.57 to 4.92 at tt, ff | C5 | schematic | missed at ss_hot, ss_cold (3 attempts) |
| Duty cycle, 3σ, 50 seeds | 48 to 52 % | 46.24 (ss_hot) to 53.33 % (ss_cold) | C5 | schematic | missed (3 attempts) |
| Bandwidth, every N, band and spread | 8 to 12 MHz | 9.01 (ff_cold) to 10.87 MHz (ff_hot) | M6 | model, K_vi and K_vp at each lock point | met, 5 corners |
| Phase margin | ≥ 55° | 66.07° (ss_cold) | M6 | model, as above | met, 5 corners |
| Relock after 10 µs of standby | ≤ 100 cycles | 19 (ss_hot) | M6 | model | met, 5 corners |
| Integrated jitter, 100 kHz to 200 MHz | ≤ 5 ps | 2.76 ps (ss_hot); 1.47 to 2.18 elsewhere | M6 | model, from schematic `.noise` and ISF (an estimate) | met, 5 corners |
| Lock at tt (lock_typical) | ≤ 1000 ns | 52.4 ns | N2 | loop part (b): the settling run on schematic PFD, pumps, filter and bias with the phase-domain view; part (a)'s ten transistor cycles right | met |
| Lock, every corner | ≤ 1000 ns | 124.9 ns (ff_hot); 52.4 to 122.6 elsewhere, from the lock point's codes and vint 100 ps off | N2 | loop part (b), as above | met, 5 corners |
| Power at tt, 3.2 GHz | ≤ 12 mW | 2.848 mW | N2 | schematic, loop part (a) | met |
| Phase-step agreement | ≤ 20 % | 10.45 % (ff_cold); 6.31 to 8.45 elsewhere | N2 | loop part (b): schematic PFD, pumps, filter and bias with the phase-domain view, against the model on the ring's measured surface | met, 5 corners |
| Frequency-step agreement | ≤ 20 % | 13.08 % (ff_cold); 2.67 to 11.54 elsewhere | N2 | loop part (b), as above | met, 5 corners |
| Logic bench | 0 failures | 0 failures, 6 listed calibration misses (`tests/cases/logic_misses.txt`) | L7 | model and RTL | met |
| Logic flow: setup, hold, DRC | ≥ 0, ≥ 0, 0 | +391.0 ps (slow), +18.6 ps (fast), 0 violations | FL2 | the kit's stock OpenROAD flow on asap7, routed, OpenSTA on its extracted parasitics | met |
| Static phase error (stretch) | ±5 ps | −5.08 ps (ss_cold), −5.06 (ss_hot); −2.75 to −3.67 elsewhere | C9 | schematic | missed (stretch), with the 1.15 trim steps; listed |
| Reference spur (stretch) | ≤ −35 dBc | not built | — | — | pending |
| Drift headroom (stretch) | ≥ 0 % | −43.4 % (ss_cold) | C5 | model | missed (stretch) |

Every row's margin with the wire loads at 1× and doubled (the layout stage of
this IP) is in `doc/margins.md`.

Runs, all on 2026-12-22 on the design as committed unless said:

- **RG**, **PH**: `signoff sim signoff/hokku.toml ring --corner C` and the same
  for `phases`, each corner (`doc/ring.md`).
- **PD**: `signoff sim signoff/hokku.toml prescaler` and `divider`, five
  corners (`doc/pumps_divider.md`).
- **PB**: `signoff sim signoff/hokku.toml pfdcp --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`.
- **M3**: the same for `model` (`doc/model.md`).
- **LP**: the same for `loop` (`doc/loop.md`). Each deck spans 935.1 ns at
  most 5 ps a step: about 191,900 time points and 3,400 to 3,520 s of ngspice
  a corner, five decks side by side with a sign-off running beside them.
- **L3**: `signoff sim signoff/hokku.toml logic --corner tt` (`doc/logic.md`);
  **L4** the same on 2026-12-23, with the band-distance check, the list of
  expected misses and the standby and timeout fixes (R16 to R18).
- **X2**: `signoff sim signoff/hokku.toml prescaler divider ring pfdcp phases
  model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 8`,
  the wire loads doubled (commit 7651abb); **X2F** the ring bench again at
  ff_cold and ff_hot after its retry at a slower guess; **X2M** the model bench
  at 2× on the circuits of commit 0e6516b, with the lock-point fix and the
  noise budget (`doc/margins.md`).
- **FCK**: `signoff sim signoff/hokku.toml prescaler divider --corner ss_hot
  --at wire_scale=1,2 --at fck=4.4g,...,10g` (`doc/margins.md`).
- **C4**: `bash .ci/run` on a clean clone of commit 0e6516b with an empty
  HOME: pytest and the whole sign-off (loop, model with the jitter row, and
  every bench).
- **C5**: the same on a clean clone of commit 5753a20, the source of the
  results table and of the 1× figures: SIGNOFF OPEN, `make test` 5,331 s,
  CPU 25,807 s user + 64 s system, with the runs X3, X3L and FFC going beside
  it at a lower priority. Each loop deck spans 1235.1 ns at most 5 ps a step:
  about 253,000 time points and 3,071 to 3,225 s of ngspice a corner.
- **X3**: `signoff sim signoff/hokku.toml prescaler divider ring pfdcp phases
  model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 3` on
  commit 5753a20, the wire loads doubled, at a lower priority beside run C5;
  its ring bench at ss_hot ran past its 600 s guard there and was run again
  alone (**X3R**). **X3L** the same for `loop` with `-j 5`. **FC2** the clock
  sweep of `make margins` (`--corner ss_hot --at wire_scale=1,2 --at
  fck=4.4g,...,10g`) on the same commit; its divider at 7 GHz and 2× ran
  past 30 minutes at the lower priority and was run again alone, and that
  run's folder replaced it (`doc/margins.md`).
- **C6**: `bash .ci/run` on a clean clone of commit c3bfab3 (the loop deck
  with KLU's pivot threshold at 0.1): SIGNOFF OPEN with 16 of 24 spec items
  met, every figure as in run C5 but ff_cold's loop (lock 155.0 ns, steps
  14.36 and 9.68 %). Its loop decks took 4,047 to 4,362 s of ngspice, with
  run X3L's five decks beside them for their first 35 minutes, and its spec
  stage 6,172 s; `make test` took 7,232 s and 34,913 core-seconds under that
  load.
- **LQ**, **LQR**, **LQV** (2026-12-23): the loop bench in its three parts
  (`doc/loop.md`): LQ is `signoff sim signoff/hokku.toml loop` at five
  corners on commit deaa3de, the source of the lock and power rows (part (a));
  LQR measured LQ's part (b) decks again after a fault in their control block
  (tt, ss_hot, ff_cold), and LQV and LQV2 ran part (b) at ff_hot and ss_cold by
  hand. Part (c), the
  whole transistor `pll` through both steps, is run C6's loop deck (`make
  loop-steps` writes the same deck); at tt it was run again at a 3.5 ps
  largest step (**CT**): 13.15 and 27.13 % against 12.80 and 28.69 at 5 ps,
  and part (b) at 3.5 ps (**CV**): 12.57 and 25.38 % against 11.02 and 25.35.
- **LQS** (2026-12-23): run C7's part (b) waveforms at five corners measured
  again with the model on the ring's measured surface and the proportional
  pump's current over vprop (`doc/loop.md`), the source of the step rows;
  **LQC** the same for the step-size runs CT, CV and **CV2** (part (b) at
  tt at 2.5 ps and with `trtol=1`): part (b) agrees within 0.34 points over
  5, 3.5 and 2.5 ps and the tighter tolerance.
- **C7**: `bash .ci/run` on a clean clone of commit 8c2553e with an empty
  HOME, the loop bench in parts (a) and (b), started at 02:36 beside the
  runs above. Its spec stage ended OPEN, 16 of 24 items met, in 5,706 s:
  lock and power met at every corner and every loop figure equal to those of
  runs LQ, LQR, LQV and LQV2. Its command benches took 34,061 core-seconds
  by their own counts (loop 4,368 to 4,489 a corner, model 1,056 to 1,139,
  ring 483 to 1,225, phases 487 to 536). The run was ended with the session
  in its fault stage, so it has no whole time, CPU line or verdict.
- **Landing of d81782c**: the project's CI on the landing of commit d81782c
  passed in 6,148 s; its CPU line is not on record here.
- **C8**: `bash .ci/run` on a clean clone of commit ec603a0 with an empty
  HOME (its venv on the system's Python 3.13), started at 07:33 beside two
  hand runs of part (c) for the first 100 minutes: SIGNOFF OPEN, spec 18 of
  24 items met in 5,408 s (the step rows now met at every corner, every
  figure as in runs LQ and LQS), faults 4 of 4 in 1,373 s. `make test` took
  6,817 s, CPU 43,859 s user + 113 s system. The command benches' own counts:
  loop 4,231 to 4,350 core-seconds a corner (part (a) 2,088 to 2,156 s of
  ngspice, part (b) 1,834 to 1,853), model 1,086 to 1,202, ring 529 to
  1,271, phases 477 to 516.
- **M5**, **M6**, **P6** (2026-12-23): the trim law on the slope counted at
  the target (R12). M5 is `signoff sim signoff/hokku.toml model --corner tt`
  with `python3 benches/model.py --stage model --corner C --out
  /work/runs/m5/C` for the other four side by side, with the trim steps of
  1.10: ss_hot N = 10 at 7.957 MHz. M6 is the same after the steps went to
  1.15, the source of the bandwidth and margin rows; P6 is `signoff sim
  signoff/hokku.toml pfdcp --corner tt` on the 1.15 steps
  (`doc/failures.md`, the loop rows, 5 and 6).
- **C9**: `bash .ci/run` on a clean clone of commit a92bb0f with an empty
  HOME, started at 14:20, a hand model run beside it from 15:37: **SIGNOFF
  FAIL**, exit 2. Spec ERROR, 12 of 24 items met in 5,950 s: the model bench
  at ff_cold stopped on a figure line of the pump deck split by a note on
  stderr (`doc/failures.md`, the model bench, 9), so its six rows have no
  value there; faults 3 of 4 in 1,681 s, `cp_prop_segment7_decode` refused
  because `bandwidth_high` had no value at ff_cold without the fault (with it,
  12.17 to 13.44 MHz at three corners). `make test` took 7,662 s, CPU 54,530 s
  user + 145 s system, past CI's 7,200 s limit. The capture is mended in
  commit a66d04b and the lock-point ring points split into two decks in
  81c872c (one deck took up to 549 s against a 600 s guard); run M7 is the
  model bench at ff_cold after both (`signoff sim signoff/hokku.toml model --corner ff_cold`, 16:25 to 16:33, alone on the machine): every model row has its figure, as in run M6 (bandwidth 9.013 to 10.517 MHz, margin 66.18°, relock 13 cycles, jitter 1.48 ps), 985 core-seconds of ngspice, the two lock-point decks 72 and 93 s. The whole CI was not run again on them.
  The other figures of C9: bandwidth and margin as run M6 at four corners;
  loop lock 52.4 to 132.4 ns, power 2.847 mW at tt, steps 6.31 to 13.60 %
  and 2.70 to 13.08 % at five corners on the 1.15 trim steps; static phase
  error −5.08 ps at ss_cold (stretch, listed).
- **LT1**: `signoff sim signoff/hokku.toml loop --corner tt` on the 1.15
  steps (code 4 at N = 8), 2026-12-23: lock 52.4 ns, power 2.847 mW, steps
  7.22 and 7.88 % (the loop bench as it was before run N1).
- **C10**: `bash .ci/run` on a clean clone of commit 633618a with an empty
  HOME, 20:48 to 21:49 on 2026-12-23, with runs FL2, L9 and the flow's fault
  beside it at low priority: **SIGNOFF OPEN**, exit 0; spec 18 of 24 items in
  2,493 s (the three flow rows not built then, the three phase and duty rows
  listed), faults 4 of 4 in 1,122 s; `make test` took 3,644 s, CPU 22,986 s
  user + 83 s system.
- **FL2**, **L9** (2026-12-23): the logic's flow (`python3 benches/flow.py`)
  and the logic bench on the RTL whose band judgement takes two register
  stages (`doc/logic.md`): routed with 0 violations, setup +391.0 ps at the
  slow corner, hold +18.6 ps at the fast corner, 6,237 cells, 651.33 µm² of
  cells as the flow reports; logic bench 0 failures with L7's six listed
  misses.
- **N1**, **N2**, **N3** (2026-12-23): the loop bench in the specification's
  two runs (`doc/loop.md`): part (a) ten and more cycles of the whole
  transistor `pll` from the lock point, part (b) the settling run and both
  steps on the phase-domain view. N1 at tt and ff_hot with a 120-cycle
  settle; **N2** `signoff sim signoff/hokku.toml loop --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5` with the 240-cycle settle, the
  source of the lock, power and step rows and of `doc/img/lock_tt.png` and
  `steps_tt.png`: 1,375 to 1,419 core-seconds and 19 to 20 minutes a corner,
  against 5,206 to 5,263 core-seconds in C9; N3 its parts at tt at a 3.5 ps
  largest step, for convergence.
- **L7**: `signoff sim signoff/hokku.toml logic --corner tt` on the RTL with
  the count at vm and the trim arithmetic (`doc/logic.md`); **L8** its
  `trim_r12` scenario on a copy with the curvature term taken
  out of the arithmetic.
- **FFC**: run C5's ff_cold loop deck by hand with one ngspice option changed
  at a time, on commit 5753a20; the deck with `pivrel=0.1`, the loop deck's
  present option, measured by the bench's own `loopdeck.measure_run` with run
  C5's block figures (`doc/failures.md`, the loop 11).

## Commands

Set up and run the main job, the transistor loop at typical (calibrates band
and trim as the logic does; runs the whole transistor `pll` at N = 8 for ten
and more cycles from the calibrated state, printing the count, the sign of
the correction and power_mw; and, beside it, settles the loop from the same
state with a phase-domain ring and divider and steps the reference, printing
lock_ns and the step agreement with the model):

    python3 -m pip install -r requirements.txt && signoff sim signoff/hokku.toml loop --corner tt

Run the tests (this is what CI runs): pytest on the measurement code, the model
and the logic's reset test in Icarus, then the whole sign-off, which prints the
pending list:

    make test

On this eight-core machine it took 3,644 s and 23,069 core-seconds on a clean
clone of commit 633618a with an empty HOME (run C10: SIGNOFF OPEN, spec 2,493
s, faults 1,122 s), within CI's 7,200 s but over its 30-minute aim and 14,400
core-seconds (`ci-cpu-budget` is listed). The loop bench takes about 1,400
core-seconds a corner in the specification's two runs (run N2); part (b)
keeps a 5 ps step, since ngspice's OSDI devices cannot recover from a failed
Newton step (`doc/failures.md`, the loop 13 and 14).

`signoff` is a tool this project needs: it is the project's sign-off (on this
machine at `/usr/local/bin/signoff`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on
`signoff/pending`, the list of what is not met or not built yet, each with its
reason; `make test` exits 0 on it and fails on SIGNOFF FAIL or ERROR.

Other targets: `make ring|prescaler|divider|pfdcp|phases|model|loop|logic
CORNER=ss_hot` runs one bench at one corner; `make loop-steps` runs the loop
bench's part (c), both steps on the whole transistor `pll`, at five corners,
and `make loop-converge` part (b) at tt at three largest steps and a tighter
truncation tolerance, and `make kvp-lock` K_vi and K_vp at every corner's
and N's lock point against the slopes the trim law could count (none in CI); `make loop-behav BEHAV=ring,pfd`
closes the loop by hand with behavioural views (`behav/`) for the blocks named;
`make logic-synth` synthesises the logic with Yosys and fails on a latch;
`make crossings` runs the short benches at the crossings of the corners (not
in CI).

## Layout of the project

| Folder | What |
|---|---|
| `analog/` | one `.subckt` a file: `pfd`, `cp_int`, `cp_prop`, `loop_filter`, `ring`, `phase_buf`, `bias`, `prescaler`, `counters`; levels `divider`, `pll` (with `phase_out`: ring, 24 buffers, lines and taps) |
| `behav/` | behavioural views of the leaf blocks, same ports |
| `rtl/` | the controller in SystemVerilog (`pll_control` and its modules) and the generator of its trim thresholds |
| `benches/` | `ring.py`, `phases.py`, `prescaler.sp`, `divider.sp`, `pfdcp.sp`, `model.py` (the model and loop benches), `loop.py` (hand runs of the loop), `logic.py` |
| `model/` | the loop's equations, calibration and noise budget: `loopsim.py` (the sampled loop, python-control for the z-domain side), `loopplan.py` (plan constants, trim law, the sequencer's counts read from the RTL), `calib.py`, `ring_table.py` (the ring's curve and lock point), `rows.py` (the model bench's rows), `noise.py`, `noise_ring.py` and `noise_blocks.py` (the budget and its sources' terms), `plant.py` (the loop as the logic bench sees it), `measure.py` |
| `decks/` | the code that writes, runs and reads ngspice decks for the command benches: `spice.py`, `common.py`, `ringsim.py`, `blocks.py` (the model bench's block runs), `ring_noise.py` and `block_noise.py` (the noise runs), `loopdeck.py` (the loop decks), `plots.py` (the datasheet's plots) |
| `signoff/` | `hokku.toml` (benches, cells, faults), the locked `hokku.limits.toml`, `pending` |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md` (design failures: cause and fix), `ring.md`, `pumps_divider.md`, `model.md`, `loop.md`, `logic.md`, `bringup.md` |
| `tests/` | pytest cases; `logic/` (the cocotb bench), `faults/` (planted bugs), `cases/` (inputs the project writes) |

## Conventions

Block ports are the architecture's, with one addition: `cp_int` has a `vint`
port, a gate-only sense of the integral capacitor for its op-amp (second review
of the plan, case 3: `doc/design_review.rst`). `analog/pll.sp` holds
`phase_out` (the ring, three `phase_buf` a line, the 40 fF lines, the tap on
line 0 and seven dummy taps), which `pll`, the ring bench and the phases bench
all instantiate. The logic's clock port is `ref_clock` (`ref` is a keyword in
SystemVerilog). ASAP7 BSIM-CMG devices with `N…` instance names and `nfin` widths; every
transistor line carries `delvtrand={sigvt*agauss(0,1,1)}` (mismatch, 10 mV σ in
mismatch benches, 0 otherwise); every net has a wire load
`{0.15f*wire_scale}`; ideal R and C carry `{r_spread}` and `{c_spread}`.
Corners (locked): tt 0.70 V 27 °C; ss_hot 0.665 V 110 °C; ss_cold 0.665 V 0 °C;
ff_cold 0.735 V 0 °C; ff_hot 0.735 V 110 °C; passive spread 1.2 at the slow
corners, 0.8 at the fast ones.
