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
schematics. The runs are named in the table and listed in `doc/runs.md`; per-corner
tables are in `doc/datasheet.md`.

| Row | Limit | Result (worst corner) | Run | Source | State |
|---|---|---|---|---|---|
| Output range, low end | ≤ 2.4 GHz | 2.152 GHz (ff_cold); 2.077 at 2× wire loads | C24, X5 | schematic | met, 5 corners, 1× and 2× |
| Output range, high end | ≥ 4.0 GHz | 4.831 GHz (ss_hot); 4.469 at 2× wire loads | C24, X5 | schematic | met, 5 corners, 1× and 2× |
| Band overlap | ≥ 10 % | 32.9 % (ss_hot); 42.3 % at 2× | C24, X5 | schematic | met, 5 corners, 1× and 2× |
| Prescaler ÷3 / ÷4 at 4.4 GHz | ≤ 0.02 | 0.0029 / 0.0028 (ss_hot) | C24 | schematic | met, 5 corners |
| Divider, N = 6 to 10 at 4.4 GHz | ≤ 0.02 | 5.2e-5 (ff_hot) | C24 | schematic | met, 5 corners |
| Divider over the ring's range | ≤ 0.02 | 0.00042 (ss_hot) | C24 | schematic | met, 5 corners |
| Phase spacing, 3σ, 50 seeds | ±5 ps | 5.689 ps (ss_cold); 4.279 at best | C24 | schematic | missed at ss_hot, ss_cold (3 attempts) |
| Duty cycle, 3σ, 50 seeds | 48 to 52 % | 46.53 (ss_hot) to 53.75 % (ss_cold) | C24 | schematic | missed (3 attempts) |
| Bandwidth, every N, band and spread | 8 to 12 MHz | 8.588 (tt) to 11.155 MHz (ss_cold) | C24 | model, K_vi and K_vp at each lock point, on the trim law aimed at each band's centre (R54); over both bands around every target the kept bands read 8.525 to 11.135 MHz at five corners, 1× and 2×, and the faster neighbour at ss_cold judged past the tie up to 13.63 (`make band-pair`, BW2 to BW11, BL2; `doc/model.md`) | met, 5 corners; neighbour at ss_cold listed |
| Phase margin | ≥ 55° | 65.40° (tt) | C24 | model, as above | met, 5 corners |
| Relock after 10 µs of standby | ≤ 100 cycles | 20 (ss_hot); 1 to 18 at every N and corner by hand (RN1); on the droop of cp_int, loop_filter and bias alone. The ring's vint leak, left out, makes the relock longer and its margin smaller | C24, RN1 | model | met, 5 corners |
| Integrated jitter, 100 kHz to 200 MHz | ≤ 5 ps | 2.95 ps (ss_hot); 1.48 to 2.29 elsewhere | C24 | model, from schematic `.noise` and ISF (an estimate) | met, 5 corners |
| Lock at tt (lock_typical) | ≤ 1000 ns | 352.5 ns | C24 | loop part (b): from the logic's PRESET (vint at vpb), the settling run on schematic PFD, pumps, filter and bias with the phase-domain view; part (a)'s ten transistor cycles right | met |
| Lock, every corner | ≤ 1000 ns | 672.5 ns (ss_hot); 147.5 to 655.0 elsewhere, from the logic's PRESET | C24 | loop part (b), as above; part (a)'s first cycles, which gate the figure, read 1.00 to 5.41 % from the model on the odd half of two starts, and at tt and ff_cold move by 0.6 points or less from 5 to 2.5 ps (SA1 to SA6) | met, 5 corners |
| Phase-step agreement | ≤ 20 % | 11.79 % (ss_hot); 6.57 to 9.64 elsewhere | C24 | loop part (b): schematic PFD, pumps, filter and bias with the phase-domain view, against the model on the same fitted surface; part (c) on the whole transistor pll at ff_hot read 7.87 % (PC8) | met, 5 corners |
| Frequency-step agreement | ≤ 20 % | 11.23 % (ff_cold); 3.87 to 10.94 elsewhere | C24 | loop part (b), as above; part (c) on transistors read 19.42 % at ff_hot at 5 ps (PC8) and 17.65 % at 2.5 ps (PC9), a gap that the view's and the model's cubic surface makes (12.26 % on the ring's own table, RP3; `loop-steps-surface`) | met, 5 corners |
| Logic bench | 0 failures | 0 failures, 4 listed calibration misses (`tests/cases/logic_misses.txt`) | C24 | model and RTL | met |
| Logic flow: setup, hold, DRC | ≥ 0, ≥ 0, 0 | +338.1 ps (slow), +18.4 ps (fast), 0 violations, fdiv at 818 ps | C24 | the kit's stock OpenROAD flow on asap7, routed, OpenSTA on its extracted parasitics | met |
| Ring stopped (project row) | ≤ 10 µW | 5.619 µW (ff_hot) | C24 | schematic, ring and line buffers, en low | met, 5 corners |
| The stopped pll without its bias (project row) | ≤ 21 µW | 47.3 µW (ff_hot, trim 7); 21.2 to 40.4 elsewhere | C24 | schematic, every block of the pll on its own supply, the reference running (`doc/datasheet.md`) | missed: cp_int's sources (issue 29); the divider's parked fight is mended (R36) |
| Static phase error (stretch) | ±5 ps | +2.16 ps (ss_hot); +0.99 to +1.52 elsewhere | C24 | schematic, each pump on the real loop filter | met, 5 corners |
| Reference spur (stretch) | ≤ −35 dBc | not built | — | — | pending |
| Drift headroom (stretch) | ≥ 0 % | −34.1 % (ff_cold) | C24 | model | missed (stretch) |

Every row's margin with the wire loads at 1× and doubled (the layout stage of
this IP) is in `doc/margins.md`.

