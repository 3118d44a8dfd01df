# hokku-clock

PHY clock IP for a wide stacked-memory interface: an integer-N, dual-path
charge-pump PLL on ASAP7 FinFETs at 0.7 V that makes 2.4 to 4.0 GHz on eight
phases (45° apart) from a 400 MHz reference. Its feedback divider is built on
the 16-transistor E-TSPC divide-by-3/4 prescaler of "A High-Speed Low-Power
Divide-by-3/4 Prescaler using E-TSPC Logic DFFs" (section 2.3, Figure 3) with
TSPC program and swallow counters: N = 3·Nc + A gives every N from 6 to 10.
This is a pre-layout design on the kit's predictive models: hand-written SPICE
for every analog block, SystemVerilog for the logic (to come), Python for the
benches and the loop model.

```
 ref ─┬──────────► PFD(en) ──up/dn──┬─► CP_INT(trim) ─►[iso]─ C_i ─ vint ──┐
      │             ▲               └─► CP_PROP(trim) ─► R_p‖C_p ─ vprop ──┤
      │             │ fdiv                                                 ▼
      │   DIVIDER ◄─┴── tap of phase line 0 ◄─ BUF ×8 ◄─ RING(en): 4 pseudo-diff
      │   ÷3/4 E-TSPC + TSPC counters (run)      │          stages, latches,
      ▼      ▲ nc3, a, run                       ▼          5-bit cap bank
    LOGIC ───┴─ band, trim, frc, iso, enables   40 fF phase lines ph0..ph7
  (ref clock) ◄── fdiv                          BIAS: iref = k·vdd/R, vl vm vh vpb
```

## Results

First cut, pre-layout. Runs: **S1** is `signoff run signoff/hokku.toml` at
commit e42da0a (2026-12-21), all five corners; **C1** is `.ci/run` on a clean
clone (its time is below). Verdict of S1: SIGNOFF OPEN (9 of 24 binding items
met; everything else on `signoff/pending`). Per-corner tables:
`doc/datasheet.md`.

| Row | Limit | Result (worst corner) | Run | State |
|---|---|---|---|---|
| Output range, low end | ≤ 2.4 GHz | 2.224 GHz (ff_cold) | S1, ring | met, 5 corners |
| Output range, high end | ≥ 4.0 GHz | 4.694 GHz (ss_hot) | S1, ring | met, 5 corners |
| Band overlap | ≥ 10 % | 41.8 % (ss_hot) | S1, ring | met, 5 corners |
| Prescaler ÷3 at 4.4 GHz | ≤ 0.02 | 0.0034 (ss_hot) | S1, prescaler | met, 5 corners |
| Prescaler ÷4 at 4.4 GHz | ≤ 0.02 | 0.0032 (ss_hot) | S1, prescaler | met, 5 corners |
| Divider N = 6 to 10 at 4.4 GHz | ≤ 0.02 | 0.0013 (ss_hot) | S1, divider | met, 5 corners |
| Power at tt, 3.2 GHz | ≤ 12 mW | 1.129 mW | S1, loop | met |
| Lock at tt (lock_typical) | ≤ 1000 ns | 162.5 ns | S1, loop | met |
| Lock, every corner | ≤ 1000 ns | 287.5 ns (ss_cold); 95 to 287.5 | S1, loop | met, 5 corners |
| Static phase error (stretch) | ±5 ps | −4.35 ps (ss_cold) | S1, pfdcp | met (stretch) |
| Phase spacing, duty cycle | ±5 ps, 50 ± 2 % | not measured (hand decks at tt: about 18 ps) | — | pending |
| Bandwidth, margin, relock, jitter, divider span | rows 5–7 | not built (model bench) | — | pending |
| Step agreement, logic, flow | acceptance | not built | — | pending |

The loop deck (F9): 411.3 ns span, at most 5 ps a step, 84,250 time points,
226 to 247 s of ngspice a corner (S1, five corners side by side on 8 cores).
CI (run C1, `bash .ci/run` on a clean clone of commit ea0f4fe with an empty
HOME, 8 cores, 2026-12-21): `make test` took 2,303 s, the spec checks 2,301 s
of it, with the same figures as S1; the loop decks took 1,482 to 1,607 s of
ngspice each there, the machine running eight simulations at once for most
of the run. Run C2, the same on a clean clone of commit 4d7bdcf beside the
shared folder (so the lock check ran and passed): `make test` 2,164 s,
SIGNOFF OPEN, the same figures, loop decks 1,398 to 1,535 s each.

## Commands

Set up and run the main job, the whole transistor loop at typical (calibrates
band and trim on the ring, closes the `pll` at N = 8, prints lock_ns and
power_mw):

    python3 -m pip install -r requirements.txt && signoff sim signoff/hokku.toml loop --corner tt

Run the tests (this is what CI runs): pytest on the measurement code, then the
whole sign-off, which prints the pending list:

    make test

`signoff` is a tool this project needs: it is the project's sign-off (on this
machine at `/usr/local/bin/signoff`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on
`signoff/pending`, the list of what is not met or not built yet, each with its
reason; `make test` exits 0 on it and fails on SIGNOFF FAIL or ERROR.

Other targets: `make ring|prescaler|divider|pfdcp|loop CORNER=ss_hot` runs one
bench at one corner; `make loop-behav BEHAV=ring,pfd` closes the loop by hand
with behavioural views (`behav/`) for the blocks named.

## Layout of the project

| Folder | What |
|---|---|
| `analog/` | one `.subckt` a file: `pfd`, `cp_int`, `cp_prop`, `loop_filter`, `ring`, `phase_buf`, `bias`, `prescaler`, `counters`; levels `divider`, `pll` |
| `behav/` | behavioural views of the leaf blocks, same ports |
| `benches/` | `ring.py`, `prescaler.sp`, `divider.sp`, `pfdcp.sp`, `loop.py` |
| `model/` | `measure.py` (edges, frequency, phase error, lock, power), `ringsim.py`, `spice.py`, `loopplan.py` |
| `signoff/` | `hokku.toml` (benches, cells), the locked `hokku.limits.toml`, `pending` |
| `doc/` | `datasheet.md`, `bringup.md` (the loop closed on behavioural views, then block by block), `failures.md` (design failures: cause and fix), `review.md` (review table F1–F9), `logic.md` (the logic's rules) |
| `doc/` | `design_review.rst` (cases of the second review of the plan) |
| `tests/` | pytest cases of the measurement code |

## Conventions

Block ports are the architecture's, with one addition: `cp_int` has a `vint`
port, a gate-only sense of the integral capacitor for its op-amp (second review
of the plan, case 3: `doc/design_review.rst`). ASAP7 BSIM-CMG devices with `N…` instance names and `nfin` widths; every
transistor line carries `delvtrand={sigvt*agauss(0,1,1)}` (mismatch, 10 mV σ in
mismatch benches, 0 otherwise); every net has a wire load
`{0.15f*wire_scale}`; ideal R and C carry `{r_spread}` and `{c_spread}`.
Corners (locked): tt 0.70 V 27 °C; ss_hot 0.665 V 110 °C; ss_cold 0.665 V 0 °C;
ff_cold 0.735 V 0 °C; ff_hot 0.735 V 110 °C; passive spread 1.2 at the slow
corners, 0.8 at the fast ones.
