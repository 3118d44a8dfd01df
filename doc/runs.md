# Runs

Every figure in the README's table and in `doc/` names one of these runs.
All on 2026-12-22 on the design as committed unless said:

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
- **C12**: `bash .ci/run` on a clean clone of commit f2885f0 (the flow bench
  and its fault, the reset bench through every state) with an empty HOME,
  22:09 to 23:24 on 2026-12-23, alone on the machine: **SIGNOFF OPEN**, exit
  0; spec 21 of 24 items in 2,650 s (the flow's setup +391.0 ps, hold +18.6
  ps and 0 violations, as run FL2; the three listed phase and duty rows open),
  faults 5 of 5 in 1,780 s; `make test` took 4,454 s, CPU 26,849 s user + 230
  s system.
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


## Issue 16 (2026-12-24)

Each block change ran first on its own branch (ring, bank, cp_prop and
bias, cp_int with the PFD and the pfdcp bench). The ring and pump branches
were merged and checked with the loop bench (N4), which missed the
frequency-step row at the fast corners, so no branch's circuit entered the
tree then; every branch is in the history (commit 1823c1f). The pump branch
without cp_int's hold zero (the configuration of run XD) entered it after
run N5 (commit 6266859). Hand decks were not kept.

- **R2**: `signoff sim signoff/hokku.toml ring --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1` on the ring branch (the stop with no
  fight and the 1:2:1 line stage, commit 3d8fead): row 1 and `standby_uw`.
- **Q2**: the same for `phases`: rows 3 and 4 on the new line stage.
- **MR**: `signoff sim signoff/hokku.toml model --corner tt` on the same
  branch: relock, jitter and the restart offsets on the new stop.
- **P7**: `signoff sim signoff/hokku.toml pfdcp --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` on the pump branch (commit bd6482d:
  the AOI21 reset, cp_int's hold zero, no probes, each pump on the real loop
  filter); **P8** the same at ss_hot and ss_cold with `--at wire_scale=2`.
