# The logic

The calibration, sequencing and standby logic is one synthesisable SystemVerilog
block, `pll_control` in `rtl/`, clocked from the 400 MHz reference. It brings the
PLL up from reset, picks the band and the pump trim by counting fdiv against the
reference, closes the loop in the order the wake sequence needs (F2), watches lock,
and holds the register block. It runs on the reference clock with one
asynchronous reset; fdiv clocks a 4-bit Gray counter and nothing else.

| File | Module | Contents |
|---|---|---|
| `rtl/pll_control.sv` | `pll_control` | top: reset release, divider word, instances |
| `rtl/sequencer.sv` | `sequencer` | state machine, band search, Kvco counts and acceptance, trim, output levels |
| `rtl/lock_detector.sv` | `lock_detector` | 64-cycle windows, lock, loss |
| `rtl/fdiv_counter.sv` | `fdiv_counter` | fdiv-clocked Gray counter and its crossing into the reference clock |
| `rtl/control_registers.sv` | `control_registers` | write port, read port, status flags |
| `rtl/trim_thresholds.svh` | | the trim law's seven thresholds, generated |
| `rtl/make_trim_thresholds.py` | | writes `trim_thresholds.svh` from `model/loopplan.py` |

## Ports

The analog outputs are static levels, every one a flip-flop output that changes
right after a reference rising edge.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `ref_clock` | in | 1 | the architecture's `ref`, renamed because `ref` is a SystemVerilog keyword |
| `reset_n` | in | 1 | asynchronous reset, low active; released through two reference flip-flops |
| `fdiv` | in | 1 | divided clock from the divider |
| `addr` | in | 3 | register address, for writes and reads |
| `wdata` | in | 8 | write data |
| `we` | in | 1 | write enable, sampled on the reference rising edge |
| `rdata` | out | 16 | read data of `addr`, combinational |
| `b` | out | 5 | band, frequency rises with the code |
| `trim` | out | 3 | pump trim, both pumps at 1.23^code (`R_TRIM` of `model/loopplan.py`) |
| `nc3`, `a` | out | 1, 2 | divider word: N = 3·(2 + nc3) + a with a ≤ 2 + nc3 |
| `run`, `ring_en` | out | 1, 1 | divider and ring enables, always equal |
| `pfd_en`, `cpp_en`, `cpi_en` | out | 1 each | PFD, proportional and integral pump enables |
| `iso` | out | 1 | high: C_i isolated from the integral pump |
| `frc` | out | 2 | force vint: 00 off, 01 vl, 10 vm, 11 vh |
| `bias_en` | out | 1 | bias on |

## Registers

Writes take effect on the reference edge that samples `we`. A refused write
changes nothing but its status flag.

| Addr | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | 0 auto, 1 standby, 2 start | R/W, start reads 0 | auto 1, standby 0 | auto: the logic calibrates band and trim; manual: BAND and TRIM are the software's. start: (re)start the sequence. standby: enter or leave STANDBY |
| 1 | N | 3:0 | R/W | 8 | divide ratio 6 to 10; any other value is refused and sets n_refused |
| 2 | BAND | 4:0 | R/W in manual mode | 16 | band in use; the calibration's in auto mode |
| 3 | TRIM | 2:0 | R/W in manual mode | 3 | trim in use; the calibration's in auto mode |
| 4 | STATUS | see below | R, write 1 to clear bits 5:2 | 0 | |
| 5 | KV_LO | 15:0 | R | 0 | last 8192-cycle count at vl |
| 6 | KV_HI | 15:0 | R | 0 | last 8192-cycle count at vh |
| 7 | KV_MID | 15:0 | R | 0 | last 8192-cycle count at vm |

STATUS bits: 0 locked (state LOCKED), 1 cal_fail (state CAL_FAIL), 2 loss (sticky),
3 timeout (sticky), 4 n_refused (sticky), 5 write_refused (sticky), 6 standby
(state STANDBY), 11:8 the state code of the table below. A write to KV_LO, KV_HI
or KV_MID, a BAND or TRIM write in auto mode, and a BAND above 31 or a TRIM
above 7 are refused and set write_refused. The three-bit address has no unused
value.

## Sequencer

After reset the logic waits in RESET with everything off until software writes
start. In auto mode it then calibrates and closes the loop; in manual mode it
closes the loop on the BAND and TRIM registers.

