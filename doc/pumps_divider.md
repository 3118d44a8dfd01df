# Pumps, bias, PFD, loop filter and divider

This note covers the blocks around the ring: the PFD, the two charge pumps,
the loop filter, the bias and the feedback divider. It gives their topology,
their budgets and the figures measured on them, each with its run. Device
sizes and their reasons stand beside the devices in `analog/`.

## Runs named here

| Run | Command (from the project root) | Date |
|---|---|---|
| P1 | `signoff sim signoff/hokku.toml pfdcp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/pumps/pfdcp_all1 -j 2`, trim ratio 1.10, the first bias OTA | 2026-12-21 |
| P3 | the same at the five corners with `--out build/pumps/pfdcp_all3 -j 1`, the blocks as committed | 2026-12-22 |
| S2 | `signoff sim signoff/hokku.toml prescaler --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/pumps/prescaler_all2 -j 1`, counters with keepers | 2026-12-22 |
| D2 | `signoff sim signoff/hokku.toml divider --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/pumps/divider_all2 -j 1`, counters with keepers | 2026-12-22 |
| H1 | hand decks (scratch, not kept): the standby droop, below | 2026-12-22 |
| C9 | `bash .ci/run` on a clean clone of commit a92bb0f (`doc/runs.md`): its pfdcp bench at the five corners, trim steps of 1.15 | 2026-12-23 |
| P6 | `signoff sim signoff/hokku.toml pfdcp --corner tt`, trim steps of 1.15 | 2026-12-23 |
| PF1 | `signoff sim signoff/hokku.toml pfdcp --corner tt --out build/p28/pf_tt`, trim steps drawn for 1.24 on a 43-fin base (issue 28) | 2026-12-25 |
| H2 | hand decks (scratch, not kept): the divider through the tap at other clocks | 2026-12-22 |
| P7 | `signoff sim signoff/hokku.toml pfdcp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/pb5`, each pump on the real loop filter, the PFD's AOI21 reset, cp_int's hold-loop zero | 2026-12-24 |
| H3 | hand deck (scratch): the pumps' charge against the width of an up or dn pulse, ss_hot and ss_cold, 1 ps step | 2026-12-24 |
| H4 | hand runs of the model bench's PFD deck (`decks/blocks.py` `pfd_run`) at the five corners, each reset tried | 2026-12-24 |
| H5 | hand decks (scratch): cp_int's hold loop broken at the OTA's hold gate (AC), and its output noise at vl and vh (`decks/block_noise.py` `hold_peaks`) | 2026-12-24 |
| H6 | pfdcp at ss_cold as in P7 but with the old PFD (a scratch copy of the tree) | 2026-12-24 |
| H7 | pfdcp at tt as in P7, its transients at a 1 ps step | 2026-12-24 |
| M7 | `signoff sim signoff/hokku.toml model --corner tt --out build/model_tt` | 2026-12-24 |
| P8 | `signoff sim signoff/hokku.toml pfdcp --corner ss_hot,ss_cold --at wire_scale=2 -j 2 --out build/pb_x2` | 2026-12-24 |
| M8, M9 | as M7 at ss_cold and at ff_hot (`--out build/model_ss_cold`, `build/model_ff_hot`) | 2026-12-24 |
| MT | `signoff sim signoff/hokku.toml model --corner tt` on commit 6266859: rows 5 to 7 and the hold check without the zero | 2026-12-24 |
| P10 | as P9 at ss_hot and ss_cold with `--at wire_scale=2`: static phase error +2.14 and +1.95 ps, shortest pulse 77.5 and 72.2 ps | 2026-12-24 |
| P9 | `signoff sim signoff/hokku.toml pfdcp` at the five corners on commit 6266859 (the pump branch as it entered the tree: no hold zero) | 2026-12-24 |
| H8 | hand decks (scratch): cp_int's hold loop broken at the gates on vbp (AC), and its output noise at vl and vh (`decks/block_noise.py` `hold_peaks`), Cff 1 pF and the 3-fin tail | 2026-12-24 |
| X1, X2 | `python3 benches/model.py --stage view --corner ff_cold` (ff_hot), part (b) alone, block runs one at a time | 2026-12-24 |
| P11 | `signoff sim signoff/hokku.toml pfdcp --corner ss_cold,ff_hot -j 2 --out build/pf`, Cff in cp_int | 2026-12-24 |
| M10, M11 | `python3 benches/model.py --stage model --corner tt` (ss_cold) by hand, block runs one at a time | 2026-12-24 |
| H9 | P11's ss_cold deck at a 1 ps step | 2026-12-24 |

Run times are ngspice seconds a corner on one core while other helpers'
simulations shared the machine.

## PFD

