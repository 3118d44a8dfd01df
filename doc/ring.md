# Ring oscillator and phase buffers

This note covers `analog/ring.sp`, `analog/phase_buf.sp`, `analog/phase_side.sp`
and the block `phase_out` in `analog/pll.sp`, which holds the ring, its 24 line
drivers, the eight 40 fF
phase lines and the divider tap with its seven dummies. The ring and phases
benches instantiate `phase_out` itself, so they measure the circuit the `pll`
contains.

## Design

The core is a four-stage pseudo-differential ring of eight nodes r0..r7. Node
r(k) is driven by a main inverter from r(k+3) and held against r(k+4) by a latch
half of half its size, so r(k+1) lags r(k) by T/8. Every core device is slvt at
L_min: slvt gives the most drive for a given gate swing, and the delay's
sensitivity to a 10 mV offset falls with overdrive (at full gate drive the
current moves 1.9 % for 10 mV in slvt, 2.3 % in lvt, 3.0 % in rvt; hand DC
sweep at tt, 2026-12-21).

The core sits between two shared rails. The tail `vn` is a fixed rvt device at
vdd in parallel with the integral device on vint and the proportional device on
vprop, a 1/3 copy of it (M = 3, so K_vp = K_vi/3 by ratio). A replica of the tail
feeds a PMOS diode, and the head `vp` is twice the diode, so the tail sets the
current. The fixed share keeps the core swing wide (about 0.08 to 0.63 V at tt,
3.2 GHz, hand deck) while vint still tunes the ring. Tail,
replica and head are at 2 L_min. Each core node carries the 5-bit bank, binary
units behind PMOS switches to vdd; a bit at 0 connects its capacitor,
so the band code raises the frequency.

The ring's outputs p0..p7 are not core nodes. Each p(k) is driven by three
inverters on full rails from r(k+3), r(k+4) and r(k+5), which are centred on the
complement of r(k), so p(k) follows r(k); p(k) and p(k+4) share a weak latch
(without it the spacing rose from 4.76 to 5.53 ps, hand runs at tt, 20 seeds).
Each line ph(k) is driven by three inverting buffers from p(k+3), p(k+4) and
p(k+5): `phase_buf` (30:24 fins) from the centre output and `phase_side` (half
of it) from each side, so the line's edge is the 1:2:1 average of three
outputs and follows p(k). Every line edge passes one N and one P after the
core (the output stage and the line stage each invert once), so a change of the
P:N ratio with corner moves the two stages' edges in opposite senses. The
staggered drivers still fight over the 45-degree stagger between adjacent
outputs; with the side drivers at half the centre's size the lines' nominal
mean duty moved by 0.76 % over the five corners in hand runs (1.9 % with three
equal two-stage buffers, the earlier design, and 0.95 to 1.45 % with three
equal one-stage drivers). On the phases bench the mean over the 50 draws spans
49.05 % (ss_hot) to 50.03 % (ff_cold), against 48.9 to 50.8 % before (runs Q2
and C5). The pull-ups of the line drivers are lvt: they stand
off with the full supply across them in standby, where slvt leaks about 35 nA a
fin at ff_hot.

Why not "both edges from rising edges" (review finding R20): a line's rising
crossing of vdd/2 is made by a pull-up and its falling crossing by a
pull-down, whatever starts them. A line stage that takes its rise from p(k)
rising and its fall from p(k+4) rising reaches the line's rise through an even
number of inversions and its fall through an odd number, so the two paths
differ by one stage and the duty by that stage's delay over T, which moves with
corner. The ring's symmetry makes the eight lines' duties equal (and the
rise-to-rise distance of a complementary pair exactly T/2), not 50 %. What sets
the mean near 50 % here is the balance of one N and one P on each edge after
the core, and the core's own crossing at its swing's centre.

### Stopping and restart