| Code | State | bias_en | ring_en, run | pfd_en, cpp_en | cpi_en | iso | frc | Leaves for |
|---|---|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | 0 | 0 | 1 | off | BIAS_WAIT on start |
| 1 | BIAS_WAIT | 1 | 0 | 0 | 0 | 1 | vm | BAND_SEARCH (auto) or PRESET (manual) after 1 µs |
| 2 | BAND_SEARCH | 1 | 1 | 0 | 0 | 1 | vm | KVCO |
| 3 | KVCO | 1 | 1 | 0 | 0 | 1 | vl, vm, then vh | PRESET after the trim's 11 cycles, or CAL_FAIL |
| 4 | PRESET | 1 | 1 | 0 | 0 | 1 | vm | CLOSE after 48 cycles |
| 5 | CLOSE | 1 | 0 for 4 cycles, then 1 | 0, then 1 | 0 | 1 | vm, then off | LOCK_WAIT 8 cycles after the start edge |
| 6 | LOCK_WAIT | 1 | 1 | 1 | 1 | 0 | off | LOCKED on lock; on a timeout BAND_SEARCH (auto) or waits again (manual); CAL_FAIL on the third timeout in a row |
| 7 | LOCKED | 1 | 1 | 1 | 1 | 0 | off | BAND_SEARCH (auto) or LOCK_WAIT (manual) on loss |
| 8 | STANDBY | 1 | 0 | 0 | 0 | 1 | off | CLOSE when the loop had closed; PRESET when the standby cut into PRESET or CLOSE; BAND_SEARCH when a calibration is due |
| 9 | CAL_FAIL | 1 | 1 | 0 | 0 | 1 | vm | BAND_SEARCH or PRESET on start, BAND_SEARCH on an N write in auto mode |

| Constant | Cycles | Time |
|---|---|---|
| BIAS_WAIT | 400 | 1 µs |
| settle before each count (band or force change) | 64 | 160 ns |
| band-search count | 256 | 640 ns |
| Kvco count, at each of vl, vm and vh | 8192 | 20.5 µs |
| trim arithmetic, after the count at vh | 11 | 27.5 ns |
| PRESET (vm forced) | 48 | 120 ns |
| CLOSE, ring stopped | 4 | 10 ns |
| proportional path alone after the start edge | 8 | 20 ns |
| LOCK_WAIT timeout | 4096 | 10.2 µs |
| timeouts in a row that end in CAL_FAIL | 3 | — |

A calibration from an N write to LOCKED takes 27,028 cycles (67.6 µs) when the
first band is accepted and the loop locks within its first four windows (run L7),
and about 51,800 when the neighbour is needed.

### Band search

With vint forced to vm, the search counts fdiv over 256 reference cycles in each
probed band. The count is 256 when the ring runs at N·f_ref, whatever N is, so
the target is the same constant for every N. A binary search finds the
fastest band whose count is at most 256 in five probes, starting at band 16. That
band is counted once more, and it is compared with the band above it, whose count
the search already holds; the one whose count lies nearer 256 is kept, the faster
on a tie. The ring's slope is steeper below vm than above it at every corner, so
at equal counts from the target the faster band's target lies nearer vm, the
window's middle (R48).

### Kvco and trim

The kept band is counted over 8192 cycles at vl, at vm and at vh (KV_LO, KV_MID,
KV_HI), in that order, so that the ring runs at vh when PRESET forces vm. The
target's vint, extrapolated along the line through the vl and vh counts, is

    vint / vdd = 0.50 + 0.11 · s / dcount,   s = 16384 − KV_LO − KV_HI,   dcount = KV_HI − KV_LO.

The window of 0.20 V to vdd − 0.20 V is taken as fractions of vdd at the nominal
0.7 V, 0.2857 to 0.7143, because the logic does not know vdd. That is 0.50 ± 3/14
of vdd, so the band is accepted when dcount > 0 and 77·|s| ≤ 150·dcount. At
0.665 V the window this gives is 0.190 to 0.475 V, and at 0.735 V 0.210 to 0.525 V,
against 0.200 to 0.465 V and 0.200 to 0.535 V in volts. `model/calib.py` judges
in the same integers (`calib.judge`, R32), so the model and the logic take the
same step on counts that straddle the target (8193 at vl, 8191 at vh: no rise,
s = 0, so the slower neighbour) and accept the counts on the boundary
(77·|s| = 150·dcount), which the model judged in volts refused on a rounding of
vdd − 0.20 V (0.49999999999999994); before, they parted on 152 triples there and
within about 10 mV of a window end at the slow and fast supplies.

The judgement takes two register stages: dcount and |s| are registered from
the counts, then the compare, and DECIDE at vh waits those two cycles before
it acts. Taken in one cycle from the counts through to the next state, it was
the logic's longest path, 2,962 ps against 2,437 at the slow corner after
synthesis (run FL1, below).

If the band is refused, its neighbour towards the target (the faster one when
s > 0, else the slower, whether or not the counts rise) is counted and judged once. If that is refused too, or there is no
neighbour, the logic goes to CAL_FAIL.

On acceptance, trim follows K_vp at the lock point (R12). vint and vprop share
the ring's tail, so K_vp follows the local slope of f(vint), not the vl–vh
secant. Through the three counts at x = −1, 0, +1 runs a parabola; its slope at
the target, x_t = 2 E / D, on the scale of the vl–vh step, is

    S = D + 4 · C · E / D,   D = KV_HI − KV_LO,   C = KV_HI − 2 KV_MID + KV_LO,   E = 8192 − KV_MID.