Two precharge-type TSPC flip-flops (D = 1) count the rising edges of ref and
fb. When both are high, one AOI21 (qu·qd + not en) and one inverter a flop
reset them. The shortest pulse is what the pumps need to turn on at ss_hot,
and no shorter, so there is no dead zone (R4 of issue 16, below). The clock gates (NAND with `en`, then an inverter) are the same on both
inputs, so they add no skew between ref and fb. With `en` low both clocks are
held low and the AOI's third input holds the reset, so up = dn = 0 (F2). Weak keepers (one fin at
2 L_min) hold the dynamic nodes through the 1.25 ns half period at ff_hot.

The up flip-flop's reset passes one always-on transmission gate, so up ends a
few picoseconds after dn. Without it the pumps gave a net dn charge of about
0.09 fC a cycle at zero phase error, a static phase error of +4.8 ps at tt and
+6.4 ps at ss_hot (first pfdcp runs, `doc/failures.md`).

### Shortest pulse (issue 16)

The reset path sets the shortest pulse. It must cover the pumps' turn-on;
more only adds the pumps' noise, which counts with the pulse's duty
(`doc/noise.md`). Hand deck H3 drove both pumps at code 4, outputs held at
vdd/2, with up and dn pulses of 5 to 200 ps through inverters sized as the
PFD's output stage, and compared each pulse's charge with the line through
the pulses of 100 ps and more. The charge is within 5 % of its line from
these widths (measured at vdd/2 on the pump's up or dn input):

| Corner | cp_int up | cp_int dn | cp_prop up | cp_prop dn |
|---|---|---|---|---|
| ss_hot | 25 ps | about 50 ps (0.93 of the line at 42 ps, 0.95 at 52) | about 28 ps | about 22 ps |
| ss_cold | 25 ps | about 50 ps (0.93 at 42 ps, 0.95 at 52) | about 25 ps | about 27 ps |

cp_int's dn side sets the need, about 50 ps at the slow corners. The first
PFD reset through a NAND2, a NAND2 with en and four inverters (two of them at
2 L_min): 106 to 115 ps at ss_hot. Without the two long inverters it gave
75 ps (hand run H4); with one AOI21 and one inverter a flop, 54 ps.

| Corner | shortest up / dn pulse, pfdcp (ps) | lagging pulse, least / mean, model bench's PFD run (ps) | dead zone (ps) | static phase error (ps) | power (µW) |
|---|---|---|---|---|---|
| tt | 42.8 / 40.7 | 39.5 / 41.4 | 0 | +1.10 | 3.9 |
| ss_hot | 58.4 / 55.8 | 53.8 / 56.4 | 0 | +1.34 | 3.3 |
| ss_cold | 54.4 / 50.9 | 49.1 / 52.0 | 0 | +1.19 | 3.2 |
| ff_cold | 33.4 / 31.9 | 31.3 / 32.5 | 0 | +0.75 | 4.8 |
| ff_hot | 36.5 / 35.4 | 34.3 / 35.8 | 0 | +0.53 | 5.0 |

Runs P9 (pfdcp, the static phase error and the pulses; run P7 on the pump branch with cp_int's hold zero gave the same pulses and +0.32 to +1.17 ps) and hand runs H4 (the model bench's PFD deck, fb − ref from
−16 to +16 ps in steps of 4). The lagging pulse shortens by 2 to 3 ps as the
offset grows from 0 to 16 ps (the AOI's two inputs switch together near
zero), so w_up − w_dn grows 1.08 to 1.10 times as fast as the offset
(`pfd_gain`; 1.01 with the old reset). The charge tells the same story from
the other side: in pfdcp the slope of cp_int's net charge against the offset
is 0.82 (ss_cold) to 0.95 (ff_hot) of I_i, 0.89 at tt and 0.91 at ss_hot.
The old PFD in the same bench gave 0.86 at ss_cold (hand run H6), so the
shorter pulse took 4 % of it there.

The static phase error is the fb − ref offset at which cp_int's net charge a
cycle is zero, interpolated between offsets of −4 and +4 ps. Since issue 16
pfdcp loads each pump with the real `loop_filter` (cp_int through the closed
iso switch onto C_i, cp_prop onto R_p ‖ C_p to the bias's vpb) and nothing
holds vint: the charge is C_i times vint's rise over eight cycles, read
halfway between reference edges. The stretch row asks ±5 ps; the old PFD in
this bench gave −5.29 ps at ss_cold (H6), against −5.08 in run C9 with vint
held by a source. At a 1 ps step the tt run gives +1.03 ps against +1.02 at
2 ps, and the same pulses within 0.1 ps (hand run H7).
With the wire loads doubled (`--at wire_scale=2`, run P8) the static phase
error is +1.88 ps at ss_hot and +1.91 ps at ss_cold (−5.80 and −5.81 before,
run X3) and the shortest pulse grows to 73 and 67 ps.

## Charge pumps

Both pumps use drain-steered sources: every source conducts all the time,
into `out` while up (or dn) is high and into a dump node otherwise, so a
source never leaves saturation and switching moves little charge.

- `cp_int` dumps into `hold`. A replica branch (half the base sources and a
  copy of each on-switch) meets at `hold`, and an OTA (slvt NMOS pair,
  compensated at its output vbp) sets the PMOS gate so that `hold` equals
  vint, sensed by gates only. Up and dn then see equal drain voltages at
  `out`. With `en` low both sources steer into `hold` and a transmission gate
  parks `out` on `hold`, while the OTA stays on and keeps `hold` at vint (F3).
  The hold loop (below) has its zero from Cff, a capacitor from hold to vbp.
- `cp_prop` dumps into node x, which a self-biased inverter and 0.5 pF hold
  near vdd/2, where `out` (vprop, near vpb) sits. With `en` low its reference
  mirror is opened and both gate nets go to their rails.

### Trim

One 3-bit code sets both pumps: I = I0 · 1.23^code (R5, R12, R41). Each pump
has a 43-fin base and seven thermometer segments, switched in their drains by
one device each, gated by a static decode s_k = (code ≥ k). The segments are
the same in both pumps, so I_i/I_p is fixed over the codes by fin count (F1).
cp_prop's segment switches grow with their segments (6 fins a dn switch and
8 an up switch for every 11 segment fins), so each drops about as much; cp_int's
are 3 fins up to segment 4 and 4, 5 and 6 fins for segments 5 to 7.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| segment fins | base 43 | 10 | 13 | 16 | 20 | 24 | 30 | 38 |
| cumulative fins | 43 | 53 | 66 | 82 | 102 | 126 | 156 | 194 |
| 43 · 1.24^code | 43 | 53.3 | 66.1 | 82.0 | 101.7 | 126.1 | 156.3 | 193.8 |
| I_p at tt (µA), run PF1 | 81.58 | 100.04 | 123.89 | 153.02 | 189.00 | 231.45 | 283.28 | 346.53 |
| I_p/I_i at tt, run PF1 | 10.55 | 10.52 | 10.49 | 10.46 | 10.42 | 10.37 | 10.29 | 10.18 |

The segments are drawn for 1.24 a step; at tt they measure 1.223 to 1.238,
4.248 from code 0 to code 7 (run PF1, `signoff sim signoff/hokku.toml pfdcp
--corner tt --out build/p28/pf_tt`, 2026-12-25), so the law takes
R_TRIM = 1.23 and G_P = I_p0·R_p/vdd = 0.5827 (`model/loopplan.py`).

The ratio was 1.10 (a range of 1.95) until the trim law took K_vp at the lock
point (`doc/failures.md`, the loop rows, 5), then 1.15 on a 60-fin base (a
range of 2.66, run C9) until issue 28. On the ring with the gated bank the
ideal codes of the bands the calibration can choose reach from 3.07 steps of
1.15 below the old code 0 (ss_cold) to 9.16 above it (ff_hot at 2×), 12.2
steps in all (runs TR1 and TR2, `doc/model.md`, the trim's reach), so the
base went down by 2.35 old steps (43 fins) and the step up to 1.23.

### Later change of the reference diodes

After runs P1 and P3, the loop rows' third attempt (`doc/failures.md`, the
loop rows) took cp_prop's reference diode from 7 to 5 fins and cp_int's from
51 to 57, so I_p0 is 113 µA at tt and I_p/I_i is 10.5. The tables below
are run C9's, after that change and after the trim steps went to 1.15.

### cp_int's hold loop (R21)

The OTA integrates on Ccomp (1 pF at vbp) and the replica's current
integrates on C_hold (0.2 pF at hold): two integrators. Without a zero the
loop crossed at 18 to 19 MHz at tt with pumps on (7 degrees of margin) and
at 38 to 40 MHz with pumps off (13 degrees), and cp_int's output noise with
up and dn on peaked at 19 MHz about 100 times over its floor (+20.45 dB at
vl, +20.83 dB at vh by the check below, hand deck H8 on the tree before
this change).

Cff, 1 pF from hold to vbp, is the loop's zero: a proportional path beside
the OTA, so that vbp = v_hold (gm_ota + s Cff) / (s (Ccomp + Cff)). Above
gm_ota / (2π Cff), under 2 MHz at tt (84 degrees at a 17 MHz crossover put it
there), the loop is one integrator,
gm_replica Cff / ((Ccomp + Cff) C_hold). The OTA's tail went from 6 to 3
fins (about 0.5 µA), which halves gm_ota and puts the zero an octave lower,
a decade under the crossover. C_hold stays straight on vss, so hold keeps
its 0.2 pF at the pulse edges, where it absorbs the charge a one-sided pulse
dumps; the OTA's noise above the crossover still falls on Ccomp + Cff, as
no resistor stands in the path. The loop, broken at the gates on vbp (the
replica's and the sources'), which every path from hold back to hold
crosses (hand decks H8):

| Corner | pumps on: crossover at vl / vh (MHz) | margin (deg) | pumps off: crossover (MHz) | margin (deg) |
|---|---|---|---|---|
| tt | 16.8 / 17.8 | 84.0 / 83.8 | 75.2 / 79.7 | 90 / 90 |
| ss_hot | 8.9 / 9.5 | 85.0 / 84.7 | 39.9 / 42.3 | 91 / 91 |
| ss_cold | 11.9 / 12.6 | 83.6 / 83.3 | 53.2 / 56.4 | 90 / 90 |
| ff_cold | 29.9 / 31.7 | 83.9 / 83.8 | 133.8 / 141.7 | 90 / 90 |
| ff_hot | 22.4 / 23.8 | 85.1 / 84.9 | 100.3 / 106.3 | 91 / 91 |

Tried first (the notes of issue 16, for `doc/failures.md`): a resistor in
series with Ccomp, the review's fix, let the OTA's own noise reach the
sources' gates above the crossover (4 to 7 dB over the floor from 50 MHz
up); 120 kΩ in series with C_hold (zero at 6.6 MHz, peak 0.7 to 1.3 dB)
took hold's capacitance away at the pulse edges and cost about 9 points of
the frequency-step match at ff_cold (21.62 % against 12.43 %, runs XC and
XD); C_hold kept on vss with a separate R-C branch beside it needs 3 pF or
more for its lead and still peaked 2.7 dB at tt and 3.4 dB at ff_hot (30 kΩ,
3 pF).