Every figure in the table names its run; the runs are listed in `doc/runs.md`.

## Commands

Set up and run the main job, the transistor loop at typical (calibrates band
and trim as the logic does; runs the whole transistor `pll` at N = 8 for ten
and more cycles from the calibrated state, 100 ps to either side of its
restart, printing the count, the sign of the correction, the odd half's
agreement with the model on the deck's own schedule, the ring's offset from
the even half, and power_mw; and, beside it,
starts the loop from the logic's PRESET with a phase-domain ring and divider,
settles it and steps the reference, printing lock_ns and the step agreement
with the model):

    python3 -m pip install -r requirements.txt && signoff sim signoff/hokku.toml loop --corner tt

Run the tests (this is what CI runs): pytest on the measurement code, the model
and the logic's reset test in Icarus, then the whole sign-off, which prints the
pending list:

    make test

On two cores (`taskset -c 0,1`, nproc 2) it took 13,010 s and 25,237
core-seconds on a clean clone of commit 093244c with an empty HOME (run C17:
SIGNOFF OPEN, spec 22 of 25 in 9,453 s with the three listed phase and duty
rows open, faults 5 of 5 in 3,513 s). That is past CI's 7,200 s on a
two-core machine and over the 14,400 core-seconds that would fit it; on
eight cores with two part (c) runs beside it the tree before took 5,791 s
(run C16), within CI's limit but over its 30-minute aim. Run C23 (commit
9e19162, eight cores, two hand runs at `nice` beside it for part of the
time) took 5,326 s and 28,100 core-seconds. This tree's code (run C24,
commit ac5e68d, a clean clone with an empty HOME on eight cores, with a
part (c) run and the ring replays of R52 beside it for the whole run) took
6,267 s and 32,401 core-seconds (32,176 s user and 225 s system): SIGNOFF
OPEN, spec 22 of 26 in 3,648 s with the three phase and duty rows and
`pll_standby` open, faults 5 of 5 in 2,564 s. That is over the 6,000 s that a
change may take on eight cores. Part (a)'s second start deck adds about 130
to 190 core-seconds a corner, and at ff_cold both decks run at 2.5 ps (598
against about 230 core-seconds); the faults stage, which runs no loop deck,
took 416 s longer than in C23 with the same fault benches, which we read as
the load beside the run. Run C25 (commit 327fa21, the same code with
documents changed, a clean clone with an empty HOME on eight cores with
nothing beside it) took 5,937 s and 32,151 core-seconds (31,891 s user and
261 s system): SIGNOFF OPEN, spec 22 of 26 in 3,466 s, faults 5 of 5 in
2,410 s, every figure as in C24. That is within the 6,000 s and still over
the 14,400 core-seconds. `ci-cpu-budget` stays listed with each bench's cost
(`doc/runs.md`, `doc/failures.md`, the
loop 16). The loop bench took 2,072 to 2,527 core-seconds a corner in C24, about
three fifths of it part (b)'s view deck,
which keeps a 5 ps step: ngspice's OSDI devices cannot recover from a failed
Newton step, and three longer steps and a step limiter failed or did not
converge (`doc/failures.md`, the loop 13 to 16).

No verdict depends on the clock. Every ngspice run, flow process and logic
simulator runs under a CPU allowance of ten times its recorded cost
(`decks/guard.py`), so a hung run is stopped by its count and a slow or
loaded machine only takes longer. A bench starts no more ngspice runs at once
than the cores it may use, and signoff's own time-outs sit at CI's 120
minutes.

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
and N's lock point against the slopes the trim law could count, `make trim-reach
WIRE_SCALE=1|2` the ideal trim code of both bands around every N's target at
five corners, `make band-pair WIRE_SCALE=1|2` row 5 on both bands around
every N's target at five corners and `make band-law` those runs under the
tree's trim law (`doc/model.md`, none of these in CI); `make loop-behav BEHAV=ring,pfd`
closes the loop by hand with behavioural views (`behav/`) for the blocks named;
`make ring-replay RUN=folder FLAGS=...` takes a part (c) run's ring and divider apart
from the loop (the divider's latency and the ring's lag behind the view's
surface from the run's waveforms, the ring's static table, the ring replayed
under the run's vint and vprop; `doc/loop.md`, R52);
`make logic-synth` synthesises the logic with Yosys and fails on a latch;
`make crossings` runs the short benches at the crossings of the corners (not
in CI). `make restart-every-n` runs the restart deck and the model's relock at
every N and corner, and `make restart-band CORNER=ss_cold` the restart deck
with the band and vint forced (`doc/model.md`, the restart at every N; not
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