At every corner and N, K_vp at the lock point is 0.308 to 0.343 of S in Hz/V, and
K_vi 0.888 to 1.031 of it (run KL, `make kvp-lock`), where the secant spreads K_vp
over it from 0.185 to 0.425. S is proportional to the local K_vi/N, so the law
needs no N of its own. trim is the number of the seven thresholds T of
`rtl/trim_thresholds.svh` with S < T, taken without a division as
D² + 4·C·E < T·D (D > 0 once the band is accepted). One 18 × 18 multiplier,
registered on its inputs and its output, forms one product a cycle: D·D, C·E,
then T·D for the seven thresholds, each used two cycles after its operands are
chosen; so the arithmetic takes 11 cycles after the count at vh, and nothing
but the multiply lies between two registers. The routed timing is the flow's
(below). The thresholds come from
`trim_thresholds()` in `model/loopplan.py` through `rtl/make_trim_thresholds.py`;
`--check` compares the committed include with the model, and
`loopplan.trim_code` takes the same integers as the logic.

### Closing and wake

Closing from calibration and waking from standby are the same sequence. A running
ring is first stopped for 4 cycles with vm still forced, which with PRESET gives
vint at least 52 cycles (0.13 µs) at vm before the loop closes (R10). Then on one
reference edge ring_en, run, pfd_en and cpp_en rise together and frc goes off.
Eight cycles later, on one edge, iso falls and cpi_en rises, so the loop enters
through the proportional path (F2). A wake after the loop had closed (LOCK_WAIT
reached) skips the stop, since the ring is already off, and does not force
vint. A wake from a standby that cut into PRESET or CLOSE goes through PRESET
again, so vint is at vm when the loop closes (R17).

### Lock and loss

fdiv's rising edges are counted in 64-cycle windows of the reference while the
loop is closed. Lock is four consecutive windows with exactly 64 edges. In LOCKED
only, loss is either two consecutive windows off by one or more, or a running
difference of fdiv's count less the reference's, kept from the entry to LOCKED,
reaching ±2. A steady error of 0.5 % slips one count in 200 cycles, so windows
alone would never see two bad ones in a row, while the running difference reaches
2 after about 300 cycles (307 in run L1). A loss restarts the windows and clears
the count of good ones on the edge that leaves LOCKED (R33), so in manual mode
LOCK_WAIT takes four new good windows: before, the count still read 4 and the
state went back to LOCKED the next cycle, flickering with fdiv stopped.

### Crossing of the fdiv count (F5)

The Gray counter advances on fdiv's rising edge. Its value is taken on the
reference's falling edge into two flip-flops, half a period from any locked fdiv
edge, and converted back to binary after the second; the difference of successive
samples gives the edges of each reference cycle. A sample caught while the code
changes reads the old or the new value, so no count is lost, only moved by one
cycle. Four bits hold up to 15 edges a cycle, and fdiv stays below about 1.52 GHz
(3.8 a cycle) even in the top band of the ff_cold table with vint at the rail.
The fdiv counter is reset asynchronously. Its release is safe because fdiv is
parked while run is low, which it is from reset until the ring first starts.

### Standby

Writing standby moves every state from BAND_SEARCH on to STANDBY; one written
earlier is taken when BIAS_WAIT ends. In STANDBY the ring, divider, PFD and both
pumps are off, iso is high and frc off. Bias and the integral pump's op-amp stay on, so the
T-switches stay guarded, and band and trim are kept. Clearing standby wakes
through CLOSE when the loop had closed before the standby; through PRESET when
the standby cut into PRESET or CLOSE, or came before the first closing; and
through BAND_SEARCH when a calibration is due in auto mode (an N written in
standby, or a calibration interrupted by standby). So no wake closes the loop
on a vint that was not forced to vm after the last calibration (R17).

## Rules

These are the rules the reviews added; each names the bench group that checks it.

1. **Band search** (F7) as above: binary search at vm with 256-cycle counts, then
   the nearer of the two bands around the target. Groups `calibration`, `f7`.
2. **Kvco acceptance** (second review, case 2): by the extrapolated vint in the
   window, else the neighbour towards the target, else CAL_FAIL. A target that a
   band reaches inside the window must never end in CAL_FAIL. Groups
   `calibration`, `review2`, `cal_fail`, `f7`.
3. **Trim** from the slope counted at the target (R12) by the law's
   thresholds. Groups `calibration` (the code equals `trim_code()` of the
   three read counts), `f4` and `r12`.
4. **Close and wake** as above (F2, R10). Groups `close`, `r10`.
5. **LOCK_WAIT timeout** (second review, case 1; R18): 4096 cycles without lock
   make one timeout, a one-cycle event that sets the sticky timeout bit. In auto
   mode the logic also sets the loss bit and restarts BAND_SEARCH; in manual
   mode it holds the loop closed and waits another 4096 cycles. The third
   timeout in a row ends in CAL_FAIL, the loop held open at vm; LOCKED, a start
   or an accepted N write starts the tally again. Groups `review1`, `r18`.