The model bench checks the loop in cp_int's output noise at every corner: up
and dn on, the output held at vl and at vh, each with its own bias, at the
N = 8 code. The floor is the white and flicker envelope of the spectrum up
to 1 MHz; the figure is the largest ratio of the spectrum to it above 1 MHz
(`cpi_hold_peak_db_vl`, `cpi_hold_peak_db_vh`). Hand runs of the same deck
(H8), dB over the floor at vl / vh:

| Corner | code 0 | code 4 | code 7 |
|---|---|---|---|
| tt | 0.58 / 0.64 | 0.66 / 0.73 | 0.70 / 0.78 |
| ss_hot | 0.20 / 0.24 | 0.22 / 0.27 | 0.24 / 0.29 |
| ss_cold | 0.41 / 0.48 | 0.46 / 0.54 | 0.49 / 0.58 |
| ff_cold | 0.81 / 0.86 | 0.92 / 0.98 | 0.98 / 1.05 |
| ff_hot | 0.62 / 0.67 | 0.70 / 0.77 | 0.75 / 0.82 |

The peaks stand at 2 to 8 MHz, near the zero. The model bench by hand (runs M10 at tt,
M11 at ss_cold, its block runs one at a time): +0.66 / +0.73 dB at 4.2 /
4.5 MHz at tt, +0.41 / +0.48 dB at ss_cold. The loop rows did not move:
bandwidth 9.737 to 10.821 MHz, margin 67.06°, relock 14 cycles at tt (M7:
9.737 to 10.821, 67.05°, 14); 9.111 to 10.841 MHz, 66.07°, 17 cycles at
ss_cold (M8: 9.111 to 10.842, 66.07°, 17); cp_int's jitter share 133 fs at
tt (132 in M7), total 1.817 ps.