With en low every core node is held at 0 V: r0..r3 by hold devices on `enb`,
r4..r7 by hold devices on `enb2`, two small inverters later. The replica branch
is cut by a series switch on en and `vpc` is pulled to vdd, so the head is off
and no core pull-up can fight a hold device; with every gate low the core's
NMOS devices are off, so the tail carries no current either. Every output p(k)
then sits at vdd (all three taps agree), the output latch's NMOS halves sit on
a footer that en cuts, and every line sits at 0 V, line 0 into the divider's
tap; no device fights another. What remains is leakage: 0.31 uW at tt and
6.80 uW at ff_hot (ring bench, runs R2), mostly the off slvt pull-downs of the
24 output taps.

With en high, r0..r3 are let go first and rise while r4..r7 are still held, so
the ring restarts from r0..r3 high and r4..r7 low, one defined state, every time
and at every band; the first edges are r0 falling and r4 rising, as before.
The ring bench starts every band of every corner from this state. On the model
bench at tt (run MR, `signoff sim signoff/hokku.toml model --corner tt --out
build/model_tt`, 2026-12-24) the first fdiv edge lands -28.4, +26.6 and
+56.9 ps from its ref edge at N = 6, 8 and 10 (-22.2, +21.4 and +44.4 ps with
the earlier stop, run C5): letting r4..r7 go two inverters later and turning
the head on from off cost about 6 to 12 ps of start; relock_cycles 16 (12, 13
and 16 at N = 6, 8, 10; 15 before), jitter_ps 1.999 (1.860 before), the ring
alone -82.7 dBc/Hz at 1 MHz (-82.9 before).

## Ports

The ports and their order are those of the first design.

| Port | Meaning |
|---|---|
| vint, vprop | integral and proportional control, window 0.20 V to vdd - 0.20 V |
| en | high runs the ring; low stops it in the state above |
| b4..b0 | band, b = 16·b4 + ... + b0, b = 0 slowest |
| p0..p7 | phases, p(k+1) lags p(k) by T/8, p4 = not p0 |

`phase_buf` keeps `in out vdd vss` and is now one inverter (the line's centre
driver); `phase_side`, with the same ports, is the side driver. Each line has
one `phase_buf` and two `phase_side`.

## Budgets and measured figures

| | Budget (architecture) | Measured | Run |
|---|---|---|---|
| ring power, tt, 3.2 GHz | 2.5 mW | 0.98 mW | P2 |
| 24 line drivers, lines and 8 taps, tt, 3.2 GHz | 1.5 mW | 1.47 mW | P2 |
| stopped ring, line drivers, lines and taps (en low), every corner | 10 uW | 0.06 (ss_cold) to 6.80 (ff_hot) uW | R2-corner |
| K_vi/f over bands and corners | 0.5 to 1.2 /V | 0.39 (ff_hot) to 0.86 (ss_cold) /V | R2-corner |
| tt span | about 1.5 to 6.0 GHz | 1.30 to 5.76 GHz | R2-tt |

Row 1 and the standby figure (ring bench, runs R2-corner, `signoff sim
signoff/hokku.toml ring --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out
build/fin_ring`, 2026-12-24) and rows 3 and 4 (phases bench, runs Q2-corner,
`signoff sim signoff/hokku.toml phases --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
-j 1 --out build/fin_ph`, 2026-12-24, 50 seeds at 10 mV):