6. **A new N recalibrates** (second review, case 4): in auto mode every accepted
   N write restarts BAND_SEARCH at once when running (CAL_FAIL included) and on
   wake when written in standby. In manual mode the new N goes straight to the
   divider. Groups `review4`, `review1`.
7. **Lock and loss** as above (F5, second review, case 5). Groups `f5`,
   `review5`.
8. **Standby** as above; a standby written in BAND_SEARCH, KVCO, PRESET or
   CLOSE wakes through the vm force (R17). Groups `standby`, `r17`.
9. **Registers**: bad N values and unknown or read-only addresses are refused and
   flagged, and nothing else changes. Group `bad_writes`.

In manual mode a loss sets the loss bit and returns to LOCK_WAIT. A start in any
state but RESET, BIAS_WAIT and STANDBY restarts the sequence at BAND_SEARCH
(auto) or PRESET (manual); in STANDBY a start is ignored. The mode is read when a
decision needs it (start, wake, timeout, loss, an N write); switching it never
restarts anything by itself.

## Verification

**cocotb bench** (`benches/logic.py`, the `logic` bench). Icarus runs
`pll_control` under `tests/logic/logic_bench.sv`, and `tests/logic/bench.py` drives
it cycle by cycle. Each reference cycle the bench reads the logic's levels right
after the rising edge, hands them to `model/plant.py` (the loop model
`model/loopsim.py` with the ring of a corner's band table, the pumps and filter at
the trim law's design values with the corner's passive spread, PFD reset 80 ps,
divider latency 50.4 ps, 0.5 nA of standby leakage, vint and vprop held within
the rails, the pumps' output range, R34), and places fdiv's rising
edges at the times the model returns. The ring starts at a random phase (seeded)
whenever it starts under a force, so every count has a random count phase. Some
cases replace the model's fdiv with forced edges: fixed offsets with Gaussian
jitter, or a fixed frequency ratio. Counts run at their real lengths. Expected
bands and codes come from `model/calib.py` on the same table. A case whose band
or trim differs from it, or whose model loop locks outside the window, is a
calibration miss. `tests/cases/logic_misses.txt` lists the misses the bench
expects, each with its reason; a miss not listed there counts in `failures`,
and so does a listed case that did not miss (R16). Wherever a band is chosen,
its 256-cycle count at vm must also lie at most one count farther from 256
than the model's band's, listed or not, so a wrong band choice fails the
bench. Every other check that fails counts in `failures`, and so does a
scenario that crashes, a band table or the miss list that is missing.

| Group | Cases |
|---|---|
| calibration | N = 6 to 10 on each of the five corners' band tables, chained by N writes: LOCKED, counts within one of the table's, trim = `trim_code()` of the counts, extrapolated vint in the window, model vint at lock in the window, no loss for four windows |
| close, r10 | every closing and wake: enables together, frc off, iso and cpi_en 8 cycles later; vm forced ≥ 40 cycles before CLOSE with the ring stopped first |
| cal_fail | tt table × 0.55 at N = 10 and × 2.0 at N = 6: CAL_FAIL, flagged, loop open at vm for 2000 cycles, a start leaves it |
| f4 | a linear ring with K_vi set so that dcount sits on or between thresholds, five seeds: trim equal to `trim_code()` of KV_LO, KV_MID and KV_HI as read back (R30), and within one code of `trim_code()` of the exact counts |
| r12 | a ring curved in vint (f ∝ 1 + 0.6 x + q x², x = vint − vm, q = −3, −2, +3, +3 /V²), f at vm 2 % above or below N·f_ref, four seeds: trim equal to `trim_code()` of the three counts read back (R30), and within one code of `trim_code()` of the exact counts (0, 4, 5, 0), where the vl–vh secant gives 2 |
| f5 | manual lock at N = 8; fdiv swept −200 to +200 ps and back in 1 ps steps with 3 ps rms jitter, then held at both ends: no loss; 1 % fast and slow: loss within four windows; in auto mode the loss restarts BAND_SEARCH |
| review5 | 0.5 % fast and slow: loss within 12 windows |
| standby | 10 µs standby: levels, band and trim kept, status; wake without a band search, relock |
| review1 | LOCKED at N = 6, standby, N = 10, wake: recalibrates and locks; a ring slowed in standby so the kept band falls 20 % short: timeout after 4096 cycles, recalibration; manual band 0 at N = 10: timeout flagged, loop held closed |
| review4 | N 9 → 10 and 10 → 9 while LOCKED and in standby |
| review2 | a ring with the plan's band spacing, target 0.09 V from vm in both neighbouring bands: accepted and locked |
| f7 | tt table scaled so the target sits between bands 22 and 23, 0.01 V inside and 0.01 V outside the window at band 0 and at band 31 |
| bad_writes | N = 5, 11, 0, 255; KV_MID; KV_LO; BAND in auto mode, all while LOCKED |
| r17 | standby written 300 cycles into BAND_SEARCH and into KVCO, two cycles into PRESET, in CLOSE with the ring stopped and after the start edge (auto), and in PRESET and CLOSE (manual), then a wake: LOCKED, vm forced at least 40 cycles before the start edge with the ring stopped first |
| r18 | fdiv 5 % fast whenever the logic is in LOCK_WAIT, auto and manual mode: CAL_FAIL after three waits, the loop held open at vm, CAL_FAIL and timeout flagged; in manual mode the timeout bit, cleared after the first timeout, stays clear 50 cycles later |
| r32 | fdiv forced at a fixed ratio for each band and force level, so every count is exact, and the model calibrated on a ring with the same counts: counts 8193 at vl and 8191 at vh in band 16 (the slower neighbour), and counts on the acceptance boundary at the window's top (7738, 8046) and bottom (8338, 8646): the same end state, the same bands counted in KVCO, band, trim and the three counts equal to the model's |
| r33 | manual lock at N = 8, then fdiv stopped 300 cycles in LOCKED: loss within 8 cycles, flagged; LOCKED entered once, 4 to 6 windows after fdiv returns |
| r34 | auto lock at N = 8 on the tt table, then the ring slowed over 10 µs until the band falls 3 % short of the target with vint and vprop at vdd: loss flagged and BAND_SEARCH, vint past the window's top and vprop within vdd at the loss; recalibrated to a faster band, the band-distance check on the slowed table, LOCKED for four windows |

**Reset test** (`tests/test_rtl_reset.py`, pytest). Icarus runs
`tests/logic/reset_bench.sv`: reset asserted by a falling edge and held 10
cycles, release; a start in manual mode with fdiv at 400 MHz (BIAS_WAIT,
PRESET, CLOSE, LOCK_WAIT, LOCKED), a standby and its wake (STANDBY, CLOSE,
LOCKED), then a start in auto mode with fdiv fixed 3.9 % fast, which counts
the same at vl, vm and vh, so the band and its neighbour are refused
(BAND_SEARCH, KVCO, CAL_FAIL): 58,733 cycles, every output and every read
address checked for X or Z each cycle, and every one of the ten states must
have been visited. The bench cannot see a flip-flop without a reset whose X a
later branch or the lock clears (R29), so a second check elaborates the RTL in
Yosys (`read_slang`, `proc`, `flatten`, `opt_dff`) and requires every cell with
a clock to be a flip-flop with an asynchronous reset on a signal: 62 cells,
358 bits, every one `$adff` (run Y2). Until 2026-12-23 the bench held reset_n at 0 from its
declaration, which is no edge, so the fdiv counter was never reset; its count
went unknown at the first fdiv edge (seen at cycle 431 with the present
stimulus); the old bench's 3,000 cycles saw no unknown output, which was not
looked into further. A copy whose LOCK_WAIT never takes its lock was
seen to fail the state check (0x37f). A second case applies
`tests/faults/logic_undriven_frc.patch` to a copy, which leaves frc unconnected,
and requires the bench to see unknown outputs on every cycle; a third applies
`tests/faults/logic_timeouts_no_reset.patch`, timeouts_q's reset removed, and
requires the structural check to name timeouts_q (a `$dffe` with no reset). On
that copy the bench alone passes (58,733 cycles, no unknown output, every
state; run Y2): a power-up value of 2 would send the first timeout to
CAL_FAIL.

**Planted faults**, each a `[[fault]]` of `signoff/hokku.toml` that the `logic_bench`
row must catch: `tests/faults/logic_loss_fast_only.patch`, the running
difference checked on its positive side only, caught in `f5` (1 % slow) and
`review5` (0.5 % slow); and `tests/faults/logic_band_compare_reversed.patch`,
the nearer-band compare turned round (R16). Both apply to the present RTL with
`git apply --check`; the first was made again on the lock detector of R33.

**The flow.** `python3 benches/flow.py` (the `flow` bench; by hand with
`--out FOLDER`) takes the logic through the kit's stock OpenROAD-flow-scripts
on asap7 with `flow/config.mk`: synthesis through Yosys's `read_slang` on the
slow Liberty, floorplan, placement, clock tree and routing, repaired at the
slow and the fast corner with 20 ps of hold margin, on two threads. It fails
on any latch cell in the synthesised netlist. `flow/timing.tcl` then reads the
routed design and its extracted parasitics (6_final.odb, 6_final.spef) with
one corner's Liberty at a time and `flow/constraint.sdc`, and the bench prints
the worst setup slack at the slow corner, the worst hold slack at the fast
corner and the detailed router's violation count. It fails with no figure on a
missing report or line, or on an unconstrained endpoint, one ("There is 1
unconstrained endpoint.") or more (R28); after its figures it fails on a
negative slack, judged on the slack as read at four digits before it is
rounded for print (−0.04 ps fails, where it printed −0.0000 ns and passed
`min = 0`).

The constraints (in ps, as the kit's Liberty): ref at 2,500 ps and fdiv at
818 ps as two clocks, 50 ps of uncertainty, and a 5 % derate (late × 1.05,
early × 0.95). 818 ps is the fastest fdiv the ring can give over N = 6: band
31 at ff_cold with vint and vprop at vdd, where the pumps' outputs end,
7.335 GHz (run FT; 7.166 GHz at the window's top, ring bench, run C5, which
the band search can probe; ff_hot gives 6.533 GHz there). It was 1,200 ps
before R31 and 837 ps at the window's top (FL3). The Gray count from fdiv into ref has
a data-path maximum of one fdiv period, 818 ps, and no hold check (F5, below); nothing
crosses from ref into fdiv. The register bus and the outputs have 500 ps of
the reference period outside, the inputs a BUFx2 driver, the outputs 2 fF.
reset_n is a false path: it asserts asynchronously, its release reaches ref
through the two-stage synchroniser, and the fdiv counter is released while
fdiv is parked. The flops of the crossing on ref's falling edge are timed
against that edge.

The layout fault (`tests/faults/flow_crossing_unconstrained.patch`, the
`flow_crossing_unconstrained` entry) leaves out the crossing's data-path
maximum, so the flow times the Gray count on the two clocks' closest edges.

**Synthesis alone.** `yosys -p 'read_slang rtl/*.sv; synth -top pll_control;
select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_* t:$sr; stat'` maps the logic
and fails on any latch; the assertion was seen to fail on a one-latch module.

## Results

- **L12**: `python3 benches/logic.py` on the tree of issue 22 (R28 to R34:
  the plant within the rails, the model's judgement in the logic's integers,
  the lock detector's restart, groups r32 to r34), 2026-12-25: `failures = 0`
  with the six listed misses of L7, every calibration's cycles to LOCKED as in
  L7; 288 s, 707 CPU seconds (`/usr/bin/time -v`) in three Icarus processes,
  against 225 s and 534 CPU seconds for the tree before (same machine, same
  day). r32's three cases take the model's steps; r33 leaves LOCKED 5 cycles
  after fdiv stops and is LOCKED again once, 282 cycles after it returns; r34
  loses lock after 3,491 cycles of drift (vint 0.700 V, vprop at most
  0.681 V), searches again and locks in band 26 (was 23) 27,027 cycles after
  the loss. The f7 case at vdd − 0.19 V now locks at 0.510 V (0.504 before).
- **L10**: `python3 benches/logic.py --scenario trim_f4 --scenario trim_r12`
  with the three counts read back (R30), 2026-12-25: `failures = 0`.
- **L11**: the same on a copy whose sequencer adds 2·C·E for 4·C·E,
  2026-12-25: `failures = 5`: every r12 case fails the exact check (trim 1, 3,
  3, 1 against the law's 0, 4, 5, 0 for the counts read back), and the
  +3 /V² case at 1.02 also the ideal's one code; f4's rings are linear, C is
  near 0, and they pass.
- **L12a**: `python3 benches/logic.py --scenario judgement_r32 --scenario
  relock_r33 --scenario drift_r34`, 2026-12-25: `failures = 0`, the figures
  of L12.
- **L13**: `relock_r33` on a copy with the lock detector before R33,
  2026-12-25: `failures = 1`: LOCKED entered 20 times, 19 of them while fdiv
  was stopped.
- **L14**: `drift_r34` on a copy whose plant has no output range
  (`out_range=None`), 2026-12-25: `failures = 2`: still LOCKED after 6,002
  cycles with vint at 0.700 V and vprop at 0.760 V, past vdd.
- **Y2**: `python3 -m pytest -q tests/test_rtl_reset.py`, 2026-12-25: 4
  passed; the structural check finds 62 flip-flop cells, 358 bits, each with
  an asynchronous reset; on the copy with
  `tests/faults/logic_timeouts_no_reset.patch` it names timeouts_q, while the
  reset bench on that copy passes (58,733 cycles, no unknown output, every
  state).
- **FL3**: `python3 benches/flow.py --out build/flow` on the tree of L12 with
  fdiv at 837 ps (R31), 2026-12-25: routed with 0 violations; setup slack
  +358.85 ps at the slow corner (the fdiv domain, `counter.count` to
  `counter.gray`; the crossing's data-path maximum keeps 685.83 ps of 837, the
  ref domain 394.10 ps, the reset's recovery 1,980.94 ps), hold +17.09 ps at
  the fast corner (ref to ref, beside 21.83 in fdiv); no unconstrained
  endpoint; 6,141 standard cells, 641.56 µm² of cells and 0.5379 mW in all,
  as the flow reports them; 668 s from synthesis to finish, 1,015 CPU seconds.
  No RTL change was needed for the shorter period.
- **FT**: a hand ring deck of band 31 at ff_cold and ff_hot
  (`decks/blocks.py`'s Ring, the model bench's deck, on the hand header of
  commit b30b657), 2026-12-25: at ff_cold 7.2647 GHz with vint at vdd and
  vprop at vdd/2, 7.3353 GHz with both at vdd, 7.1699 GHz at the window's top;
  at ff_hot 6.4704, 6.5330 and 6.3786 GHz.
- **FL4**: `python3 benches/flow.py --out build/h/flow818` with fdiv and the
  crossing's maximum at 818 ps (commit 093244c), 2026-12-25: routed with 0
  violations; setup slack +339.30 ps at the slow corner, hold +17.00 ps at
  the fast corner; no unconstrained endpoint; 6,141 standard cells,
  640.47 µm² of cells and 0.5200 mW in all, as the flow reports them; 550 s,
  879 CPU seconds. On commit b30b657 (837 ps) the same command gave FL3's
  figures again in 613 s and 958 CPU seconds (run FB2).
- **FLT1**: flow/timing.tcl at the slow corner on FL4's routed design with
  the constraints of a copy patched by
  `tests/faults/flow_crossing_unconstrained.patch` (made again on the 818 ps
  lines), 2026-12-25: worst setup slack −112.17 ps, OpenSTA finding no common
  period of the two clocks. The fault's whole flow run is signoff's (run C17).
- **FLF2**: the flow bench on a copy with
  `tests/faults/flow_crossing_unconstrained.patch` applied (made again on the
  837 ps lines), 2026-12-25: `setup_slack_ns = -0.10583`, the Gray count's
  bits timed from an fdiv edge at 93,744 ps to ref's falling edge 6 ps later
  (OpenSTA finds no common period of the two clocks), and the bench exits 1 on
  the negative slack; hold +16.92 ps and 0 violations as without the fault.
- **L15**: `python3 benches/logic.py --scenario lock_f5 --scenario relock_r33`
  on a copy with `tests/faults/logic_loss_fast_only.patch` as made again,
  2026-12-25: `failures = 3`: `f5` 1 % slow and `review5` 0.5 % slow stay
  LOCKED as in L2, and r33 loses lock 36 cycles after fdiv stops, not 5.
- **L16**: `python3 benches/logic.py --scenario calibration_tt --scenario
  band_edges_f7` on a copy with `tests/faults/logic_band_compare_reversed.patch`,
  2026-12-25: `failures = 10`, the cases of L6.
- **L7**: `signoff sim signoff/hokku.toml logic --corner tt` (which runs
  `python3 benches/logic.py`) on the five band tables in `tests/cases/`,
  2026-12-23, on the RTL with the count at vm and the trim arithmetic (R12)
  and the trim steps of 1.15, on the `r12` group's four cases and the
  multiplier registered on both sides: 362 s in three Icarus processes beside
  the loop bench. The tables and the miss list
  below are this run's.
  **L4** is the same on the RTL before R12, with the R17 and R18 fixes.
- **L8**: `python3 benches/logic.py --scenario trim_r12` on a copy whose
  sequencer leaves out the step that adds 4·C·E, so that the code follows the
  vl–vh secant, 2026-12-23: `failures = 4`, every `r12` case (trim 2 against
  the slope's 0, 4, 5 and 0). An earlier form of the group, three cases
  chosen on the 1.10 steps, failed only one of three on the 1.15 steps, so
  the cases were chosen again where the two codes lie two or more apart.
- **L5**: `python3 benches/logic.py --scenario standby_r17 --scenario
  timeouts_r18` on a copy with the sequencer of commit a731984, before the
  fixes, 2026-12-23: five of the seven `r17` cases fail ("vm forced 0 cycles
  before the start edge": the wake from PRESET or CLOSE went straight to the
  start edge), and both `r18` cases fail (auto mode retried for 282,288 cycles
  with no CAL_FAIL; in manual mode the timeout bit, once cleared, was set again
  at once and the logic never left LOCK_WAIT).
- **L6**: `python3 benches/logic.py --scenario calibration_tt --scenario
  band_edges_f7` on a copy with `tests/faults/logic_band_compare_reversed.patch`
  applied, 2026-12-23: `failures = 10`: N = 6, 7, 8 and 10 at tt and review
  case 2 keep the farther band, 1.1 to 8.4 counts farther from 256 than the
  model's band, and none of those misses is listed.
- **L2**: `python3 benches/logic.py` on a copy of the project with
  `tests/faults/logic_loss_fast_only.patch` applied, 2026-12-21.
- **Y1**: the Yosys command above, 2026-12-21.
- **FL1**: the flow as above on the RTL with the judgement in one cycle
  (`python3 benches/flow.py --out /work/runs/flow1`, 2026-12-23, ended in
  global placement): 5,153 cells after synthesis, and OpenSTA on the
  synthesised netlist with the SS Liberty and the constraints gave −524.7 ps
  at `control.frc[1]`, from `kv_low` through the acceptance's adders and the
  next state, about 100 cells deep. The judgement was then pipelined.
- **FL2**: `python3 benches/flow.py --out /work/runs/flow2`, 2026-12-23, on
  the pipelined judgement, at low priority beside run C10: routed with 0
  violations; setup slack +391.0 ps at the slow corner (the multiplier,
  `mul_b_q` to `product_q`; the crossing's data-path maximum keeps 1,053 ps,
  the fdiv domain 722 ps, the reset's recovery 1,882 ps), hold +18.6 ps at
  the fast corner (ref to ref, beside 20.4 in fdiv); 6,237
  standard cells, 651.33 µm² of cells and 0.5375 mW in all, as the flow
  reports them (`6_report.json`); 1,831 s from synthesis to finish, most of it
  waiting for the CPU.
- **FLF**: the flow bench on a copy with
  `tests/faults/flow_crossing_unconstrained.patch` applied, 2026-12-23:
  `setup_slack_ns = -0.0579`, so `logic_setup` fails; hold +17.4 ps and 0
  violations as without the fault.
- **L9**: `python3 benches/logic.py` on the pipelined judgement, 2026-12-23,
  at low priority beside run C10: `failures = 0`, the six listed misses of
  run L7 (calibration 2, f7 3, review4 1).

Calibration at every corner (L7). S is the slope counted at the target. Every
case took its first band and locked at the first chance, four windows after
LOCK_WAIT began: 27,028 cycles (67.6 µs) from an N write to LOCKED, 27,430
from start. The band tables of `tests/cases/` hold no point at vm (the ring
bench's table has 0.20 V, vl, vh and vdd − 0.20 V), so the plant is linear
between vl and vh there and S equals dcount within the counts' steps; the
curvature is exercised by group `r12`, and the model bench's calibration
takes its three counts from the ring itself.

| Corner | N = 6 band, trim | 7 | 8 | 9 | 10 | S range |
|---|---|---|---|---|---|---|
| tt | 16, 2 | 20, 2 | 23, 2 | 24, 2 (miss) | 26, 2 | 794–818 |
| ss_hot | 24, 2 | 27, 2 | 28, 2 | 29, 2 | 31, 2 | 744–812 |
| ss_cold | 23, 0 | 25, 0 | 27, 0 | 28, 0 | 30, 0 | 1049–1108 |
| ff_cold | 2, 3 | 8, 3 | 13, 3 | 16, 3 | 19, 3 (miss) | 698–712 |
| ff_hot | 6, 4 | 12, 4 | 16, 4 | 19, 4 | 22, 4 | 557–578 |

| Group | Cases | Failed checks | Calibration misses (L7) |
|---|---|---|---|
| calibration | 25 and the five tables' presence | 0 | 2: tt N = 9 takes band 24 and ff_cold N = 10 band 19, `model/calib.py` bands 25 and 20 |
| close, r10 | 35, 41 closings | 0 | 0 |
| cal_fail | 2 | 0 | 0 |
| f4, r12 | 5, 3 | 0 | 0 |
| f5, review5 | 5, 2 | 0 | 0 |
| standby, review1, review4 | 2, 4, 26 | 0 | 0, 0, 1 |
| review2 | 1 | 0 | 0 |
| f7 | 5 | 0 | 3 |
| r17, r18 | 7, 2 | 0 | 0 |
| bad_writes | 7 | 0 | 0 |

L7 prints `failures = 0`. The six misses are the ones `tests/cases/logic_misses.txt`
lists, and each chosen band passes the band-distance check:

- tt, N = 9 (and review4's wake from 10 to 9 at N = 9), and ff_cold, N = 10:
  the two bands around the target lie 6.34 and 5.48 counts (tt) and 6.22 and
  6.28 counts (ff_cold) from 256 at vm, and a count of 256 cycles, ±1 by its
  random phase, picks the other band than the model's exact count. Both bands
  hold the target in the window.
- f7 between bands 22 and 23: the target sits midway by construction.
- f7, 0.01 V outside the window at band 31: the vint extrapolated from the vl
  and vh counts (0.460 V) lies inside the window, so the rule accepts the band
  as `model/calib.py` does, and the model's loop then locks at 0.507 V, where
  the table bends away from the line through vl and vh. This is the accuracy of
  rule 2, not a fault of the logic.
- f7, band 0 reaching the target 0.01 V inside the window (0.21 V): the table
  bends below vl, so the line through the vl and vh counts puts the target
  below the window, and the model and the logic both end in CAL_FAIL, against
  rule 2's "never CAL_FAIL for a target a band reaches inside the window".
  Also rule 2's accuracy. The count at vm is now taken for the trim, but the
  acceptance still judges on the line through the vl and vh counts; judging
  on the curve through the three counts could decide this case (not built).

L2 prints `failures = 2`: `f5` 1 % slow and `review5` 0.5 % slow stay LOCKED.

Y1 maps the logic to 2,224 generic cells, 176 of them flip-flops (8 on the
reference's falling edge), with no latch. The logic driving the transistor
loop has not been run; the ORFS flow on ASAP7 is runs FL2 and FL3.