The cost in the loop: part (b) of the loop bench alone (`python3
benches/model.py --stage view`), frequency step 11.77 % at ff_cold (run X1;
12.43 % without a zero, XD; the transistor view's peak 134.5 ps against the
model's 123.0) and 9.90 % at ff_hot (X2; 10.75 %, XDH; 133.8 against
125.2 ps); the phase step 6.87 % and 10.10 % (6.84 and 10.71 %). Static
phase error (P11): +1.390 ps at ss_cold and +1.032 ps at ff_hot, against
+1.194 and +0.534 ps with main's cp_int (the lead's pfdcp run of branch
i16-land, cells otherwise equal):
the part of hold's edge glitch that Cff carries onto vbp moves the up
current a little while both pulses are on. I_i at code 4 is unchanged
(14.43 and 25.39 µA), cp_int's up/dn mismatch 0.46 and 0.14 % (0.43 and
0.12 %).
H9 reruns P11's ss_cold deck at a 1 ps step: spe +1.410 ps against +1.390 at 2 ps.

### Measured currents

The pumps have no probe inside: each bench holds the pump's output with a
source of its own and reads that source's current, cp_int's output at vdd/2
and cp_prop's at vpb. With dn alone on it is the dn current; with up and dn
both on it is up − dn, so up is the sum. Both pumps' dn sources are set by
their reference alone, so dn alone gives the dn current of the both-on state.
Up alone would not: cp_int's dn source would dump into hold, and the OTA
answers that on the up side. At tt this reads the same currents as the old
probes (I_i 10.76 µA and +0.07 % at code 0, I_p 113.3 µA and −3.29 %). The
up/dn mismatch is (up − dn)/mean.