| Corner | f_low (GHz) | f_high (GHz) | overlap (%) | K_vi/f (/V) | standby (uW) | setting at 3.2 GHz | spacing (ps) | duty (%) | mean duty (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.297 | 5.760 | 50.1 | 0.58 to 0.60 | 0.305 | band 23, vint 0.337 V | 4.95 | 47.82 to 52.22 | 49.88 to 50.05 |
| ss_hot | 0.798 | 4.321 | 35.1 | 0.58 to 0.62 | 2.814 | band 28, vint 0.337 V | 5.65 | 46.66 to 51.55 | 48.98 to 49.13 |
| ss_cold | 0.850 | 4.869 | 47.7 | 0.81 to 0.86 | 0.056 | band 27, vint 0.349 V | 5.69 | 47.19 to 51.94 | 49.44 to 49.59 |
| ff_hot | 1.888 | 6.284 | 50.4 | 0.39 to 0.40 | 6.796 | band 16, vint 0.352 V | 4.54 | 47.87 to 52.17 | 49.89 to 50.07 |
| ff_cold | 2.056 | 7.068 | 57.5 | 0.49 to 0.51 | 0.169 | band 13, vint 0.381 V | 4.42 | 48.03 to 52.06 | 49.92 to 50.10 |

Row 1 is met at every corner with the new stop. Rows 3 and 4 are not met:
the spacing holds at tt, ff_hot and ff_cold only (the slow corners read 5.65
and 5.69 ps, against 5.40 and 5.73 before), and the duty cycle misses at every
corner but by less (46.66 to 52.22 %, against 46.24 to 53.33 %). The mean duty
now sits within 0.1 % of 50 % at tt and the fast corners and 0.5 to 0.9 % low
at the slow ones; the duty sigma is 0.53 to 0.81 %, so three sigma alone is
1.6 to 2.4 %, and the row's 2 % leaves nothing for the mean. The per-pair
spacing sigma is 1.0 to 1.9 ps, the largest on pair 0-1 at every corner (the same draws at each corner); the mean spacing errors stay below 0.35 ps, so the tap and its dummies add no visible skew.
Split by group at tt (hand runs, 20 seeds, the mismatch on one group only), the
core's main inverters carry the largest share of both (0.63 to 1.01 ps a pair,
0.43 to 0.49 % of duty), then the line drivers and the output taps; the
starved core's main devices set the floor, and only averaging more of them per
edge (a second ring, coupled node to node) would move it (doc: failure notes,
ring 18 to 23).

The standby figure is the supply power of `phase_out` alone, on its own supply,
with en low, after 3 ns from zero node voltages, at band 0 with vint 0.20 V
and at band 31 with vint vdd - 0.20 V, the larger of the two; the divider is
on the bench's supply with run low. It is the same at a 5 ps as at a 10 ps
largest step (6.5789 against 6.5787 uW at ff_hot, band 0, hand run). The bench
fails when it exceeds 10 uW, when a ring output or line sits more than 5 % of
vdd from a rail, or when the supply has not settled; on the earlier ring it
read 2,393 and 2,518 uW with p0, p3, p4, p7 and lines 0, 3, 4, 7 off the rails
(hand run of the new check on that ring, tt).

Power P2 is a hand deck at tt, band 23, vint 0.337 V, 3.20 GHz, the ring and
the line stage (drivers, lines, taps) of `phase_out` on separate supplies, over
six periods from the fifth (0.9797 / 1.4711 mW at a 4.9 ps step, 0.9806 /
1.4729 at 2.4 ps), 2026-12-24; the earlier design's P1 read 1.02 and 1.52 mW.

## Known limits

- Rows 3 and 4 are missed (above). The duty's mean is 0.5 to 0.9 % low at the
  slow corners because it follows where the starved core's swing sits against
  the output taps' thresholds (about -0.9 % for 50 mV more vint at ss_hot,
  phases bench's search runs), and its sigma is set mostly by the core's main
  inverters.
- Standby leakage is set by the 24 output taps' off slvt pull-downs (8 fins
  each) and the lines' lvt pull-ups; 6.8 uW at ff_hot leaves 3.2 uW to the
  10 uW limit.
- K_vi/f spans 0.39 to 0.86 /V over the corners (2.2x), more than the trim's
  1.95x range; ff_hot sits below the plan's 0.5 /V. The replica's series
  switch lowered the frequency at a given band and vint by about 1.4 %.
- The restart offset at N = 10 reads +56.9 ps at tt (run MR), over the plan's
  50 ps; the slow corners read more before this change (up to +111.3 ps at
  ss_hot, run C5) and were not rerun here. The stretch row drift_hold reads
  -26.6 % at tt (-18.2 % in run C5).

## Bench cost

Both benches log their ngspice core-seconds (runs R2 and Q2 of 2026-12-24, on a
shared 8-core machine). The ring bench took 318 (tt), 651 (ss_hot), 451
(ss_cold), 291 (ff_hot) and 243 (ff_cold) core-seconds, the standby deck (one
process, a few seconds) included. The phases bench took 239 (tt), 291
(ss_hot), 274 (ss_cold), 256 (ff_hot) and 262 (ff_cold), of which the band and
vint search is 30 to 55.