- **M7**, **M8**, **M9**: `signoff sim signoff/hokku.toml model` at tt,
  ss_cold and ff_hot on the pump branch (the hold check's figures).
- **H4**, **H5**, **H6**: hand runs on the pump branch: the model bench's PFD
  deck at five corners (shortest pulse, dead zone), cp_int's hold loop and
  output noise at vl and vh (codes 0, 4, 7), and the pfdcp bench on a scratch
  copy with the old `pfd.sp` (−5.29 ps at ss_cold).
- **B2**, **B5**: the ring and model benches on the bank branch's two gated
  banks (`doc/failures.md`, ring 25 and 26), with hand probes of the ring
  bench's deck code at the window's ends for the settings the bench did not
  run.
- **S2**, **S3**, **S4**, **SR**: the loop bench's part (a) alone at tt
  (`python3 benches/model.py --stage start --corner tt`): S2 on the pump
  branch (the PFD's stale dn at wake), S3 on the merge with the replica-loop
  cp_prop and the PFD's delayed enable, S4 on the merge with the old cp_prop,
  SR on the ring branch.
- **N4**: `signoff sim signoff/hokku.toml loop --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5` on the merge of the ring and pump
  branches with the old cp_prop and the PFD's delayed enable (commit
  2e5b79d): part (a) right at every corner, lock 42.6 to 124.9 ns, power
  2.71 mW at tt, phase step 7.9 to 14.8 %, frequency step 8.79 to 10.72 % at
  tt and the slow corners but 29.59 % at ff_cold and 25.58 % at ff_hot.
- **MC**: `signoff sim signoff/hokku.toml model --corner ss_cold,ff_cold -j 2`
  on the same merge: bandwidth 8.98 to 10.29 MHz (ss_cold) and 9.13 to 10.67
  (ff_cold), margin 66.4° or more, relock 19 and 15 cycles, jitter 2.22 and
  1.46 ps, hold peak 0.78 and 0.79 dB.
- **PM**: `signoff sim signoff/hokku.toml pfdcp --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` on the merge with the replica-loop
  cp_prop: its up/dn mismatch 0.40 to 0.61 % at code 4, I_p0·R_p/vdd 0.8117
  to 0.8174, static phase error +0.33 to +0.98 ps.
- **XA**, **XB**, **XC**, **XD**: part (b) alone at ff_cold (`python3
  benches/model.py --stage view --corner ff_cold`) on copies of the N4 merge
  with main's PFD (XA: frequency step 34.71 %), with main's cp_int, probes
  removed (XB: 20.29 %), with both (XC: 21.62 %), and on the pump branch
  without the ring's changes, with main's cp_int and the delayed-enable PFD
  (XD: 12.43 %, phase step 6.84 %; at ff_hot 10.75 and 10.71 %, run XDH).
- **C14**: `bash .ci/run` on a clean clone of commit c802ebc with an empty
  HOME (the tree of 8869704 with the logic fault's patch regenerated), 06:53 to 08:07 on 2026-12-24 with hand runs XD and XDH beside it at a lower priority: **SIGNOFF OPEN**, exit 0; spec 21 of 24 items in 2,689 s, faults 5 of 5 in 1,684 s; `make test` took 4,400 s, CPU 24,295 s user + 219 s system.
- **N5**: `signoff sim signoff/hokku.toml loop --corner C` at each of the
  five corners, one process a corner side by side, on commit 6266859 (the
  pump branch as in XD: probes out, pfdcp on the real filter, the AOI21 PFD
  with its delayed enable, cp_int and cp_prop as before), 10:05 to 10:37 on
  2026-12-24: part (a) count 8 at every corner, 79.99 to 87.95 % of the
  first error corrected; lock 44.9 to 139.9 ns; power 2.848 mW at tt; phase
  step 6.84 to 13.25 %, frequency step 3.35 to 12.43 %; settled phase error
  −0.19 to −1.82 ps; 1,242 to 1,293 core-seconds a corner.
- **P9**: `signoff sim signoff/hokku.toml pfdcp` at the five corners on the
  same commit: static phase error +0.53 to +1.34 ps, shortest pulse 33.4 to
  58.5 ps, I_p0·R_p/vdd 0.778 to 0.838 (tt 0.809); **P10** at ss_hot and
  ss_cold with `--at wire_scale=2`.
- **MT**: `signoff sim signoff/hokku.toml model --corner tt` on the same
  commit: bandwidth 9.737 to 10.821 MHz, margin 67.05°, relock 14 cycles,
  jitter 1.817 ps, the hold check +20.45 dB (vl) and +20.83 dB (vh).

## Issue 21 (2026-12-24)

- **RA**: `python3 benches/model.py --stage start --corner C --out DIR
  --reuse` at each corner on copies of run N5's part (a) folders: the first
  ten cycles against the model from the same state, 5.02 to 16.26 % apart
  (at most 20 %), right at every corner (`doc/loop.md`).
- **MA**: `python3 benches/model.py --stage start --corner tt` on a patched
  copy of the tree with Xout's vprop pin on vpb: count 8, 15.78 % corrected,
  105.9 % from the model, first_cycles_right 0.
- **PC**: `make loop-steps STEP_CORNERS="tt ff_cold ff_hot"` (part (c), both
  steps on the whole transistor `pll`) on commit 58c902e, 11:38 to about
  12:45: tt lock 44.9 ns, phase step 9.08 %, frequency step 10.42 %,
  settled phase error +1.16 ps, power 2.847 mW; ff_cold 45.1 ns, 7.43 %,
  15.54 %, +1.05 ps, 3.996 mW; ff_hot 144.9 ns, 9.70 %, 13.07 %, +1.28 ps,
  3.849 mW; 3,271 to 3,537 s of ngspice a corner.

## Issue 16, branches after the landing of 6266859 (2026-12-24, not in the tree)

- **i16-hold** (commit aaca382; in the tree from commit 9aa08af, below): cp_int's hold loop with its zero from 1 pF
  between hold and vbp and the OTA's tail at 3 fins, C_hold on vss: peak
  0.24 to 1.05 dB at five corners (hand runs H8), part (b) frequency step
  11.77 % at ff_cold and 9.90 % at ff_hot (X1, X2), static phase error
  +1.39 ps at ss_cold and +1.03 at ff_hot.
- **i16-stop** (commit 2ff472a; in the tree from commit 0b39d0a, below): the ring's stop with the replica stopped at
  its gates (no series switch): part (b) at ff_cold 12.41 % (SB; 20.65 %
  with i16-ring's series switch, SA); standby 0.119 to 4.724 uW, but
  11.605 uW at ff_hot (ring bench at five corners, S5), over 10 uW from
  phase_buf's slvt devices.
- **i16-prop3** (commit d267626): i16-prop2's replica-loop cp_prop on the
  tree: up/dn +0.09 to +1.09 %, drift -0.24 to +0.45 % (PF5), but the
  frequency step 14.33 % at ff_cold and 14.01 % at ff_hot (V_FFC, V_FFH)
  and the model bench's vprop noise check failing at tt. Not taken.

## Issue 16, the hold zero and the ring's stop in the tree (2026-12-24)

Branches i16-hold and i16-stop were taken onto main's head by cherry-pick
(branch i16-land2); the ring bench prints standby_uw for the project row
`ring_standby` and no longer exits on it (commit a2c23cf).

- **RF**: `signoff sim signoff/hokku.toml ring --corner ff_hot` on commit
  a2c23cf: f_low 1.9041 GHz, f_high 6.3771 GHz, overlap 53.61 %,
  standby_uw 11.605 (as run S5), the bench exiting 0.
- **N6**: `signoff sim signoff/hokku.toml loop --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/loop5` on commit a2c23cf,
  1,475 to 1,518 core-seconds a corner: part (a) count 8 at every corner,
  79.77 to 86.60 % corrected, 6.04 to 16.75 % from the model; lock 44.9 to
  142.4 ns; power 2.846 mW at tt; phase step 6.89 to 12.29 %; frequency step
  3.93 to 11.75 % (ff_cold); settled phase error −1.73 to +0.22 ps. Every
  row met.
- **RB12**, **PH12** (branch i16-pbuf, commit f564467): `signoff sim
  signoff/hokku.toml ring --corner ff_hot` and `--corner ss_hot`: standby_uw
  5.864 and 2.313, f_high 6.3793 and 4.3885 GHz, overlap 53.61 and 39.14 %;
  `signoff sim signoff/hokku.toml phases --corner tt` and `--corner ss_hot`:
  spacing_3s_ps 4.890 and 5.378, duty 48.160 to 53.233 % and 46.415 to
  51.982 % (doc/failures.md, ring 28).

## Issue 21, the loop from the logic's PRESET (2026-12-24)

- **PT**: `python3 benches/model.py --stage view --corner tt` on the first
  PRESET deck (240-cycle settle, 25 mV of vprop margin, commit f2570c6): lock
  295.0 ns, settled −0.73 ps, phase step 11.65 %, frequency step 7.20 %;
  **PT7** the same at `--steps-per-ref 700`: 305.0 ns, −1.80 ps, 8.55 %,
  7.46 %.
- **SPN**: PT's waveforms held by `loopdeck.check_span` to the earlier fixed
  span (lock point ± 40 mV, vprop −40 to +80 mV): refused, vprop 0.4304 V at
  148.95 ns.
- **LP4**: `signoff sim signoff/hokku.toml loop --corner
  ss_hot,ss_cold,ff_cold,ff_hot -j 4` on that deck: ss_hot lock 450.0 ns,
  settled −4.14 ps while still creeping 0.07 ps a cycle, phase step 24.15 %
  (missed); the others met (lock 167.5 to 250.0 ns). The settle went to 360
  cycles with the 0.1 ps creep test.
- **LP5**: the loop bench at five corners on commit 64e6217 (360 cycles,
  25 mV of vprop margin): lock 167.5 to 537.5 ns, phase step 6.27 to
  12.12 %, frequency step 4.01 to 11.93 %; ff_hot's vprop came within 9.7 mV
  of the span, and the margin went to 40 mV.
- **LP6**: `signoff sim signoff/hokku.toml loop --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/lp6` on commit 23d4465,
  1,869 to 1,903 core-seconds a corner: lock 165.0 to 535.0 ns (ss_hot),
  phase step 6.12 to 12.11 %, frequency step 4.04 to 11.01 %, part (a) as
  N6; every row met (doc/loop.md).
- **PT6**: `python3 benches/model.py --stage view --corner tt
  --steps-per-ref 700` on commit 23d4465: lock 305.0 ns, settled −2.19 ps,
  phase step 8.40 %, frequency step 7.47 % (LP6 at 5 ps: 297.5, −1.06,
  10.40, 7.17).
- **PC2**: `python3 benches/model.py --stage steps --corner tt` (part (c)
  from PRESET) on commit 64e6217, 17:08 to 19:35 beside the other runs and
  CI: lock 295.0 ns, settled phase error +1.93 ps, power 2.845 mW, phase step
  9.71 %, frequency step 11.15 %, 5,430 s of ngspice. The same at ff_cold and
  ff_hot was ended during its block runs, with no figure.
- **C15**: `bash .ci/run` on a clean clone of commit 65cfb6b with an empty
  HOME, 18:52 to 20:17: spec 22 of 25 items (the three listed phase and duty
  rows open), the loop bench at five corners from PRESET (lock 167.5 to
  535.0 ns, phase step 6.11 to 12.11 %, frequency step 3.99 to 11.11 %, part
  (a) 6.95 to 18.44 % from the model), ring standby 0.053 to 5.864 uW, the
  hold check 0.21 to 0.92 dB; but faults 4 of 5: the cp_prop fault's model
  bench at ss_cold stopped on its droop deck's operating point (Sparse 1.3,
  trouble at bias_en), so SIGNOFF FAIL; make test 5,084 s, 30,149
  core-seconds. The droop deck now solves with KLU (doc/failures.md, the
  model bench); CI was not run again in the session. **FK**: the model
  bench at ss_cold on a copy of commit c183424 with that fault's patch:
  runs through, bandwidth_high 11.656 MHz, droop 0.0888 mV.

## Issues 27 and 22: guards by count and exact logic checks (2026-12-25)

Every ngspice run, flow process and logic simulator now runs under a CPU
allowance of ten times its recorded cost (`decks/guard.py`), and each bench
starts no more ngspice runs at once than the cores it may use. The figures
below are core-seconds (user and system CPU of the bench's children).

- **GK**: `tests/test_guard.py`'s hung-deck case on a copy of commit
  df4ab37 whose `spice.run` starts ngspice with no CPU allowance: still
  running after 40 s (stopped by `timeout 40`), against 2 s with it.
- **G0**: `signoff sim signoff/hokku.toml loop model ring phases prescaler
  divider pfdcp --corner tt -j 8 --out build/base` on commit b94d8c9, the
  seven benches side by side, 23.96 minutes and 3,645 core-seconds in all:
  loop 1,700 (part (b)'s view deck 1,244 over 315,188 points, part (a) 206),
  model 853, ring 371, phases 269. Each figure as in run C15.
- **G1**: the same on commit c6bdd71 (the guards), with the cost split by
  group, 8 benches beside three hand runs: every figure equal to G0's. The
  loop bench 1,953 core-seconds (loop decks 1,666, view surface 110,
  calibration 66, pfd 34, restart 33, pumps 25, lock slopes 20); the model
  bench 1,009 (calibration 244, noise 200, lock slopes 141, divider span 133,
  restart 122, pumps 77, drift 44, pfd 31, droop 16); ring 454; phases 343.
  The loaded machine costs some 15 % more CPU than G0 for the same runs.
- **TB**: `signoff sim signoff/hokku.toml BENCH --corner ss_hot` for the three
  deck benches alone: prescaler 38, divider 157, pfdcp 315 core-seconds.
- **FB**: `python3 benches/flow.py --out build/flowbase` on commit b94d8c9:
  695 s wall, 1,150 core-seconds (detailed routing 781, global routing 127).
- **VS1**, **VS2**, **VS3**: part (b) at tt at a 10 ps largest step, at 10 ps
  with a smooth reference, and at 7.14 ps (`python3 benches/model.py --stage
  view --corner tt --steps-per-ref 250|350`; doc/failures.md, the loop 15):
  stopped at 2.517 ns, stopped at 141.3 ns, and ran through with the phase
  step at 20.69 % against 10.42 % at 5 ps.
- **RA**: eight ring points of band 22 at tt and ss_cold with the model
  bench's settle and count at 3 and 4 against 1 and 2 and 2 and 2
  (`build/exp/ring_acc.py`, not committed): frequencies apart by up to
  5.8e-4.
- **M7**: `signoff sim signoff/hokku.toml model logic --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 8 --out build/m2` on the merged tree
  (commit 9eaf933: the band judged in the logic's integers, R32): every model
  row met, bandwidth 8.817 (ss_hot) to 10.916 MHz (tt), margin 66.13° at
  least, relock 20 cycles at most, jitter 1.467 to 2.794 ps (ss_hot), 930 to
  1,048 core-seconds a corner with the five side by side. The logic bench
  given five corners ran five copies into one work folder; four read 0
  failures and the fifth found results missing (a fault of the command, not
  of the logic: signoff runs a bench with no corners once).
- **L17**: `python3 benches/logic.py --work build/logic16` on the tests of
  commit 091a9a8 (the edge sources in one helper), beside run C16 and two
  part (c) runs: failures = 0 with the six listed misses, 671 s, 782 CPU
  seconds.
- **C16**: `bash .ci/run` on a clean clone of commit 4d2f1b2 with an empty
  HOME, 03:36 to 05:13, with two other simulations beside it on the eight
  cores (run PC3, and PC4 from 62 minutes on; load 12 to 16): SIGNOFF OPEN,
  spec 22 of 25 items in 3,720 s (the three listed phase and duty rows open:
  spacing 5.844 ps at ss_cold, duty 46.415 to 53.934 %), faults 5 of 5 in
  2,020 s (the flow fault caught by logic_setup at −0.10583 ns, the cp_prop
  fault by bandwidth_high at 12.374 MHz); `make test` 5,791 s and 30,790
  core-seconds (30,579 user, 211 system). Each bench's ngspice core-seconds
  a corner, from its own log:

  | Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | loop | 1,914 | 1,909 | 1,934 | 1,903 | 1,854 |
  | of which its loop decks, (a) and (b) | 1,631 | 1,592 | 1,571 | 1,613 | 1,543 |
  | model | 1,072 | 1,012 | 1,121 | 1,047 | 1,045 |
  | of which calibration | 273 | 218 | 250 | 279 | 272 |
  | of which noise | 202 | 189 | 196 | 204 | 197 |
  | of which the other block runs | 597 | 605 | 675 | 564 | 576 |
  | ring | 512 | 943 | 694 | 415 | 453 |
  | phases | 358 | 372 | 390 | 360 | 355 |

  The model bench's other block runs are its lock slopes, divider span,
  restart, pumps, drift, PFD and droop decks. The deck benches cost 38
  (prescaler), 157 (divider) and 315 (pfdcp) core-seconds at ss_hot alone
  (run TB), the flow 1,150 (FB) and the logic bench 707 to 782 (L12, L17).
  The faults run the model bench, the flow, the prescaler bench and the
  logic bench twice again. The two-core run under `taskset -c 0,1` that
  issue 27 asks for was not made: at some 30,000 core-seconds it needs
  over 15,000 s, past CI's 7,200 s.
- **PC3**: `make loop-steps STEP_CORNERS="ff_cold ff_hot"` on commit
  4d2f1b2 beside run C16: ff_cold stopped at 252.1 ns on "timestep too
  small" at refb (1,378 core-seconds); ff_hot below.
- **PC4**: `python3 benches/model.py --stage steps --corner ff_cold
  --steps-per-ref 714` (part (c) at ff_cold at 3.5 ps) from 04:38, beside
  run C16 and PC3. Its result was lost with the machine, which was shut
  down before it ended; it ran again as PC7. PC3's ff_hot was lost the same
  way and ran again as PC6.
- **TW**: `taskset -c 0,1 signoff sim signoff/hokku.toml model --corner
  ss_hot` (nproc 2) on commit 4d2f1b2, beside PC3 and PC4: every figure as
  in C16 (bandwidth 8.817 to 10.004 MHz, relock 20 cycles, jitter 2.794 ps),
  462 s wall and 821 core-seconds, two ngspice runs at once (calibration 184,
  noise 141, lock slopes 135, divider span 120, restart 94, pumps 63, drift
  45, pfd 24, droop 15). With less contention a corner costs some 20 % less
  CPU than in C16, so a two-core CI would still need about 25,000
  core-seconds.

## Issues 27, 22 and 21: the CI budget's floor, fdiv at the ring's fastest, part (c) on the present circuits (2026-12-25, later)

Hand runs on commit b30b657 unless named, on eight cores with up to seven
other simulations beside them; figures in core-seconds as above.

- **VT1**: `python3 benches/model.py --stage view --corner tt` (part (b)
  alone): lock 297.5 ns, settled −1.06 ps, phase step 10.42 %, frequency step
  7.17 %, as LP6 and C16; 315,188 time points, 1,177 s of ngspice, 1,434
  core-seconds in all (view surface 90, calibration 54, restart 38, pumps 29,
  pfd 24, lock slopes 23).
- **MT2**: `python3 benches/model.py --stage model --corner tt` under
  `/usr/bin/time`: every model row as M7 (bandwidth 8.833 to 10.917 MHz,
  margin 66.18°, relock 17 cycles, jitter 1.818 ps), 350 s, 760 CPU seconds
  of which 746 are ngspice's (calibration 184, noise 145, divider span 105,
  lock slopes 105, restart 89, pumps 55, drift 30, pfd 21, droop 12): the
  model's own Python is 14 s of a corner.
- **RS1**: `signoff sim signoff/hokku.toml ring --corner ss_hot`: f_low
  0.8046 GHz, f_high 4.3885, overlap 39.14 %, standby 2.313 µW, 389 s and 707
  core-seconds; the deck of bands 0 to 3 stopped on "timestep too small" at
  the last point of band 2's transient, after writing its data, and ran again
  whole at 2.5 ps.
- **PY1**: `python3 -m pytest -q tests`: 355 passed in 47 s, 59 core-seconds.
- **LP1**, **LP2**: `python3 benches/logic.py --scenario calibration_tt`
  before and after the ring table's lookup in Python lists (commit 093244c):
  65.5 and 46.3 CPU seconds, the same case lines; under cocotb's profiler the
  plant's table lookup was 13 of 85 s (numpy's scalar clip and searchsorted),
  the loop model's step 20 of 73 s after it, cocotb's scheduler most of the rest.
- **L18**: `python3 benches/logic.py --work build/h/logic18` on that change:
  failures = 0 with the six listed misses, 158 s, 418 CPU seconds (707 in
  L12 and 782 in L17).
- **FB2**, **FT**, **FL4**, **FLT1**: the flow at 837 ps again (958 CPU
  seconds, 613 s; detailed routing 623 of them over four iterations, global
  routing 106), the ring's fastest at ff_cold and ff_hot, the flow at 818 ps
  (879 CPU seconds) and the fault's constraints timed on its layout
  (`doc/logic.md`).
- **RX1** (commit 093244c): `signoff sim signoff/hokku.toml ring --corner ss_hot --at
  wire_scale=2`: f_high 3.803 GHz (row 1 missed at 2×, as X2 and X3R), f_low
  0.7991, overlap 35.43 %, standby 2.312 µW.
- **VL1** to **VL3**: part (b)'s deck at tt with a 25 ps largest step and a
  step limiter (`build/exp/view_lim.py TT OUT 25 27 150`, not committed;
  `doc/failures.md`, the loop 16, attempt 5): stopped at 141.28 ns; the same
  deck to 141.27 ns at 55 GHz and with the windows joined as a sum, stopped
  at 140.07 ns; with a chirped limiter, at 10.02 ns.
- **PC5**, **PC6**, **PC7**: part (c) from PRESET on the whole transistor
  `pll` on the circuits of commit b30b657 (`python3 benches/model.py --stage
  steps --corner tt|ff_hot`, and `--corner ff_cold --steps-per-ref 714`),
  the three side by side from 05:45 with up to five other runs: tt lock
  297.5 ns, settled +1.92 ps, power 2.839 mW, phase step 10.21 %, frequency
  step 11.42 % (4,507 s of ngspice, 315,200 points); ff_hot 195.0 ns, +1.69
  ps, 3.847 mW, 7.23 %, 19.42 % (4,500 s, 315,210); ff_cold at 3.5 ps 172.5
  ns, +1.10 ps, 4.004 mW, 12.86 %, 12.95 % (6,000 s, 446,668). Every row
  holds; `doc/loop.md` sets them beside part (b).
- **C17**: `taskset -c 0,1 bash .ci/run` (nproc 2) on a clean clone of
  commit 093244c with an empty HOME, 06:17 to 09:54, with part (c) runs and
  hand runs pinned to the other six cores: SIGNOFF OPEN, spec 22 of 25 in
  9,453 s (the three listed phase and duty rows open: spacing 5.844 ps at
  ss_cold, duty 46.415 to 53.934 %), faults 5 of 5 in 3,513 s (the flow
  fault caught by logic_setup at −0.10705 ns on the 818 ps constraints, the
  cp_prop fault by bandwidth_high at 11.656 to 12.374 MHz); `make test`
  13,010 s and 25,237 core-seconds (25,054 user, 183 system): past CI's
  7,200 s on two cores. Each bench's core-seconds a corner, from its own log:

  | Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | loop | 1,506 | 1,569 | 1,493 | 1,439 | 1,687 |
  | model | 781 | 723 | 756 | 679 | 746 |
  | ring (ngspice) | 380 | 791 | 631 | 298 | 298 |
  | phases (ngspice) | 243 | 240 | 247 | 254 | 240 |

  The flow took 1,097 s from synthesis to finish and the logic bench 434 s
  of simulation. Part (b) at five corners: lock 167.5 to 535.0 ns, phase
  step 6.11 to 12.11 %, frequency step 3.99 to 11.11 %, as LP6 within
  12.5 ns and 0.21 points.

## Issue 28: the top band at doubled wire loads, row 5 wherever the bands land (2026-12-25)

- **RB13**, **RX2**: `signoff sim signoff/hokku.toml ring --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 4 --out build/p28/rb/x1`, and the same
  with `--at wire_scale=2 --out build/p28/rb/x2`, side by side from 11:22, on
  the gated bank with R35's Nfp gone and the holds at 2 fins: row 1 met at
  every corner at both loads (f_high 4.902 GHz at ss_hot 1×, 4.533 at 2×;
  f_low 2.162 at ff_cold 1×; least overlap 32.53 %), every band in order;
  stopped 0.053 to 5.636 µW (`doc/ring.md`). 415 to 979 ngspice
  core-seconds a corner.
- **TR1**, **TR2**: `make trim-reach WIRE_SCALE=1 PYTHON=.venv/bin/python`
  and `WIRE_SCALE=2`, side by side from 11:35 on the same ring: the ideal
  codes of both bands around each N's target at five corners
  (`doc/model.md`, the trim's reach).
- **PF1**: `signoff sim signoff/hokku.toml pfdcp --corner tt --out
  build/p28/pf_tt` on the segments drawn for 1.24 on a 43-fin base: I_p
  81.58 to 346.53 µA over codes 0 to 7, steps 1.223 to 1.238, I_p0·R_p/vdd
  0.582724, I_p/I_i 10.18 to 10.55 (`doc/pumps_divider.md`).
- **M8**: `signoff sim signoff/hokku.toml model --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/p28/m1`, from 12:08,
  on the 1.23 trim and the 2-fin holds: row 5 met at four corners
  (bandwidth 8.672 to 11.341 MHz, margin 65.55° or more); ss_hot stopped in
  the ring's noise run ("r0 has unequal numbers of rising crossings in the
  two kick runs": a kick on a falling edge of the top band's small node lifted
  r0 back over its level for a moment; `decks/ring_noise.py` now drops such a
  rise, `whole_rises`, with its pytest case); relock 50 to 65 cycles at every
  corner, from the ring's late start (`doc/failures.md`, ring 29). Its
  core-seconds (1,063 to 1,168 a corner) were taken with about 30 ngspice
  runs on the 8 cores and read about 1.5 times C17's for the same groups.
- **RS2**: `build/p28/rs/rs.py VARIANT` (a hand copy of the model bench's
  restart deck at tt, N = 8, band 21, vint 0.3211 V, code 2) with the holds
  at 2, 4, 6 and 8 fins, and at 8 with Nfp back: ring start +198.0, −83.8,
  −66.4, −56.9 and −58.6 ps from the wake's reference edge, first fdiv edge
  +278.0, +5.9, +27.4, +43.3 and +67.8 ps.
- **LG1**, **LG2**: `signoff sim signoff/hokku.toml logic --corner tt` on the
  new thresholds, tie rule and band tables: LG1 4 failures, the three listed
  near-tie misses no longer missing (the new tables) and review 2 missing
  (its bands tie by construction; the model's exact counts keep the faster
  band, the count's phase the slower); LG2, with `tests/cases/logic_misses.txt`
  so amended, 0 failures.
- **M9**, **M10**: `signoff sim signoff/hokku.toml model --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/p28/m2` from 12:28 on
  the 6-fin holds (tt, ss_cold, ff_hot kept: bandwidth 8.984 to 11.475 MHz,
  relock 14 to 17 cycles; ss_hot and ff_cold stopped in the ring's noise run),
  then `--corner ss_hot,ff_cold -j 2 --out build/p28/m3` from 12:45 on the
  noise run's mends (met: 9.008 to 10.507 MHz, relock 17 and 19, jitter 2.894
  ps at ss_hot); `doc/model.md`, results on issue 28's ring and trim.
- **KQ**: `build/p28/kq/kq.py ff_cold 11 0.3571 Q` (the ring noise's two kick
  runs alone, at M9's ff_cold lock point): the largest spread of the edges'
  shift inside an interval 33.55, 34.74 and 34.24 fs for kicks of 0.03, 0.06
  and 0.24 fC at T/100, and 5.10 fs for 0.12 fC at T/200 (`SPP=200`): a
  floor of the time step, not of the kick.
- **C18**: `bash .ci/run` on a clean clone of f0f5140 (6-fin holds, the
  360-cycle loop deck) with an empty HOME, from 12:51, the 2× runs beside it:
  **SIGNOFF FAIL**, spec 19 of 25 in 2,960 s: the ring, model, phases,
  pfdcp, prescaler, divider, logic and flow rows as in M9, M10 and RB13 (row
  1: f_high 4.855 GHz at ss_hot, f_low 2.156 at ff_cold, overlap 32.62 %;
  row 5: 8.984 to 11.475 MHz, 65.82° or more; relock 14 to 19; jitter 1.456
  to 2.894 ps), but the loop bench gave no lock figure at ss_hot, ss_cold and
  ff_hot and no step figures at ss_hot and ss_cold: ss_hot and ss_cold still
  crept 0.16 ps over the last 16 cycles before the phase step, from a lock
  point 41 mV under vpb (ss_hot); ff_hot's first cycles read 21.25 % from the
  model (`doc/failures.md`, ring 29). The run and the 2× runs beside it were
  stopped during the faults; the holds went back to 8 fins and the loop
  deck's settle to 440 cycles.
- **C19**: `bash .ci/run` on a clean clone of 523e85a (8-fin holds, the
  440-cycle loop deck) with an empty HOME, from 13:50, X4 beside it at
  `nice 10`: **SIGNOFF ERROR** in the spec, 16 of 25 in 2,913 s: the model
  bench at ff_cold stopped in its divider deck at the ring's fastest (7.7
  GHz), "timestep too small" at 2.56 and 1.5 ps, so its six rows had no
  value there; a hand rerun of that deck at 0.75 ps ran through (the deck's
  ladder now has that third step). Every other row as listed, and the loop
  bench met at every corner: lock 147.5 to 670.0 ns (ss_hot), phase step
  6.57 to 11.63 %, frequency step 3.87 to 12.81 %, part (a) 2.76 to 17.77 %
  from the model, power 2.755 mW at tt; row 1: f_high 4.831 GHz at ss_hot,
  f_low 2.152 GHz at ff_cold, least overlap 32.86 %; row 5 at four corners
  8.869 to 11.340 MHz, 65.97° or more, relock 14 to 18, jitter 1.721 to
  2.679 ps; phases 4.302 to 5.689 ps, duty 46.53 to 53.746 % (listed). The
  run was stopped after its spec stage.
- **C20**: `bash .ci/run` on a clean clone of 9b2d774 with an empty HOME,
  from 14:44, X4 beside it at `nice 10`: spec **OPEN**, 22 of 25 in 3,481 s
  (only the three listed phase and duty rows open); every figure of C19
  again but the model bench's, now at all five corners: bandwidth 8.805
  (ff_cold) to 11.340 MHz (ss_hot), margin 65.93° or more, relock 14 to 18
  cycles, jitter 1.475 to 2.679 ps, div_span_err 0.00041 at most, drift
  headroom −34.1 % at worst (stretch); the fast divider deck at ff_cold ran
  at its third step, 0.75 ps. The faults stage was still running when this
  was written (the stop's note says how it ended).
- **X4**: `signoff sim signoff/hokku.toml prescaler divider ring pfdcp phases
  model loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 4
  --out build/margins/x2` at `nice 10`, from 13:50 beside C19 and C20, on
  523e85a's circuits: ring at 2× met at every corner (f_high 4.469 GHz at
  ss_hot, f_low 2.077 at ff_cold, least overlap 42.28 %, every band in
  order), prescaler (0.00278 at most) and divider (4.8e-5) met; the model
  at tt, ss_hot, ss_cold and ff_hot 2×: bandwidth 8.735 (ss_cold) to 11.863
  MHz (ff_hot, 1.2 % under the limit), margin 65.90° or more, relock 17 to
  20, jitter 1.744 to 2.684 ps; the model at ff_cold 2× stopped in a ring
  deck ("band1.dat: time does not increase strictly"); phases at 2× 4.32 to
  5.628 ps, duty 46.516 to 54.126 %. The run was stopped at 15:56 with the
  pfdcp and loop benches at 2× not in, so `doc/margins.md` is not
  regenerated (`wire-load-doubling`).

## Issue 28 closed out, and the standby deck of issue 29 (2026-12-25, evening)

- **C20's end**: the landing of the stop's last commit (e3b63c6) ran CI and
  passed in 5,469 s (`issues stops`); C20's own faults stage was stopped with
  the session, so its whole time and CPU are not on record.
- **X5**: `signoff sim signoff/hokku.toml prescaler divider ring pfdcp phases
  model loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 8
  --out build/margins/x2` at `nice 10`, from 17:37 on commit 3dbe3e9 (the
  circuits of 9b2d774; the ring deck's reader takes a breakpoint written
  twice once, which stopped X4's model bench at ff_cold).
- **SB1**: the standby deck (`decks/standby.py`) by hand at tt with no node
  shunt, then with 1 pS: no operating point ("Transient op failed, timestep
  too small" at refb after gmin and source stepping); with 0.1 nS it runs.
- **SB2**: `build/sb/sb.py tt` (the deck by hand, the model bench's hand
  header and netlist, commit 3dbe3e9's circuits plus the deck): the stopped
  pll without its bias 63.926 µW at band 31, trim 7 (44.096 at band 0,
  trim 0), the bias 84.809 µW; 40 s of ngspice.
- **SB3**: the same at ss_hot, ss_cold, ff_cold and ff_hot, side by side:
  48.443, 41.358, 94.843 and 110.126 µW without the bias (table in
  `doc/datasheet.md`).
- **SB4**: SB2 at a 5 ps largest step: 63.9264 against 63.9266 µW.
- **SB5**: SB2 with the node shunt halved (0.05 nS): 63.909 µW, so the
  0.1 nS shunts carry about 0.035 µW.

## R36: the prescaler's park (issue 29, branch i29-prescaler, 2026-12-25)

Before: commit 849815f (a copy in `build/base`); after: the footer Nmr7 under
M6 (2 fins lvt, gate `run`). One ngspice thread a run.

- **PK1**: the divider alone by hand (`build/divsb.py`: operating point, run
  low, N = 8, ck held at a rail). ck high: prescaler 24.797 → 0.0004 µW at tt,
  34.803 → 0.014 at ff_hot (0.006 ss_hot, 0.0001 ss_cold, 0.0002 ff_cold
  after); counters 0.003 (tt) to 0.094 µW (ff_hot), leakage, unchanged. ck
  low: 67.86 µW at tt and 96.14 at ff_hot before and after (T1, T2, T4
  against their precharge devices).
- **PK2**: `signoff sim signoff/hokku.toml prescaler --corner C`, each corner
  alone, before and after: every row met; div3_err 0.00221 → 0.00224 (tt),
  0.00287 → 0.00290 (ss_hot), 0.00252 → 0.00250 (ss_cold), 0.00199 → 0.00194
  (ff_cold), 0.00230 → 0.00230 (ff_hot); the prescaler's power ÷3 48.5 → 46.6
  µW at tt (M5 against M6 through the footer while ck is high).
- **PK3**: `signoff sim signoff/hokku.toml divider --corner tt` and
  `ss_hot`: n_err 4.02e-5 → 4.02e-5 and 4.78e-5 → 3.58e-5; first fdiv edge
  after run on the 8th ck edge; its delay 60.570 → 60.521 ps (tt), 70.639 →
  70.588 ps (ss_hot).
- **PK4**: `signoff sim signoff/hokku.toml prescaler --corner ss_hot --at
  fck=8g,9g,10g`, before and after: 8 GHz divides, 9 GHz divides by 1 and 2,
  10 GHz no q edge, both. Hand sweep of the same deck (`build/speed.py`): the
  highest clock that divides is 8.85 GHz before and after (8.9 GHz fails ÷4);
  a 1-fin rvt footer divided at 8.9 GHz too, a 2-fin slvt one as the 2-fin lvt.
  At ss_cold (the same hand sweep) both divide at 7.5 GHz and lose q at 7.75.
- **PK5**: the standby deck (`decks/standby.py`) by hand at each corner:
  divider 24.805 → 0.008 µW (tt), 15.690 → 0.053 (ss_hot), 16.704 → 0.005
  (ss_cold), 37.830 → 0.006 (ff_cold), 34.901 → 0.113 (ff_hot); without the
  bias 63.927 → 39.130, 48.443 → 32.806, 41.358 → 24.658, 94.843 → 57.020,
  110.126 → 75.338 µW.
- **PK6**: `blocks.restart_run` by hand at N = 8 with fixed inputs (tt: band
  22, code 4, vint 0.3869 V; ff_hot: band 16, code 2, vint 0.3261 V): t_div
  84.496 → 84.447 ps (tt), 70.465 → 70.398 ps (ff_hot).

## Issue 29: cp_prop's holder gated, cp_int's standby split (2026-12-25, evening)

Hand decks under `build/` (not kept): `p1/p1.py` (bias and cp_prop, DC and
AC at x), `p1/p1w2.py` (the same, en rising at 5 ns, up and dn low),
`p2/p2.py` (bias and cp_int with a 0 V probe in each branch's rail).

- **SB6**: SB2 again on commit 849815f: cp_prop 9.909 and 9.908 µW, cp_int
  9.079 and 28.912, 63.927 µW without the bias.
- **XH1**: the holder at tt, en high and low, trims 0 and 7: x, the holder's
  current and |Z(x)| at 1 MHz, for no switch and 8 to 64-fin header and
  footer (rvt; lvt at 16, 24 and 40; slvt at 16, 24 and 32). No switch:
  0.3437 V, 1623 Ω (trim 0), 0.3212 V, 1219 Ω (trim 7), 14.15 µA in standby;
  64 rvt: 0.3435 V, 1699 Ω, 0.3202 V, 1264 Ω, 0.008 µA in standby.
- **XH2**: XH1's none and 64 rvt at ff_hot and ss_cold: |Z(x)| 954 to 1018 Ω
  (ff_hot, trim 0) and 3194 to 3291 Ω (ss_cold), x within 1 mV; standby
  0.102 µA (ff_hot) and 0.006 µA (ss_cold) against 38.2 and 5.2.
- **XH3**: en rising with dn held high (dn sources to out): the dn current
  within 1 % in 0.5 to 0.7 ns with or without the switches (tt, ss_cold,
  ff_hot; ff_hot with the switches needed a 0.2 ns edge and gear: "timestep
  too small" at vl with 20 ps).
- **XH4**: en rising in 0.1 ns, up and dn low: x within 5 mV of its level
  3.66, 7.77 and 1.44 ns after en (tt, ss_cold, ff_hot) from 0.129, 0.073
  and 0.621 V; without the switches 2.10, 3.74 and 1.30 ns from 0.348, 0.334
  and 0.364 V.
- **XH5**: x in standby with 1 pS and 0.01 pS node shunts: 0.487 and 0.494 V
  at tt, 0.624 V at ff_hot; ss_cold had no operating point.
- **PF2**: `signoff sim signoff/hokku.toml pfdcp --corner C --out
  build/pf1/C` for tt, ff_hot and ss_cold on commit 3b05296: every row as in
  C20 (static phase error 1.425, 1.110 and 1.523 ps against 1.436, 1.120 and
  1.539; reference_spur not measured, as in C20); I_p, I_i, up/dn and
  mismatch figures within 0.01 % of C20's.
- **SB7**: SB2 on commit 3b05296: cp_prop 0.006 and 0.004 µW; 54.023 µW
  without the bias.
- **CS1**: cp_int's standby by branch, en low, 849815f, µA (main up, main dn,
  replica up, replica dn, op-amp load, op-amp tail): tt trim 0 7.386, 7.359,
  5.085, 5.109, 0.493, 0.492 (12.969 µA, 9.078 µW); tt trim 7 35.245,
  35.237, 5.500, 5.503, 0.554, 0.553 (28.911 µW); ff_hot trim 0 10.047,
  9.989, 6.826, 6.880, 0.694, 0.693 (12.924 µW); ff_hot trim 7 48.105,
  48.117, 7.532, 7.514, 0.763, 0.762 (41.466 µW). Everything else under
  0.02 µA.
- **CS2**: CS1 with the main sources' mirror opened by en (Nen_s, Nen_g, a
  pmos Nen_t from vbp to the up gates, Nen_q; not committed): tt 3.925 and
  4.245 µW, ff_hot 5.546 and 6.093 µW (the slvt up sources leak 0.7 and
  2.3 µA into hold at ff_hot, which the hold loop takes off the replica).
- **SB8**: the standby deck on 3b05296 with CS2's cp_int, at ff_hot, ss_cold,
  ss_hot and ff_cold: cp_int 5.546/6.095, 2.896/3.100, 2.977/3.216 and
  5.407/5.908 µW (trim 0/trim 7). **SB9**: the same at tt: 3.926/4.246 µW.
- **CS3**: CS2's cp_int, en rising at 5 ns, up and dn low, to 120 ns: the dn
  sources within 1 % 0.3 to 0.6 ns after en; the up sources 3 to 5 % low at
  first, within 1 % after 6.8 and 3.6 ns (tt, trims 0 and 7) and 8.6 and
  4.8 ns (ss_cold), within 0.1 % after 15.0, 6.0, 20.8 and 8.5 ns.
- **CS4**: CS3 at trim 0 with the base up source 10 mV off (delvtrand): the
  up sources 7.5 % high 2 ns after en, within 1 % after 9.0 (tt) and 13.9 ns
  (ss_cold).
- **SB10**: SB2 on commit 3b05296 at ss_hot, ss_cold, ff_cold and ff_hot
  (table in `doc/datasheet.md`): cp_prop 0.043, 0.003, 0.004 and 0.079 µW,
  39.803, 37.873, 78.266 and 82.107 µW without the bias.
- **SB11**: `build/sb/sb.py CORNER` at the five corners side by side, on the
  merge of i29-prescaler and i29-pumps (5f0808e): without the bias 29.226,
  24.165, 21.173, 40.442 and 47.319 µW at trim 7 (tt, ss_hot, ss_cold,
  ff_cold, ff_hot), 9.396, 9.245, 6.781, 12.707 and 18.769 at trim 0
  (table in `doc/datasheet.md`).
- **X5** (as far as it went): stopped at 18:27 when the two standby fixes
  were merged, with ring, prescaler, divider, phases and model in at five
  corners and pfdcp and loop not. Ring at 2× (its circuits are those of the
  merge; its frequency decks load the tap with a dummy of the divider's
  clock input): the figures in `doc/margins.md`. Model at 2× on the circuits
  before the merge: bandwidth 8.735 (ss_cold) to 11.863 MHz (ff_hot), margin
  65.90° or more, relock 14 to 20, jitter 1.459 to 2.684 ps; ff_cold ran
  through, after the reader's mend.
- **FC3**: the clock sweep (`make margins`' second line) from 17:45, stopped
  at 18:27 with the merge (the prescaler changed).
- **C21**: `bash .ci/run` on a clean clone of 61db35a (the two standby fixes
  and the standby deck) with an empty HOME, from 18:29, X6 beside it at
  `nice 10`: spec **ERROR**, 19 of 26 in 3,386 s. The phases bench at
  ff_cold stopped in its frequency search ("timestep too small" at en,
  1.002 ns) and part (a)'s start deck at ff_cold at refb (42.25 ns), so
  the phases rows and the loop rows had no value there (`doc/failures.md`,
  the loop). Every other figure was in: row 5 8.805 to 11.340 MHz, 65.93°
  or more, relock 14 to 18, jitter 1.475 to 2.679 ps; static phase error
  0.986 to 2.158 ps; the standby deck as SB11 to the last digit at every
  corner. Stopped at 19:38 during its faults.
- **CV1**: C21's ff_cold search deck (`search3.sp`) by hand with its
  .spiceinit: as it was, "timestep too small" at 1.00232 ns; at half the
  largest step (2.44 ps) every transient ran through.
- **CV2**: C21's ff_cold start deck (`start.sp`) by hand at a 2.5 ps largest
  step: ran through its 67.6 ns.
- **X6**: `signoff sim signoff/hokku.toml loop model pfdcp phases prescaler
  divider --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 8
  --out build/margins/x2` at `nice 10` in a clean clone of 3939ecd
  (`/work/x6`), from 18:30; the clone was moved to 3cf01df (the two step
  ladders) at 19:38, before its loop and pfdcp benches had started.
- **C22**: `bash .ci/run` on a clean clone of 3cf01df with an empty HOME,
  from 19:39.
- **C22** (as far as it went): spec **FAIL**, 21 of 26 in 3,308 s. The
  phases bench at ff_cold ran through on its ladder (spacing 4.279 ps, duty
  low 48.262 %) but its note quoted ngspice's "Timestep too small", which
  signoff reads in a bench's output as a failed run, so the phases rows had
  no value there; part (a)'s start deck at ff_cold stopped at 5 ps and ran at
  2.5 ps: 72.5 % corrected in ten cycles against the model's 96.2 %, 31.7 %
  apart (limit 20 %), so no lock figure at ff_cold. Stopped at 20:37 in its
  faults; X6 was stopped with it (its loop and pfdcp at 2× not in).
- **DG-A**, **DG-B**: C22's ff_cold start deck by hand at 2.5 ps, as it was
  and with cp_prop's holder gate held on: every phase error within 0.1 ps
  (−125.9 to −34.6 ps over ten cycles, both).
- **DG-D**: C20's ff_cold start deck (commit 9b2d774's circuits, before
  both standby fixes) by hand at 2.5 ps: −125.9 to −34.6 ps, as DG-A.
- **DG-E**: the same deck at its own 5 ps: −121.8 to −19.2 ps, as C20.
- **DG-F**: DG-D at 1.25 ps: −126.6 to −38.4 ps over ten cycles (69.7 %
  corrected).
- **C23**: `bash .ci/run` on a clean clone of 9e19162 (the prescaler's
  footer out again, the ladders' notes mended) with an empty HOME, from
  20:51, DG-F and FC4 beside it for part of the run: **SIGNOFF OPEN**, exit
  0; "make test took 5325.902 s; CPU 27891.887 s user + 208.247 s system";
  spec 22 of 26 in 3,132 s (open: phase_spacing, duty_low, duty_high,
  pll_standby, all listed), faults 5 of 5 in 2,148 s. Every figure as C20's
  to the printed digit but the loop bench's (lock 147.5 to 670.0 ns, phase
  step 6.57 to 11.62 %, frequency step 3.87 to 12.83 %, part (a) 2.97 to
  17.81 % from the model, power 2.754 mW) and the standby deck's (37.873 to
  82.107 µW without the bias at trim 7, as SB7 and SB10). Part (a)'s ff_cold
  deck ran at 5 ps (14.07 %). The loop bench cost 1,761 to 1,921
  core-seconds a corner.
- **FC4**: the clock sweep (`make margins`' second line) into
  `build/margins/fck4` at `nice 15`, `-j 2`, from 20:53, on the present
  prescaler and divider: at ss_hot the prescaler divides to 8.5 GHz at 1×
  and 7 GHz at 2×, the divider to 8.5 and 7 GHz (`doc/margins.md`).

## Issue 35: part (a) on the deck's own schedule from two starts (2026-12-26)

- **SA1** to **SA6**: `python3 benches/model.py --stage start --corner C
  --steps-per-ref S --out /work/runs/a/C_S` on a clone of commit 36fe641
  (the odd and even halves, the model on the deck's schedule; no footer in
  the prescaler), tt (SA1 to SA3) and ff_cold (SA4 to SA6) at S = 500, 1000
  and 2000 (5, 2.5 and 1.25 ps), six side by side on four cores. Odd half
  corrected in ten cycles, transistors against the model, and apart:

  | Corner | 5 ps | 2.5 ps | 1.25 ps | model |
  |---|---|---|---|---|
  | tt | 82.95 % (4.23 %) | 83.3 % (4.60 %) | 83.4 % (4.84 %) | 81.1 % |
  | ff_cold | 79.8 % (1.75 %) | 80.4 % (2.15 %) | 80.4 % (2.39 %) | 80.1 % |

  The odd half moves by 0.6 points or less from 5 to 2.5 ps. The ring's
  offset from the even half: tt −30, +1030 and +1290 ppm, ff_cold −288, +822
  and +1097 ppm (`doc/model.md`). The tt plus deck at 5 ps is C23's tt start
  deck (first error +115.24 ps against C23's +115.23): on it the closed
  model read 8.88 % apart (C23), the odd half on the schedule 4.23 %. Counts 8
  in every period of both decks; power 2.754 mW (tt, 5 ps) and 4.017 mW
  (ff_cold, 1.25 ps). The minus deck (12 cycles) took 129 s of ngspice at tt
  at 5 ps against the plus deck's 233 s; each run 531 to 536 core-seconds at
  5 ps with its block runs.
- **SF1** to **SF5**: the same start stage at CI's 5 ps, five corners side
  by side, on a clone of commit 81ad442 (the prescaler's footer back, R36).
  Odd half corrected, transistors against the model, and apart: tt 82.9 /
  81.1 % (4.24 %), ss_hot 89.2 / 86.1 % (4.14 %), ss_cold 89.0 / 85.4 %
  (5.41 %), ff_cold 80.4 / 80.1 % (2.15 %, both decks again at 2.5 ps after
  the plus deck stopped at refb at 5 ps), ff_hot 83.4 / 84.5 % (1.25 %).
  Counts 8 everywhere, `first_cycles_right` 1 at every corner. The ring's
  offset: tt −32, ss_hot +814, ss_cold +1365, ff_cold +822 (2.5 ps), ff_hot
  +170 ppm. Power 1.955 (ss_hot) to 4.014 mW (ff_cold); tt 2.753 mW. On
  C23's one start and closed model the same corners read 2.97 to 17.81 %.
  Without the footer tt reads 4.23 % (SA1) and ff_cold at 2.5 ps 2.15 %
  (SA5): the footer moves part (a) by under 0.02 points.

## Issue 35: the restart at every N (R55, branch i35-restart, 2026-12-26)

Hand runs on two cores (`taskset -c 6,7`) with other work on the other six,
under `build/` (not kept); `doc/model.md`, the restart at every N.

- **RN1**: `taskset -c 6,7 make restart-every-n` on commit 11814a8, 03:09 to
  03:53: the model bench's calibration, pumps, PFD, droop and restart decks at
  N = 6 to 10 and the model's relock from each, the five corners one after
  another. 44 minutes, 3,280 core-seconds of ngspice (tt 577, ss_hot 571,
  ss_cold 767, ff_cold 781, ff_hot 583) and 28 s of Python. The ss_cold and
  ff_hot offsets and relock counts equal those that R55 quotes. The ring's
  start is one period before line 0's first rising edge, from the wake's
  reference edge, as the model takes it; the first edge is line 0's first
  rise after the controls' edge (ring_en), which comes 50.2 to 51.6 ps after
  the reference edge. The second table is the model's relock with each
  offset moved by the amount at the head of its column.
  `doc/img/restart_relock.png` is drawn from the run's `restart.json`
  (`decks/plots.py restart`).

| Corner | N | Band | Code | Offset (ps) | Ring start (ps) | First edge (ps) | Period (ps) | t_div (ps) | Relock (cycles) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 14 | 2 | −34.0 | −116.0 | 249.6 | 416.2 | 84.9 | 11 |
| tt | 7 | 17 | 4 | −3.2 | −84.9 | 221.4 | 356.8 | 84.0 | 1 |
| tt | 8 | 21 | 2 | +26.4 | −56.1 | 205.6 | 312.2 | 85.0 | 13 |
| tt | 9 | 23 | 3 | +45.8 | −35.1 | 191.8 | 277.5 | 83.6 | 14 |
| tt | 10 | 25 | 2 | +58.0 | −20.9 | 178.3 | 249.7 | 81.9 | 17 |
| ss_hot | 6 | 23 | 1 | +35.0 | −75.0 | 289.5 | 416.0 | 113.8 | 14 |
| ss_hot | 7 | 25 | 3 | +58.9 | −48.6 | 256.7 | 356.8 | 109.7 | 16 |
| ss_hot | 8 | 27 | 2 | +85.3 | −18.4 | 242.0 | 311.9 | 108.2 | 15 |
| ss_hot | 9 | 29 | 1 | +99.7 | +0.2 | 225.9 | 277.2 | 104.7 | 18 |
| ss_hot | 10 | 30 | 2 | +113.4 | +16.0 | 213.8 | 249.4 | 103.5 | 17 |
| ss_cold | 6 | 21 | 1 | +8.9 | −99.4 | 266.7 | 416.5 | 109.2 | 7 |
| ss_cold | 7 | 24 | 1 | +38.2 | −66.8 | 239.8 | 357.0 | 105.8 | 12 |
| ss_cold | 8 | 26 | 0 | +62.4 | −36.8 | 224.6 | 311.9 | 104.2 | 15 |
| ss_cold | 9 | 27 | 1 | +83.2 | −15.3 | 211.7 | 277.5 | 100.6 | 15 |
| ss_cold | 10 | 29 | 0 | +95.4 | +1.7 | 200.8 | 249.5 | 98.3 | 18 |
| ff_cold | 6 | 0 | 2 | −75.3 | −137.0 | 228.9 | 416.1 | 65.4 | 16 |
| ff_cold | 7 | 6 | 3 | −39.3 | −102.1 | 204.6 | 356.8 | 65.1 | 13 |
| ff_cold | 8 | 11 | 3 | −12.1 | −75.4 | 186.5 | 312.2 | 65.8 | 5 |
| ff_cold | 9 | 15 | 3 | +7.4 | −54.6 | 172.7 | 277.5 | 65.0 | 7 |
| ff_cold | 10 | 18 | 3 | +21.8 | −39.1 | 160.3 | 249.6 | 64.8 | 12 |
| ff_hot | 6 | 4 | 5 | −55.4 | −123.4 | 242.4 | 416.4 | 69.6 | 13 |
| ff_hot | 7 | 10 | 4 | −20.8 | −89.2 | 217.1 | 356.9 | 70.3 | 9 |
| ff_hot | 8 | 15 | 4 | +5.5 | −62.4 | 199.1 | 312.1 | 71.5 | 5 |
| ff_hot | 9 | 18 | 4 | +22.6 | −44.5 | 182.4 | 277.5 | 70.1 | 13 |
| ff_hot | 10 | 21 | 4 | +37.0 | −28.5 | 170.6 | 249.6 | 69.2 | 14 |

| Corner | N | −400 ps | −200 ps | −100 ps | +100 ps | +200 ps | +400 ps |
|---|---|---|---|---|---|---|---|
| tt | 6 | 65 | 48 | 17 | 16 | 19 | 65 |
| tt | 7 | 65 | 43 | 16 | 18 | 43 | 70 |
| tt | 8 | 64 | 41 | 15 | 19 | 53 | 73 |
| tt | 9 | 54 | 17 | 13 | 18 | 47 | 66 |
| tt | 10 | 69 | 43 | 14 | 48 | 65 | 82 |
| ss_hot | 6 | 67 | 19 | 15 | 19 | 52 | 85 |
| ss_hot | 7 | 61 | 18 | 13 | 19 | 55 | 83 |
| ss_hot | 8 | 18 | 15 | 6 | 18 | 18 | 65 |
| ss_hot | 9 | 57 | 17 | 2 | 20 | 65 | 91 |
| ss_hot | 10 | 18 | 14 | 9 | 18 | 47 | 72 |
| ss_cold | 6 | 74 | 39 | 17 | 19 | 50 | 84 |
| ss_cold | 7 | 43 | 16 | 13 | 17 | 18 | 62 |
| ss_cold | 8 | 35 | 16 | 11 | 18 | 19 | 66 |
| ss_cold | 9 | 18 | 15 | 8 | 18 | 36 | 68 |
| ss_cold | 10 | 54 | 17 | 1 | 20 | 60 | 87 |
| ff_cold | 6 | 65 | 58 | 51 | 14 | 45 | 63 |
| ff_cold | 7 | 66 | 57 | 47 | 17 | 51 | 65 |
| ff_cold | 8 | 61 | 51 | 37 | 18 | 50 | 63 |
| ff_cold | 9 | 60 | 49 | 16 | 18 | 52 | 64 |
| ff_cold | 10 | 58 | 46 | 15 | 36 | 51 | 63 |
| ff_hot | 6 | 56 | 47 | 36 | 14 | 17 | 54 |
| ff_hot | 7 | 62 | 53 | 41 | 18 | 51 | 64 |
| ff_hot | 8 | 53 | 41 | 15 | 16 | 43 | 56 |
| ff_hot | 9 | 60 | 48 | 16 | 41 | 54 | 65 |
| ff_hot | 10 | 57 | 43 | 14 | 40 | 52 | 63 |

- **RT1**: `taskset -c 6,7 make restart-band CORNER=ss_cold` on 11814a8:
  stopped after five of its eight decks, at band 31 (`doc/failures.md`, the
  model bench, 19).
- **RT2**: the same, the sweep reading the ring's edges past the fdiv check
  (the change of dc1923e without its probes): line 0's first edge 98.9 ps +
  0.403 T, 243 core-seconds.
- **RT3**: `python3 benches/restart_every_n.py band build/restart-nodes/ss_cold
  ss_cold 6 21:0.3325 29:0.3325` on dc1923e, the ring's nodes probed: first
  edges as RT2; 66 core-seconds.
- **RT4**: `taskset -c 6,7 make restart-band CORNER=ss_cold` on 2076230: every
  first edge and period as RT2 to the printed digit, with the nodes; 261
  core-seconds. The source of `doc/img/restart_band_ss_cold.png` and
  `doc/img/restart_nodes_ss_cold.png`. N = 6, band and vint forced, code 3:

| Band | vint (V) | First edge (ps) | First periods (ps) | Steady period (ps) | First edge / period |
|---|---|---|---|---|---|
| 21 | 0.333 | 266.7 | 417.4, 416.5, 416.5 | 416.6 | 0.640 |
| 23 | 0.333 | 247.6 | 364.9, 364.2, 364.2 | 364.2 | 0.680 |
| 25 | 0.333 | 228.1 | 325.9, 325.1, 325.2 | 325.1 | 0.701 |
| 27 | 0.333 | 209.6 | 274.2, 273.6, 273.6 | 273.6 | 0.766 |
| 29 | 0.333 | 197.4 | 243.8, 243.2, 243.3 | 243.3 | 0.812 |
| 31 | 0.333 | 178.6 | 195.4, 195.1, 195.1 | 195.1 | 0.916 |
| 25 | 0.250 | 245.1 | 359.6, 358.5, 358.5 | 358.5 | 0.684 |
| 25 | 0.420 | 218.2 | 308.3, 307.7, 307.7 | 307.7 | 0.709 |

Line 0's first edge 98.9 ps + 0.403 T.

- **RT5**: `taskset -c 6,7 make restart-band CORNER=ff_hot
  RESTART_POINTS="4:0.3675 8:0.3675 12:0.3675 16:0.3675 20:0.3675 24:0.3675
  12:0.25 12:0.48"` on 2076230, 214 core-seconds:

| Band | vint (V) | First edge (ps) | First periods (ps) | Steady period (ps) | First edge / period |
|---|---|---|---|---|---|
| 4 | 0.367 | 243.0 | 417.9, 417.2, 417.2 | 417.2 | 0.582 |
| 8 | 0.367 | 224.8 | 376.8, 376.1, 376.1 | 376.2 | 0.598 |
| 12 | 0.367 | 208.6 | 338.3, 337.8, 337.8 | 337.8 | 0.617 |
| 16 | 0.367 | 190.0 | 296.9, 296.5, 296.5 | 296.5 | 0.641 |
| 20 | 0.367 | 173.7 | 258.6, 258.3, 258.3 | 258.3 | 0.672 |
| 24 | 0.367 | 155.1 | 217.5, 217.4, 217.3 | 217.3 | 0.714 |
| 12 | 0.250 | 224.5 | 364.1, 363.0, 363.1 | 363.1 | 0.618 |
| 12 | 0.480 | 201.7 | 328.1, 327.7, 327.6 | 327.7 | 0.616 |

Line 0's first edge 58.4 ps + 0.445 T.

- **RN2**: `taskset -c 6,7 make restart-every-n STEP_CORNERS=tt` on 337ad45
  (the tables written to files): every figure of RN1's tt rows to the printed
  digit, 553 core-seconds.
- **RT6**: `taskset -c 6,7 make restart-band CORNER=ss_cold
  RESTART_POINTS="21:0.3325 29:0.3325"` on 337ad45, beside RN2: bands 21 and
  29 as RT4, 68 core-seconds.

## Issue 35, R54: row 5 on both bands around every N's target (2026-12-26)

Every run below was made by hand on two cores (`taskset -c 4,5`), one ngspice
a thread, into `/work/runs/bands/ID` (outside the tree). `band_pair.py` is
`make band-pair`'s script for one corner and wire scale.

- **BW1**: `python3 benches/band_pair.py tt 1 OUT` on commit 7836b8d:
  stopped after 433 s at N = 10's neighbour band 24 ("the band does not reach
  4.0000 GHz between 0.100 and 0.600 V"). The logic accepts the band on the
  line through its vl and vh counts (target 0.4645 V), but the ring
  compresses above vh and the five table points end at 0.50 V. The bench now
  adds up to two points 50 mV apart past the table's end (commit f4fb0ff).
- **BW2**: `python3 benches/band_pair.py ff_hot 2 OUT` on commit 7836b8d
  (every band reached, so as on f4fb0ff): kept bands 9.026 to 11.854 MHz,
  both bands 8.816 to 11.854 MHz, margin 65.93° or more; 596 core-seconds,
  214 of them the neighbour bands' ring decks.
- **BW3** to **BW7**: the same at tt, ss_hot, ss_cold, ff_cold and ff_hot at
  1×, and **BW8** to **BW11** at ss_hot, ss_cold, tt and ff_cold at 2×, on
  commit f4fb0ff (a copy of its tree), two at a time: over both bands 8.392
  (ff_cold 2×) to 13.628 MHz (ss_cold 2×, a faster neighbour at code 0),
  margin 65.73° or more; kept bands alone 8.749 to 11.854 MHz (ff_hot 2×);
  the neighbour bands' ring decks 194 to 237 core-seconds a corner, each run
  585 to 656 core-seconds. Per run in `doc/model.md` (row 5 on both bands).
- **LB1**: `signoff sim signoff/hokku.toml logic --out OUT` on the tree of
  commit d9094a3 (the law aimed at each band's centre, thresholds 1260 down
  to 340): failures 0, the 4 listed calibration misses; 520 s, 375 s of CPU.
- **FL1**: `signoff sim signoff/hokku.toml flow --out OUT` on the tree of
  commit d9094a3 (the new thresholds in the logic): setup +338.1 ps, hold
  +18.4 ps, no DRC violation; 595 s, 1,018 s of CPU.
- **BL0**: `python3 benches/band_law.py` on BW2 to BW5 and BW8 to BW10, on
  commit d9094a3: K_vp over S at each band's centre 0.3443 (S/600)^−0.0605,
  residual within 21.7 %; K_vi over S 0.8967 (S/600)^0.1097, the constants
  the law holds (the fit is a fixed point of the law it is made under).
- **BL1**: the same on BW2 to BW6 and BW8 to BW11 with the law of commit
  f4fb0ff (a copy of d9094a3 with RHO 0.324, KAPPA 0.961 and both powers 0,
  which gives its thresholds 1280 down to 370): the budget's terms in
  `doc/model.md`.
- **BL2**: the same on commit d9094a3 on BW2 to BW11: under the new law the
  kept bands read 8.525 (ss_hot 2×) to 11.135 MHz (ss_cold 1×), both bands
  8.253 to 13.628 MHz, margin 65.40° or more.
- **MB1**: `signoff sim signoff/hokku.toml model --corner ff_hot --at
  wire_scale=2 --out OUT` on the tree of commit d9094a3: bandwidth 8.654 to
  10.750 MHz, margin 65.51°, relock 17 cycles, jitter 1.922 ps, drift
  headroom −4.48 % (stretch); 816 core-seconds, 726 s on two cores shared
  with BW7.
- **MB2**, **MB3**: the same at ss_cold (1×) and at ss_hot with `--at
  wire_scale=2`, side by side on the tree of commit a821f3e (the law as
  d9094a3's): ss_cold 9.017 to 11.155 MHz, margin 66.23°, relock 18, jitter
  2.294 ps, 1,176 core-seconds; ss_hot 2× 8.451 to 10.144 MHz, margin
  65.31°, relock 21, jitter 2.950 ps, 908 core-seconds.

## Issue 35 item 3: the ring and divider apart from the loop (R52, branch i35-replay, 2026-12-26)

All at ff_hot, band 15, trim 4, on the corner header, cells netlist and view
of the two part (c) hand runs of commit db1cda1 (`/work/runs/pc/ffhot_500`
at 5 ps and `/work/runs/pc/ffhot_1000` at 2.5 ps, started by hand at 03:10),
each deck one ngspice at `nice 5`. Waveforms under `build/ring-replay/`
(not kept).

- **RP0**: hand calls of `benches/ring_replay.py`'s deck writer with both
  inputs held (vint 0.3431 V, vprop 0.3491 V, 12 ns at 5 ps): 2,414 points,
  17.8 s of ngspice (7.4 ms a point); ring_en's half swing 10.7 ps after its
  source's, the ring's phase origin 113.6 ps before it (the bench's restart:
  113.0 ps); 3.19720 GHz against the bench's 3.1971 GHz at that point
  (+31 ppm); successive periods alternate by 0.24 ps; the divider's latency
  72.6 to 73.1 ps. The same with vprop stepped by +20 mV at the lock point
  (30 ns, 48 s): the period settles within one period, the ring gains 9.8 MHz
  where the cubic gives 10.5. The bench's ring deck at 13 points about the
  lock point (89 s): the ring −600 to +849 ppm from the cubic.
- **RP1**: `nice -n 5 python3 benches/ring_replay.py /work/runs/pc/ffhot_500
  --static --pulses --model --no-replay` (commit 00b1b46): the static table,
  44,968 points in 349 s of ngspice; the kick trains, 208 s; the model on the
  cubic and on the table. Figures in `doc/loop.md` (R52).
- **RP2**: the same on `/work/runs/pc/ffhot_1000` (2.5 ps): the table in
  576 s, the trains in 332 s.
- **PC8**: part (c) from PRESET at ff_hot, 5 ps, `python3 benches/model.py
  --stage steps --corner ff_hot --steps-per-ref 500 --out
  /work/runs/pc/ffhot_500` on a clone of commit db1cda1, started by hand
  at 03:10 beside PC9, part (a) runs and other hand runs, done at 05:52:
  lock 215.0 ns, settled +1.89 ps, power 3.898 mW, phase step 7.87 %,
  frequency step 19.42 % (peak 126.8 ps, the model's 109.0 ps), 356,163
  points and 5,617 s of ngspice (5,907 core-seconds in all).
- **PC9**: the same at 2.5 ps (`--steps-per-ref 1000`, `/work/runs/pc/ffhot_1000`),
  done at 07:00 beside C24 for most of its span: lock 207.5 ns, settled
  +2.28 ps at vint 0.3367 V (0.3389 V at 5 ps), power 3.899 mW, phase step
  7.91 %, frequency step 17.65 % (peak 124.8 ps, the model's 109.0 ps),
  703,402 points and 9,337 s of ngspice. Against PC8 the frequency step
  moves 1.77 points and the phase step 0.04, so the gap of R52 is not the
  step's.
- **RP3**: `nice -n 5 python3 benches/ring_replay.py /work/runs/pc/ffhot_500
  --static --model --no-replay` (commit cff6601) on PC8's waveforms and RP1's
  table, 4 s: the divider's latency, the ring against the cubic and the
  table, the step figures with each fed back and with the model on the table
  (`doc/loop.md`, R52; `doc/img/replay_ff_hot.png`).
- **RP4**: `nice -n 5 python3 benches/ring_replay.py /work/runs/pc/ffhot_500
  --static --model --window freq --out build/ring-replay/ffhot_500_replay`
  (the replay deck of commit cff6601, measured again by the next commit): the
  pll's phase_out and divider under PC8's vint and vprop from 1,443.4 ns to
  the end, 294.2 ns at 5 ps, 72,857 points and 573 s of ngspice (7.9 ms a
  point).
- **RP5**: RP4 with the replay deck at a 2.5 ps largest step (`--replay-step
  2.5 --out build/ring-replay/ffhot_500_replay25`, commit baa9eb1 and the
  next commit's slip check): 130,505 points and 846 s of ngspice (6.5 ms a
  point).


## Issue 35 closed out in CI (2026-12-26)

- **C24**: `bash .ci/run` on a clean clone of commit ac5e68d (part (a) on
  the deck's schedule from two starts, the prescaler's footer, the trim law
  aimed at each band's centre, the restart and replay tools) with an empty
  HOME and `CI=true`, from 05:03, with part (c)'s 2.5 ps run (PC9) and the
  ring replays RP4 and RP5 beside it: **SIGNOFF OPEN**, exit 0; "make test
  took 6266.878 s; CPU 32176.013 s user + 225.097 s system"; pytest 477
  passed; spec 22 of 26 in 3,648 s (open: phase_spacing, duty_low,
  duty_high, pll_standby, all listed); faults 5 of 5 in 2,564 s (the
  cp_prop fault read bandwidth_high 14.10 to 18.09 MHz at four corners).
  Row 5 on the new law: 8.588 (tt) to 11.155 MHz (ss_cold), 65.40° or more;
  relock 15 to 20 cycles; jitter 1.475 to 2.946 ps (ss_hot). The loop bench
  (`doc/loop.md`): part (a)'s odd half 1.00 to 5.41 % from the model, ring's
  offset −32 to +1365 ppm, lock 147.5 to 672.5 ns, phase step 6.57 to
  11.79 %, frequency step 3.87 to 11.23 %, power 2.753 mW at tt; the stopped
  pll without its bias 21.173 (ss_cold) to 47.319 µW (ff_hot) at trim 7, the
  divider 0.006 µW at ff_cold. The loop bench cost 2,072 to 2,527
  core-seconds a corner (start decks 337 to 368, ff_cold 598 at 2.5 ps), the
  model bench 950 to 1,278.

## Issue 42: the documents on the droop and the relock, in CI (2026-12-26)

- **C25**: `bash .ci/run` on a clean clone of commit 327fa21 (C24's code;
  documents, the margins generator's text and the pending list changed)
  with an empty HOME and `CI=true`, from 15:20, nothing else running:
  **SIGNOFF OPEN**, exit 0; "make test took 5936.747 s; CPU 31890.713 s
  user + 260.716 s system"; pytest 478 passed; spec 22 of 26 in 3,466 s
  (open: phase_spacing, duty_low, duty_high, pll_standby, all listed);
  faults 5 of 5 in 2,410 s. The rows' figures are C24's (row 5 8.588 to
  11.155 MHz, relock 15 to 20 cycles, jitter 1.475 to 2.946 ps, power
  2.753 mW, the stopped pll 21.173 to 47.319 µW).