| Corner | I_p code 0 / 4 / 7 (µA) | I_i code 0 / 4 / 7 (µA) | I_p up/dn, codes 0 / 4 / 7 (%) | I_i up/dn, codes 0 / 4 / 7 (%) |
|---|---|---|---|---|
| tt | 113.3 / 194.8 / 290.7 | 10.76 / 18.69 / 28.23 | −3.29 / −4.16 / −5.45 | +0.07 / −0.07 / −0.17 |
| ss_hot | 88.2 / 150.1 / 220.5 | 8.61 / 14.88 / 22.43 | −3.39 / −5.49 / −8.65 | +0.54 / +0.17 / +0.02 |
| ss_cold | 86.2 / 148.2 / 221.1 | 8.31 / 14.43 / 21.79 | −4.72 / −5.51 / −6.74 | +0.07 / −0.02 / −0.06 |
| ff_cold | 151.2 / 260.5 / 390.0 | 14.22 / 24.70 / 37.32 | −2.64 / −3.22 / −4.05 | +0.04 / −0.15 / −0.29 |
| ff_hot | 153.9 / 263.2 / 389.9 | 14.69 / 25.41 / 38.32 | −1.13 / −2.57 / −4.64 | +0.39 / +0.07 / −0.08 |

| Corner | I_p ratio 7/0 | I_i ratio 7/0 | I_p step, least / greatest | I_i step, least / greatest | I_p/I_i spread over codes | cp_int mismatch over the window, code 4 |
|---|---|---|---|---|---|---|
| tt | 2.565 | 2.623 | 1.140 / 1.148 | 1.143 / 1.151 | 2.26 % | 0.45 % |
| ss_hot | 2.500 | 2.604 | 1.134 / 1.144 | 1.142 / 1.150 | 4.17 % | 0.23 % |
| ss_cold | 2.564 | 2.621 | 1.140 / 1.148 | 1.143 / 1.151 | 2.20 % | 0.43 % |
| ff_cold | 2.580 | 2.624 | 1.141 / 1.149 | 1.143 / 1.151 | 1.71 % | 0.60 % |
| ff_hot | 2.533 | 2.608 | 1.138 / 1.146 | 1.142 / 1.150 | 2.97 % | 0.12 % |

Run C9's pfdcp bench, on the 1.15 steps (the five corners of run P3, on the 1.10 steps, gave I_p 7/0 ratios of 1.924 to 1.942 against 1.949). The ideal ratio 7/0 is now 1.15^7 = 2.660; the measured steps fall a little behind the fin counts at the high codes (switch drops and the mirrors' drain voltages). The window is 0.20 V to
vdd − 0.20 V. Every code's figures are printed by the bench
(`ip_ua_cK`, `ii_ua_cK`, `ip_updn_pct_cK`, `ii_updn_pct_cK`, `ip_step_cK`,
`ip_over_ii_cK`).

Run P7 reads the pumps from the bench's own sources (above) and gives the
same figures as run C9's probes at every corner, within the last digit
shown in the two tables.

cp_prop's up/dn mismatch (−8.65 % at ss_hot, code 7) is not servoed as cp_int's is:
its up side goes through one more mirror (Npr_n into the PMOS diode), whose
drain voltage differs from the reference diode's. It feeds the static phase
error and the reference spur, not the bandwidth.

## Bias

The reference current is vm/Rref. An OTA (slvt NMOS pair, PMOS mirror load)
forces the reference node onto the vm tap of a resistor ladder of the supply,
and PMOS mirrors source 10 µA into each pump's reference diode. Rref is the
same kind of resistor as R_p, so I_p · R_p carries neither the passive spread
nor the supply, and the model holds the constant I_p0 · R_p / vdd. The levels
vl, vm and vh are 0.39, 0.50 and 0.61 of vdd from the same ladder. vpb is the
vm tap behind a two-stage op-amp follower decoupled by 10 pF. A divider point
there (the first cut) put a slow pole into the proportional path
(`doc/failures.md`).

### Drift of I_p0 · R_p / vdd (R5)

The review measured this constant from −4 to +8 % of tt. The pfdcp bench now
prints it (`ip0_rp_over_vdd`) with its two factors: the bias output
(`ibp_rref_over_vdd`, ideally 0.5) and the pump's mirror gain
(`ip0_over_ibp`, ideally 60/7 = 8.571).

