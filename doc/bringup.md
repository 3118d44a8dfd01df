# Bring-up of the loop: behavioural views first, then one block at a time

The loop was closed at N = 8, tt, on the behavioural views of `behav/`, then
with one block (or pair) at a time in transistors, the rest behavioural, then
whole. Every run is a hand run of the loop bench,
`python3 benches/loop.py --corner tt --behav LIST --out DIR` (the same
calibration, deck, span and step as the `loop` bench), on 2026-12-21. Runs 1
to 5 used the first-cut bias (and its view), whose vpb was a 10 kΩ ‖ 10 kΩ
divider; runs 6 and 7 have the vpb follower (`doc/failures.md`, pumps 9).

| # | Transistor blocks | Lock (ns) | Settled phase (ps) | Power (mW) | ngspice (s) |
|---|---|---|---|---|---|
| 1 | none | 252.5 | 3.64 | 0.057 | 40 |
| 2 | ring, phase_buf | 285.0 | 5.48 | 0.936 | 84 |
| 3 | prescaler, counters | 160.0 | 4.97 | 0.094 | 74 |
| 4 | pfd | 355.0 | −3.70 | 0.060 | — |
| 5 | all | 267.5 | 1.10 | 1.095 | 222 |
| 6 | all (signoff's `loop` bench, run S1) | 162.5 | −2.59 | 1.129 | 242 |
| 7 | none (behavioural ring rewritten as a quadrature pair) | 225.0 | 0.72 | 0.033 | 50 |

Power counts only the transistor blocks (behavioural views draw none). The
ngspice time of run 4 was not recorded (its figures were measured again from
its waveforms after a reader fix, `doc/failures.md`, the loop 2). Between runs
5 and 6 the pumps, bias and filter took the changes of `doc/failures.md`
(pumps 8 and 9, the loop 3 and 4). A behavioural loop run with the
first-cut ring view after the vpb follower did not lock (the loop 5).
