# Review table

One line for each finding of the plan's design review (F1 to F9, "Design review
of the plan" in the shared documents): the finding, the test or run that shows
it, and its state here. The second review's cases are in
`doc/design_review.rst`.

| # | Finding | Test or run that shows it | State |
|---|---|---|---|
| F1 | Trimming I_p alone moves the integral zero; phase margin below 55° | `model` bench: pm_min_deg over codes 0–7 and R, C at 0.8/1.0/1.2 | Circuit built: `cp_int` and `cp_prop` take the same 3-bit trim (same law, 1.15 a code). Test comes with the model bench (pending `hokku:spec:phase_margin`). |
| F2 | Wake sequence cannot relock in 100 cycles (stale PFD state, free-running prescaler, random first edge) | `model` bench: restart offset in transistors at every corner, feeding relock_cycles; cocotb wake order | Ports built: `pfd` has `en`, `prescaler` and `counters` have `run`, the ring stops in one state and restarts with the same first edge; the loop bench closes with the architecture's sequence. Restart-offset test pending (`hokku:spec:relock`). |
| F3 | Standby droop set by switch leakage at ff_hot | `model` bench: droop over 10 µs at every corner, both real blocks | Circuit built: `iso` and `frc` are T-switches whose middle nodes sit on `hold`, rvt at 2 L_min; `cp_int` senses vint through its own port (second review, case 3). Droop test pending (`F3`, `review2-case3`). |
| F4 | 256-cycle Kvco counts set the trim up to ±17 % wrong | cocotb: known K_vi, random count phase, trim equal to the ideal one | Comes with the logic (pending `logic`, `F4`). |
| F5 | Lock detector reports loss on a locked loop and in standby | cocotb: fdiv at ±200 ps offsets with jitter, standby and wake, 1 % offset | Comes with the logic (pending `logic`, `F5`). |
| F6 | The divider loads one ring node of eight | `phases` bench with the divider tap | Circuit built: `analog/pll.sp` taps phase line 0 through two inverters, with equal dummy taps on lines 1–7. Bench pending (`phases`, `F6`). |
| F7 | Band landing and drift push vint out of its window | cocotb band-edge cases; `model` drift_hold_pct; ring bench drift per band | Band choice built in the loop bench's calibration (nearer of the two bands around the target, extrapolated-vint acceptance). Tests pending (`F7`). |
| F8 | The divider can be driven out of its working range | `model` bench: div_span_err at the ring's extremes, N = 6 and 10 | Pending (`hokku:spec:divider_span`, `F8`). |
| F9 | The transistor loop deck may not fit the CI budget | the loop deck's log: simulated span, time points, run time | Built: the loop deck's span and largest step are fixed by count (0.4 µs after closing, 5 ps); its log and printed figures carry the span, the number of time points and the ngspice run time. Measured in run S1 (`signoff run signoff/hokku.toml` at commit e42da0a): 411.3 ns simulated, 84,250 to 84,270 time points, 226 to 247 s of ngspice a corner with the five corners side by side on 8 cores. |