| Corner | P1: I_p0·R_p/vdd | P1: nref − vl (mV) | P3: I_p0·R_p/vdd | P3: nref − vm (mV) | P3: bias output I·Rref/vdd | P3: pump mirror gain |
|---|---|---|---|---|---|---|
| tt | 0.5766 | −2.6 | 0.5907 | −1.2 | 0.4924 | 8.397 |
| ss_hot | 0.5637 (−2.2 %) | −7.1 | 0.5863 (−0.7 %) | −2.3 | 0.4880 | 8.409 |
| ss_cold | 0.5532 (−4.1 %) | −5.2 | 0.5703 (−3.5 %) | −2.0 | 0.4831 | 8.263 |
| ff_cold | 0.5871 (+1.8 %) | −0.8 | 0.5985 (+1.3 %) | −0.9 | 0.4959 | 8.449 |
| ff_hot | 0.6295 (+9.2 %) | +12.6 | 0.6133 (+3.8 %) | −1.3 | 0.4990 | 8.602 |

We found three causes.

1. **The reference OTA's offset** (fixed). The first OTA had a slvt PMOS
   pair whose tail sat near 0.45 V, so the input device on its output side
   kept only 64 mV across it at ff_hot and left saturation. Its offset then ran from −7.1 to
   +12.6 mV, +4.4 % of the current at ff_hot. An NMOS pair with a PMOS mirror
   load keeps every device saturated, and its load diode runs at about the
   reference PMOS's current per fin, so the two sides sit at nearly the same
   drain voltage. The offset is now −0.9 to −2.3 mV at every corner. The
   reference moved from vl to vm at the same time (Rref 27.3k to 35k, the
   same 10 µA at tt), which gives the pair's tail 0.16 to 0.23 V of headroom.
2. **The bias mirrors' drain voltages** (open). The reference PMOS's drain is
   at vm (0.33 to 0.37 V), while the outputs' drains sit at the pumps' diode
   inputs (0.36 to 0.41 V for cp_prop). The output current is 1.5 to 3.5 %
   low, and that share moves from −1.9 % (ss_cold) to +1.3 % (ff_hot) of tt.
3. **The pumps' mirrors' drain voltages** (open). Each pump's reference
   diode sits at its Vgs (0.34 V at ff_hot to 0.37 V at ss_cold), while the
   sources' drains sit near out = vdd/2 (0.30 to 0.33 V). At ss_cold the
   sources see 70 mV less than the diode, at ff_hot 6 mV. The mirror gain
   moves from −1.6 % (ss_cold) to +2.4 % (ff_hot) of tt. Because the output
   sits below the diode's voltage at the slow corners, a cascode cannot match
   the two; a replica loop that holds the diode's drain at out, as cp_int's
   OTA does for its up side, would.

With the OTA mended the constant spans −3.5 % to +3.8 % of tt (P3), against
−4.1 % to +9.2 % before (P1) and the plan's ±3 % for mirrors. The model uses
the measured value at each corner. The logic's trim law holds one value, so
what remains enters the bandwidth spread.

### Power

| Block | Budget (µW, tt) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bias | 300 | 92.2 | 68.9 | 66.8 | 128.4 | 130.3 |
| pfd (400 MHz) | 100 | 3.9 | 3.3 | 3.2 | 4.8 | 5.0 |
| cp_int (code 4) | 300 | 17.7 | 13.4 | 13.0 | 24.5 | 25.2 |
| cp_prop (code 4) | 200 | 155.3 | 115.1 | 108.8 | 220.7 | 234.5 |

Run P7: vdd times the mean supply current of each block over four reference
cycles, fb 4 ps early, the pumps on the real loop filter. cp_prop draws more
than in run P3 (100.9 µW at tt) since its reference diode went from 7 to 5
fins (I_p0 113 µA against 81).

## Loop filter

C_i = 5 pF from vint to ground; R_p = 5 kΩ and C_p = 0.4 pF in parallel from
vprop to vpb (1/(R_p C_p) near 8 ω_c). cp_prop drives vprop directly: the
block has no pcp port and no probe since issue 16. `iso` (high opens C_i from the integral
pump) and `frc` (00 off, 01 vl, 10 vm, 11 vh) are T-switches: two transmission
gates in series, whose middle node is tied to `hold` while open, so the gate
next to vint sees only the OTA's offset across it. They are rvt at 2 L_min.

### Standby droop (F3, R4)

Hand decks H1, with the blocks as committed: bias on; cp_int with en low and the PFD's standby levels on
up, dn, upb and dnb; cp_prop with en low; loop_filter with iso high and frc
00. Every level comes through a kit-sized inverter. vint starts from `.ic` at
each level and the deck runs 10 µs at a 10 ns largest step, with no
`.option rshunt`. Each run took about 3 s.

| Corner | from 0.20 V | from 0.35 V | from 0.50 V | hold − vint |
|---|---|---|---|---|
| tt | −0.006 mV | −0.028 mV | −0.104 mV | 0.5 to 0.7 mV |
| ff_hot | −0.001 mV | −0.052 mV | −0.194 mV | 1.7 to 1.9 mV |

The budget is 2 mV in 10 µs at ff_hot (0.8 nA off C_i). The worst figure,
0.194 mV from 0.50 V at ff_hot, is 0.078 nA on C_i = 4 pF, so the switches
and the op-amp need no change. The droop was not run at the other corners by
hand; the `model` bench measures it at every corner.

## Divider

The divider is the E-TSPC divide-by-3/4 prescaler of "A High-Speed Low-Power
Divide-by-3/4 Prescaler using E-TSPC Logic DFFs" (section 2.3, Figure 3)
followed by TSPC program and swallow counters, with N = 3 · (2 + nc3) + A and
A = 2 · a1 + a0 ≤ 2.

### Prescaler

Each E-TSPC flip-flop is three ratioed single-clock stages:

| Stage | Pull-up / pull-down | While ck is low | While ck is high |
|---|---|---|---|
| 1 | P(ck) / N(d), strong N | not d | can only fall |
| 2 | P(ck) / N(s1), strong P | precharged high | not s1 |
| 3 | P(s2) / N(ck), strong P | holds | not s2 |

The flip-flop samples d on ck's rising edge. With the state (x1, x2) =
(not T3, q), x1' = x2 and x2' = not x1, which divides by 4 (01 11 10 00). With
mc = 1, M15 and M16 also discharge T5 while T2 is high, so x2' = not x1 and
not x2, which divides by 3 (01 10 00). The prescaler reads mc on the first ck
rising edge after q rises.

While `run` is low, added devices force T3 and T5 high and T2 and qn2 low:
the state just after a q rising edge, held for either level of ck. After `run`
rises, the first q rising edge comes 3 or 4 ck edges later, as in steady
state.

In STANDBY the phase lines park at vdd, so ck parks high and M6 is on while
M5 (T2 low) and the parking PMOS hold T3 high. A footer Nmr7 (2 fins lvt,
gate `run`) under M6 cuts that path while `run` is low, and every node then
sits at a rail with no device fighting another: the prescaler draws leakage
only (0.0004 µW at tt, 0.014 µW at ff_hot, hand operating points, against
24.8 and 34.8 µW without the footer). Its on-resistance is under half M6's
(13.3 against 5.7 µA at 50 mV, ss_hot), so the highest clock that divides at
ss_hot stays between 8.85 and 8.9 GHz, and the first fdiv edge after `run`
moves by under 0.1 ps (runs PK1 to PK6). The footer was out of the tree for
a while, since part (a)'s start deck at ff_cold read 31.7 % from the model
with it (run C22). That figure was the bench's (R50, R51), and on the odd
half the footer's circuits read 1.25 to 5.41 % from the model at five
corners (runs SF1 to SF5; `doc/failures.md`, prescaler 9).
With ck parked low, T1, T2 and T4 are ratioed against their precharge devices
(68 µW at tt); the pll never holds that state, since `run` equals `ring_en`
and the stopped ring parks every line at vdd.

The devices are rvt at L_min. The ratioed stages leave nodes off the rails
(T5 near 0.6 V while ck is low). With lvt, at ff_hot, the next stage's PMOS
then leaked enough to flip qn2 in a long ck half period, and the divider
failed at 2 GHz.

### Counters

Two TSPC flip-flops hold the state (c1, c2), with c1' = not (c1 or c2) and
c2' = c1 and nc3. With nc3 = 1 the cycle is 10, 01, 00 (three prescaler
cycles), with nc3 = 0 it is 10, 00. fdiv is c1, buffered. For the first A
prescaler cycles of each fdiv period mc = 0 (divide by 4), then mc = 1:

    mc = not (c1 · (a1 + a0) + c2 · a1 + (not c1) · a1 · (not nc3))

The q edge, the TSPC clock-to-output and this AOI222 must settle within one ck
period (227 ps at 4.4 GHz). While `run` is low, c1 is forced to 1 and c2 to 0,
the start of a period, where the prescaler is parked too, so the first fdiv
rising edge comes on the N-th ck rising edge after `run` rises. The clocked
and mc paths are lvt, the static decode of the program word rvt.

Each TSPC flip-flop has two weak keepers (rvt, 2 L_min, one fin). A PMOS
gated by the state holds the precharged second-stage node high, and a weak
inverter from the state's complement holds the state itself. Without them,
at N = 8 (divide by 4 in every prescaler cycle) the second-stage node floats
for a whole q-high half and the state for a whole q-low half, 4 ns each at a
0.5 GHz clock. At ff_hot the lvt devices lost both, and N = 8 miscounted at
0.7 GHz (H2). A low second-stage node is not kept: an NMOS keeper gated by
the old state fought the precharge, and on the clocked foot it fought a
correct evaluation, so the state never changed (hand decks at tt, 4.4 GHz).

### Benches

The prescaler and divider benches clock each prescaler as `analog/pll.sp`
does: a phase buffer drives a 40 fF phase line, and the divider tap
(`phase_tap` in `pll.sp`: two inverters, 1 then 2 fins rvt) drives the
prescaler. The ring node is stood for by a buffer sized as the kit's BUFx2.
`run`, the program word and, in the prescaler bench, each prescaler's mc come
through inverters of kit devices: INVx1's size for the logic's levels, and one
as strong as the counters' AOI222 stacks for mc. Each prescaler or divider has
its own phase line and tap, so each line carries one tap, as in the `pll`.

| Corner | div3_err | div4_err | n_err (N = 6 to 10) | first fdiv edge after run | its delay, first / steady (ps) | prescaler ÷3 / ÷4 (µW) | divider, mean of N (µW) |
|---|---|---|---|---|---|---|---|
| tt | 0.0024 | 0.0025 | 0.00005 | N-th ck edge | 60.40 / 60.40 | 48.4 / 34.3 | 45.2 |
| ss_hot | 0.0027 | 0.0026 | 0.00004 | N-th | 70.82 / 70.83 | 29.7 / 21.2 | 28.5 |
| ss_cold | 0.0026 | 0.0025 | 0.00004 | N-th | 67.65 / 67.65 | 31.6 / 22.5 | 30.1 |
| ff_cold | 0.0020 | 0.0020 | 0.00004 | N-th | 49.47 / 49.47 | 75.7 / 53.5 | 69.8 |
| ff_hot | 0.0025 | 0.0025 | 0.00004 | N-th | 53.40 / 53.40 | 69.3 / 48.9 | 64.3 |

Runs S2 and D2, at 4.4 GHz; the limit of every ratio error is 0.02. The
divider's budget is 500 µW at tt. The keepers added about 10 ps to the delay
from ck to fdiv (50.58 ps at tt before them, same bench); that delay is a
fixed part of the restart offset on wake.

### Working range (F8)

Hand decks H2 run the divider bench's circuit, clock path and tap included,
at other clock frequencies, with a 2 ps largest step and 4 fdiv periods
measured after the third. A failure is any period off by more than 0.02 of
N. With the counters as committed (keepers):

| Corner | lowest clock that divided | highest clock that divided | what failed |
|---|---|---|---|
| ss_hot | 0.5 GHz, N = 6 and 10 (lowest tried since the keepers) | 8.5 GHz, N = 6 to 10 | 9.0 GHz: no fdiv edges |
| ss_cold | 0.5 GHz, N = 6 and 10 (lowest tried) | 7.0 GHz, N = 6 to 10 | 8.0 GHz, before the keepers: no fdiv edges |
| ff_hot | 0.5 GHz, N = 6 to 10 | 16 GHz, N = 6 and 10 (highest tried) | 0.35 GHz, N = 6 and 10: periods off by 5 and 6 |

Before the keepers (same decks): ss_hot divided N = 6 and 10 from 0.35 GHz to
9.0 GHz; ff_hot divided N = 6 and 10 down to 0.5 GHz but N = 8 only down to
1.0 GHz (off by 2.07 at 0.7 GHz, by 4 at 0.5 GHz), the failure the first
loop's scratch sweep had seen. The ring reaches about 1.1 to 1.9 GHz at 0.8
of its lowest band's window bottom and 6 to 9 GHz at its top band with vint at
vdd, depending on the corner. The divider covers that at ff_hot with a
factor of 2 to spare at the low end. At the slow corners the top is closer:
8.5 GHz at ss_hot and 7.0 GHz at ss_cold against a ring top near 6 GHz. The
other corners were not swept. The `model` bench measures `div_span_err` at
the ring's own extremes at every corner.

## Bench cost

| Bench | ngspice seconds a corner | what sets it |
|---|---|---|
| pfdcp | 240 to 290 (170 to 200 before issue 16, 400 before that) | 23 operating points and two 31.5 ns transients at a 2 ps largest step, with the real loop filter |
| prescaler | about 37 | 20.5 ns at a 2 ps largest step |
| divider | about 150 | five dividers with their clock paths, 30.6 ns at a 2 ps largest step (44.2 ns at 1 ps before) |

Runs P7 (780 s for five corners at two at once), P3 (996 s for five corners), S2 (184 s) and D2 (740 s); the pfdcp figure
before is its first run at tt on 2026-12-21. The three benches took about
1,920 core-seconds at five corners here.
