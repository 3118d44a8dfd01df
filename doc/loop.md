# The transistor loop

The loop bench (`loop`, `benches/model.py --stage loop`, decks written, run
and measured by `decks/loopdeck.py`) judges the closed loop at N = 8. The
whole transistor `pll` through its lock and both steps takes about an hour
of ngspice a corner, so the bench runs the specification's two runs in its
place, and the whole transistor `pll` is a make target (part (c)):

| Part | Circuit | Start and span | Prints | Where |
|---|---|---|---|---|
| (a) start | the whole transistor `pll`, two decks side by side | vint at the lock point by `.ic`, the reference 100 ps earlier (plus, 24 cycles after the wake) and 100 ps later (minus, 12 cycles) than the restart | the first ten cycles' count in both decks, the odd half's correction and agreement with the model (`first_cycles_right`), the even half as the ring's offset; power_mw over the plus deck's last ten | `loop` bench, every corner |
| (b) settle and steps | transistor PFD, pumps, loop filter and bias; the ring, its buffers, lines and the divider as one phase-domain view fitted at the corner | from vh through the logic's PRESET, the wake, a 360-cycle settle, the 50 ps phase step, 100 cycles later the 1 % frequency step, 100 more (615 cycles) | lock_ns, settled_phase_ps, phase_step_err_pct, freq_step_err_pct | `loop` bench, every corner |
| (c) settle and steps | the whole transistor `pll` | as (b) | as (b), and power | `make loop-steps`, outside CI |

Parts (a) and (b) run side by side after the block runs that calibrate band
and trim at the corner as the logic does. lock_ns is printed only when part
(a)'s first cycles are right. Each deck's own counts carry its part in their
names (`start_deck_seconds`, `view_deck_points`).

## The start of parts (b) and (c): the logic's PRESET (R24)

The deck starts where `rtl/sequencer.sv` leaves the loop after calibration,
with no `.ic`. Levels change 30 ps after a reference rising edge, as the
logic's flip-flops would; edge k of the source rises at T/2 + kT, T = 2.5 ns.

| Edge | State | Logic outputs | Time (ns) |
|---|---|---|---|
| 0 | end of KVCO, the count at vh | frc 11 (vh forced on C_i), ring stopped: the operating point | 0 |
| 1 | KVCO at vh | ring_en, run rise | 3.8 |
| 3 | PRESET, 48 cycles | frc 10: vpb through the 24-fin vm T-switches, the ring running | 8.8 |
| 51 | CLOSE, the stop, 4 cycles | ring_en, run fall; vm still forced | 128.8 |
| 55 | the wake | frc 00; ring_en, run, pfd_en, cpp_en rise | 138.8 |
| 63 | entry of the integral path | iso falls, cpi_en rises | 158.8 |
| 495 | phase step | reference edges 50 ps later from here on | 1238.8 |
| 595 | frequency step | reference period T / 1.01 from here on | 1488.8 |
| 695 | end, half a period later | | 1737.6 |

So the force switches of the loop filter, its frc decode, the bias's vpb
follower and C_i run on transistors at every corner, and the wake's first
phase error is the corner's own restart offset plus the frequency error of
vint at vpb against the lock point: the reference is not moved. lock_ns is
measured from the wake. The settle is 440 cycles since the loop's slow
closed-loop pole (about 47 cycles at ss_hot) leaves a tail after lock: with
240 cycles ss_hot still crept 0.07 ps a cycle at the phase step, 4 ps off its
settled value, and its phase step read 24.15 % (run LP4); with 360, on issue
28's gated bank, whose coarser top bands put ss_hot's lock point 41 mV under
vpb (a first excursion of −609 ps from PRESET), ss_hot and ss_cold still
crept 0.16 ps over the last 16 cycles (run C18). Runs before C19 and part
(c)'s PC runs are of the 360-cycle deck (phase step at edge 415). The bench now
gives neither lock nor the steps when the last 16 cycles before the phase
step creep more than 0.1 ps between their halves (`SETTLED_CREEP`).

Part (a) keeps its start at the lock point: the specification asks for ten
cycles on transistors "started in lock", and its bar is the model from the
same state (below).

## The view and its fit (R27)

`behav/vco_div.sp` makes only fdiv's edges: the ring's frequency is a cubic
surface in vint and vprop about the lock point (f0, K_vi with its square and
cube terms, K_vp with its own, and a cross term), its phase in fdiv cycles is
integrated over N, and fdiv rises where that phase less the divider's latency
crosses a whole cycle. With run or ring_en low it parks fdiv high and follows
its origin, so a start gives the first fdiv edge N ring cycles and the
latency after the wake, as the transistor divider does. Each input carries
the gate load that it drove in the ring and the divider. The deck writes the
`pll` level from `analog/pll.sp` with `Xout` and `Xdiv` replaced by the view,
taking the view's nets from their pins by port name, so a change to their
wiring reaches part (b).

The view is fitted at the corner from the bench's own runs:

- **Span.** The model (`rows.loop_params`: the band's measured curve in vint
  bent to K_vi at the lock point, K_vp there, the measured pumps, t_on and
  t_div) runs the deck's schedule from the wake, vint at PRESET's vpb, with
  the corner's restart, through the settle and both steps; its extremes of
  vint and vprop, with 15 mV and 40 mV more on each side, are the span
  (`loopdeck.model_span`). At tt: vint 0.3349 to 0.4253 V, vprop 0.2805 to
  0.5629 V (run LP6).
- **Surface.** 20 ring points of the calibrated band on a 4 × 5 grid over the
  span, least squares, refused when a point misses by more than 0.5 % of f
  (0.030 to 0.160 % in run LP6).
- **Latency.** From the N = 8 restart run: the divider's t_div plus the
  ring's start after the wake's control edge.
- **Refusal.** After the run, vint and vprop from the wake to the end must
  lie in the span; else the bench stops with no figure
  (`loopdeck.check_span`). At tt the trace reached vint 0.3498 to 0.4100 V
  and vprop 0.3193 to 0.5087 V (LP6). Held to the span of the earlier bench
  (lock point ± 40 mV, vprop −40 to +80 mV) the same trace is refused: vprop
  0.4304 V at 148.95 ns (run SPN, on PT's waveforms).

## The model the steps are compared with

The steps are compared with the sampled loop model on the ring's surface
(the view's own) and the proportional pump's current over vprop, linear
between four points of the pump deck at vpb − 40 to +80 mV. So part (b)
tests PFD, pumps, filter and bias against a model with the same ring; part
(c) is the transistor check of the ring and divider (R26). The transistors'
state (vint, vprop, phase error) is read half a period before the last edge
ahead of each step; the model runs 400 cycles from the state before the
phase step to its own settled state, and each step starts it from there plus
the transistors' deviation from theirs, on the measured reference edges.
The figure is 100 · ‖φ_transistor − φ_model‖₂ / ‖φ_model‖₂ over the 100
cycles from the first stepped edge, each less its own settled value.

Part (a) is judged against the same model (with the bandwidth rows' K_vi and
K_vp), each deck's model started from that deck's own state half a period
before the first compared edge and run on the deck's own schedule. The
start deck keeps `iso` high and `cpi_en` low until 30 ps after edge
START_WAKE + ISO_DELAY, so seven of the ten compared cycles reach vprop
only, and the model holds its integral path open until then as well
(`start_schedule`, R50). Before this change the model closed both paths from
the first edge, and the gap at the fast corners (14.1 % at ff_cold and
17.8 % at ff_hot in run C23) was the bench's.

Two decks start 100 ps to either side of the restart (R51). A ring that runs
a fraction δ off the ring table's frequency at the deck's time step moves
the phase error of both starts alike, towards δ/ω_c, so the correction of
one start moves with the step (84.2, 72.5 and 69.7 % at 5, 2.5 and 1.25 ps
at ff_cold, runs DG-D to DG-F). The odd half (e₊ − e₋)/2 cancels it to first
order and is judged: the RMS of its ten errors less the model's odd half,
over the model's RMS, at most 20 %, the acceptance's bar for a phase step
(`START_AGREEMENT_PCT`), besides the count of 8 ring cycles in each fdiv
period of both decks, an odd half that starts at 100 ps and a correction of
the right sign. The even half less the model's even half is printed as the
ring's offset (`start_ring_offset_ps` at the last edge) and, by a least-squares
fit of the model's even response to a change of its ring's frequency, as
`start_ring_ppm`. When either deck stops on "timestep too small", both run
again at half the step, so the two halves always come from one step. With
Xout's vprop pin on vpb (a ring without its proportional input, run MA) the
count was 8 and 15.78 % was corrected, and part (a) read 105.9 % and failed;
the pytest cases keep that case.

## The deck

Every input of `pll` is driven from kit devices: `ref` from a PWL source
through a BUFx4 (2:2 then 12:12 fins), each logic output through an INVx1
(3:3 fins); a port of `.subckt pll` without a driver stops the deck. The
`pll` has its own supply source, so power_mw is its own. `.option
rshunt=1e9` stays (the pump, filter and bias cluster has no operating point
without it, `doc/failures.md`, the loop 1 and 4); KLU with `pivrel=0.1`
(the loop 10 and 11). The largest step is 5 ps (500 a reference period): part
(b) cannot take one over about 6 ps, since ngspice's OSDI devices do not
recover from a Newton step that fails at a logic edge (the loop 13).

## Present runs

Run C24 (`.ci/run` on commit ac5e68d, 2026-12-26: part (a) on the deck's
schedule from two starts, the prescaler's footer back, the trim law aimed at
each band's centre), the loop bench at five corners. Part (a)'s columns are
the odd half's; ff_cold's start decks stopped at 5 ps and both ran at
2.5 ps. Limits as below: all met.

| Corner | band, trim | vint at lock | (a) plus deck's first error | (a) odd half corrected, transistors / model | (a) apart | ring's offset | power (a) | lock (b) | settled (b) | phase step | frequency step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 21, 2 | 0.3302 V | +115.17 ps | 82.9 / 81.1 % | 4.24 % | −32 ppm | 2.753 mW | 352.5 ns | −0.30 ps | 8.09 % | 4.32 % |
| ss_hot | 27, 1 | 0.2955 | +172.15 | 81.5 / 77.8 | 4.42 | +898 | 1.942 | 672.5 | +0.08 | 11.79 | 3.97 |
| ss_cold | 26, 0 | 0.2975 | +148.55 | 89.0 / 85.4 | 5.41 | +1365 | 1.977 | 655.0 | −0.76 | 9.64 | 3.87 |
| ff_cold | 11, 3 | 0.3606 | +74.05 | 80.4 / 80.1 | 2.15 | +822 | 4.014 | 147.5 | −1.60 | 6.57 | 11.23 |
| ff_hot | 15, 3 | 0.3397 | +95.43 | 76.9 / 77.2 | 1.00 | +254 | 3.858 | 190.0 | −0.27 | 9.21 | 10.94 |

On the same circuits before R50 and R51 (C23, one start, the model closed
from the first edge) part (a) read 2.97 to 17.81 % from the model, 14.07 %
at ff_cold and 17.81 % at ff_hot; now 1.00 to 5.41 %. At tt and ff_cold the
odd half moves by 0.6 points or less from 5 to 2.5 ps and 0.1 from 2.5 to
1.25 ps (runs SA1 to SA6). The ring's offset, the even half less the
model's, is the ring's frequency at the deck's step against the ring
table's (`doc/model.md`). ss_hot and ff_hot take one code lower than in C23
under the new law (R54). The lock figures at ss_hot and ss_cold stay near
670 and 655 ns: the gated bank's top bands put their lock points 35 to 37 mV
under vpb, and the integral path carries vint that far from PRESET.

## Earlier runs

Run LP6 (`signoff sim signoff/hokku.toml loop --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`, 2026-12-24, commit 23d4465: the
tree with cp_int's hold zero and the ring's stop, before phase_buf's lvt
pair; five corners side by side, 1,869 to 1,903 core-seconds a corner).
Limits: lock within 1000 ns, step agreement within 20 %, part (a) within
20 % of the model: all met.

| Corner | band, trim | (a) first error | (a) corrected, transistors / model | (a) apart | power (a) | vint at the wake | lock (b) | settled phase error (b) | phase step | frequency step | fit misfit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 4 | +111.25 ps | 79.77 / 88.87 % | 11.48 % | 2.846 mW | 0.3499 V | 297.5 ns | −1.06 ps | 10.40 % | 7.17 % | 0.160 % |
| ss_hot | 28, 1 | +233.88 | 80.59 / 86.61 | 7.48 | 1.978 | 0.3316 | 535.0 | −0.23 | 12.11 | 4.05 | 0.031 |
| ss_cold | 27, 0 | +152.85 | 80.63 / 88.90 | 10.38 | 2.028 | 0.3326 | 285.0 | −1.47 | 10.24 | 4.04 | 0.030 |
| ff_cold | 13, 2 | −124.07 | 82.60 / 96.56 | 16.75 | 3.993 | 0.3674 | 165.0 | −1.73 | 6.12 | 10.90 | 0.061 |
| ff_hot | 16, 2 | +111.91 | 86.60 / 92.20 | 6.04 | 3.849 | 0.3674 | 210.0 | −0.50 | 9.46 | 11.01 | 0.134 |

Each corner's trace stayed inside its span by 14.9 mV or more in vint (tt,
at the wake's vpb) and 25.2 mV or more in vprop (ff_hot, whose vprop fell to
0.1663 V after the wake, 201 mV under vpb). The lock figures from PRESET
are 165.0 to 535.0 ns against 44.9 to 142.4 ns from the lock point (run N6,
the same circuits): the integral path must carry vint from vpb to the lock
point, 16 to 41 mV. Run LP5, the same with 25 mV of vprop margin, read
within 7.5 ns and 0.92 points of these; at ff_hot its trace came within
9.7 mV of the span, which is why the margin is 40 mV. Run LP4, with the
240-cycle settle, read 24.15 % for the phase step at ss_hot (the tail above).

Time step (run PT against PT7, part (b) at tt by hand on the 240-cycle deck
of commit 64e6217, `python3 benches/model.py --stage view --corner tt
--steps-per-ref 700`): at 5 ps lock 295.0 ns, settled −0.73 ps, phase step
11.65 %, frequency step 7.20 %; at 3.57 ps 305.0 ns, −1.80 ps, 8.55 %, 7.46 %.
That deck's tt was still creeping at the phase step, which the 360-cycle
settle removed. On the present 360-cycle deck (run PT6, commit 23d4465, the
same command): at 5 ps (LP6) lock 297.5 ns, settled −1.06 ps, phase step
10.40 %, frequency step 7.17 %; at 3.57 ps 305.0 ns, −2.19 ps, 8.40 %,
7.47 % (438,043 time points, 1,785 s of ngspice). Lock agrees within three
reference cycles and the frequency step within 0.3 points; the phase step
moves 2.0 points and the settled error 1.1 ps, both with the view's fdiv
edge against the step size, 9.6 points under the row's limit at either step.
The 5 ps step is kept: ngspice's OSDI devices do not recover from a failed
Newton step at a logic edge with a larger one, and a smaller one costs 1.4
times the time.

Part (c) from PRESET on the present circuits (`python3 benches/model.py
--stage steps --corner C`, runs PC5 to PC7 on the circuits of commit
b30b657, 2026-12-25), beside part (b) at the same corner in run C17 (the
sign-off of commit 093244c, the same circuits):

| Corner | step | lock (c) / (b) | settled (c) / (b) | power (c) | phase step (c) / (b) | frequency step (c) / (b) | peak, transistors / model | points, ngspice |
|---|---|---|---|---|---|---|---|---|
| tt | 5 ps | 297.5 / 297.5 ns | +1.92 / −1.06 ps | 2.839 mW | 10.21 / 10.42 % | 11.42 / 7.17 % | 148.8 / 137.9 ps | 315,200, 4,507 s |
| ff_cold | 3.5 ps | 172.5 / 167.5 | +1.10 / −1.73 | 4.004 | 12.86 / 6.11 | 12.95 / 11.11 | 138.2 / 124.5 | 446,668, 6,000 s |
| ff_hot | 5 ps | 195.0 / 210.0 | +1.69 / −0.50 | 3.847 | 7.23 / 9.46 | 19.42 / 11.00 | 136.3 / 117.8 | 315,210, 4,500 s |

Every row holds on the whole transistor `pll`, but the frequency step reads
higher on transistors than on the view at every corner, by 1.8 to 8.4
points, and 19.42 % at ff_hot is 0.58 points under the limit: the
transistors' peak after the 1 % step stands 8 to 16 % above the model's,
where the view's stands 4.5 % above it at tt (144.1 against 137.9 ps). The
view is the ring's static surface f(vint, vprop) and a fixed latency; which
of the ring's and the divider's own dynamics it leaves out has not been run
apart. The gap is largest at the fast corners, where K_vp is largest (0.595
and 0.614 GHz/V against 0.516 at tt). The CI figure (part (b)) is not the
transistors' at ff_hot; the datasheet gives both. At ff_cold the 5 ps deck stops at 252.1 ns on
"timestep too small" at refb (run PC3), so part (c) there runs at 3.5 ps
(`--steps-per-ref 714`); `make loop-steps` keeps 5 ps and stops there
(`loop-steps-ff_cold`). Earlier part (c) runs: PC2 at tt from PRESET on
commit 64e6217 (lock 295.0 ns, phase step 9.71 %, frequency step 11.15 %),
and PC on the lock-point start on commit 58c902e (phase step 7.43 to
9.70 %, frequency step 10.42 to 15.54 % at tt, ff_cold and ff_hot).

## The frequency step on the whole transistor pll (R52)

Part (c) read 19.42 % for the frequency step at ff_hot against part (b)'s
11.00 % (PC7), with the transistors' peak 8 to 16 % above the model's at
every corner. Part (b) differs from part (c) only in the ring and divider,
which it replaces by the view: the cubic surface f(vint, vprop) fitted to
20 static ring points and a fixed latency. So we ran the ring and divider
apart from the loop, at ff_hot on commit db1cda1's circuits
(`benches/ring_replay.py`, `make ring-replay RUN=folder FLAGS=...`, not in CI):

- a static table: the pll's own phase_out and divider, band 15, with vint
  and vprop held at each of 63 points (7 × 9) over the view's span, at the
  run's largest step, each held 3.5 ns and timed over an even count of
  periods after its first nanosecond;
- trains of vprop kicks: vint held at the view's lock point, vprop kicked
  each reference period by +30, +60, +100 and −60 mV (a 50 ps ramp, then
  R_p C_p's 1.28 ns decay, as the proportional pump leaves it);
- the step comparison's model rebuilt from the bench's log (pumps, vpb, t_on,
  t_div, the loop filter times the spreads), run through both steps on the
  view's cubic and on the table;
- on the part (c) run's own waveforms: the divider's latency at every fdiv
  edge, and the ring's lag behind the cubic and behind the table along the
  run's own vint and vprop, each fed back through the model's phase step
  response to recompute the step figures;
- the ring and divider replayed under the run's recorded vint and vprop.

The table is the ring's static truth to its scatter, 31 ppm RMS at 5 ps and
15 ppm at 2.5 ps from a polynomial of total degree 5 through it (RP1, RP2);
at 5 ps its points agree with the bench's own ring points within 54 ppm RMS.
The view's cubic misses it by 375 ppm RMS and 1,058 ppm at most over the
span, and the cubic's form cannot do better: fitted to all 63 points it
still misses one by 0.099 %. The misfit matters through its slope. At the
lock point (vint 0.3397 V, vprop 0.3675 V) the ring's K_vi and K_vp are
1.604 and 0.519 GHz/V, the cubic's 1.659 and 0.538, 3.3 and 3.5 % higher;
the bench's own ±25 mV differences read 1.612 and 0.516. Away from the lock
point the gap grows (K_vp 0.415 against 0.454 GHz/V at vprop 0.42 V, 8.5 %).

Under the kicks the ring follows its table: at 2.5 ps within +11 to +18 ppm
for every train (RP2), at 5 ps within +56 to +94 ppm against +11 ppm with
none (RP1), which is the table's scatter and the time step's own error
near the kicks' breakpoints, not a lag. Against the cubic the same trains
read +1,517 ppm with no kick and +1,009 ppm with +100 mV kicks at 2.5 ps, so
the cubic overstates the ring's rise with vprop, as the table says. The
static surface, not the ring's dynamics, leaves the gap here.

On the table the rebuilt model's frequency step peaks at 115.4 ps against
109.0 ps on the cubic (5 ps table, RP1; 113.7 at 2.5 ps, RP2), and the two
models read 6.59 % apart (5.18 % at 2.5 ps); the phase step moves 2.66 %
(1.31 %). The lower gain makes the model's peak higher, towards the
transistors'.

The part (c) run at 5 ps (PC8, the deck of PC7 on commit db1cda1's
circuits) read lock 215.0 ns, power 3.898 mW, phase step 7.87 % and
frequency step 19.42 % (PC7's figure to the digit), peak 126.8 ps against
the model's 109.0 ps. On its own waveforms (RP3):

- **The divider's latency** from the clocking ph0 edge to fdiv sits at 71.95
  to 72.94 ps over the settle and 72.13 ps before each step, 0.63 ps over the
  restart's t_div of 71.5 ps that the view's lat holds. It moves by +0.77 ps
  at most in the phase step and +0.76 ps in the frequency step. Fed back
  through the loop it moves the step figures by under 0.1 point (19.46 and
  7.81 %). The fixed latency is right.
- **The ring against its static table** along the run's own vint and vprop:
  14 ppm off before the step, and over the frequency step its clocking edges
  stay within −0.17 to +3.18 ps of the table's over 100 cycles, open loop.
  Read as a plant, its K_vi and K_vp are the table's within 0.2 %. Through the
  loop this moves the frequency step from 19.42 to 19.30 %. The ring has no
  dynamic response that a static table leaves out.
- **The ring against the view's cubic**: 437 ppm fast before the step, and
  over the frequency step its edges fall up to 88.4 ps behind the cubic's,
  open loop; read as a plant, its K_vi is 2.4 % and its K_vp 6.5 % under the
  cubic's over the step's excursion. Fed back through the loop this lag makes
  the model's peak 114.3 ps and the frequency step 13.53 %. The model rebuilt
  on the table (RP1) gives 115.4 ps, and with the bench's model moved by its
  difference the frequency step reads 12.26 % (the phase step 8.60 %).

So the gap R52 names is the view's cubic surface: it overstates the ring's
gains by 2 to 7 % where the frequency step takes vint and vprop, and the
model, which shares it, corrects the step faster than the ring can. With
the ring's own table the transistors stand 12.26 % from the model, at part
(b)'s level at ff_hot (11.00 % in PC7, 12.83 % in C23), and the rest is what
part (b) already measures (the PFD, pumps and filter against the model).
The ring and divider alone, replayed under the run's recorded vint and
vprop from 16 cycles before the frequency step to 100 after it (RP4), check
that nothing else in the pll moves the ring. The run's traces go in as PWL
sources within 2 µV (vint) and 10 µV (vprop) of every recorded sample (861
and 4,082 points of 60,503), which moves the cubic's edges by 0.07 ps over
the window; the ring starts 16 of its cycles early and lands 3.16 ps from
the run's ph0 edge at the window's start. It then runs 56 ppm faster than
the pll's ring before the step and, with that offset out, leads it by up to
14.4 ps over the 100 cycles. Its lag behind the cubic reaches 76.8 ps
against the pll's 88.4 ps, and fed back it gives 15.26 % (13.53 % from the
pll's own ring). So the replay bears out the finding to about 15 % of the
lag. The rest is of the size that the 5 ps step moves a ring under vprop
kicks (+56 to +94 ppm at 5 ps against +11 to +18 ppm at 2.5 ps, RP1 and
RP2), and the replay's breakpoints are not the pll's; the divider's latency
in the replay reads 71.30 to 73.08 ps, as in the pll. The same replay at a
2.5 ps step (RP5) runs 1,104 ppm faster than the pll's ring (R51's step
error), and with that out it stays within 6.95 ps of the pll's edges; its
lag behind the cubic reaches 81.6 ps and fed back gives 14.03 %. Halving
the replay's step halves its distance from the pll's ring, so that distance
is the time step's, not the circuit's.

![ring and divider apart from the loop](img/replay_ff_hot.png)

What should go into the model's plant (the lead's change; neither
`model/loopsim.py` nor `decks/loopdeck.py` is edited here):

- The ring's frequency as a least-squares polynomial of total degree 5 in
  x = vint − vi_c and y = vprop − vp_c, f = Σ_{i+j≤5} c_ij x^i y^j (21
  terms), through a 7 × 9 grid of ring points over the view's span at the
  loop deck's own largest step, in place of the 8-term cubic. Its residual
  is the points' scatter (31 ppm RMS at 5 ps) where the cubic's is 375 ppm,
  and its slopes at the lock point are the plant's K_vi and K_vp (1.604 and
  0.519 GHz/V at ff_hot against the cubic's 1.659 and 0.538). The view
  (`behav/vco_div.sp`) takes the same polynomial, so that part (b) stays the
  model's twin (R26); a degree-4 fit leaves 55 ppm RMS and 1.616 and 0.524
  GHz/V.
- The latency stays fixed: 72.1 ps in lock against 71.5 ps from the restart
  run, within 1 ps through both steps.
- Nothing dynamic for the ring: under vprop kicks and along the run it
  follows its static table within 20 ppm (2.5 ps) and 100 ppm (5 ps).

Part (c) at 2.5 ps (PC9) reads the frequency step at 17.65 % against 19.42 %
at 5 ps (PC8), and the phase step at 7.91 % against 7.87 %, so the gap moves
by under 2 points with the step and is the surface's, not the time step's.
Its settled vint sits 2.2 mV lower than at 5 ps, the ring's step error of
R51 (`doc/model.md`). At 2.5 ps the ring runs −22 to +1,822 ppm from the
cubic, which the ring decks fit at 5 ps, but its slopes at the lock point
move little (1.615 and 0.520 GHz/V, RP2), so the table's finding holds
there. The replay of PC9's own waveforms was not run, and the other corners
were not run apart.

## What each row's figure comes from

- **lock, lock_typical**: part (b), from the wake after the logic's PRESET,
  on transistor PFD, pumps, filter and bias with the fitted view; given only
  when part (a)'s first ten transistor cycles are right.
- **power**: part (a), the whole transistor `pll` locked at 3.2 GHz.
- **phase_step_match, freq_step_match**: part (b) against the model on the
  same fitted surface; part (c) on the whole transistor `pll` is the
  transistor check, outside CI.
- **Settled phase error**: part (b)'s reads about 2 ps below part (c)'s and
  the pfdcp bench's static phase error (P9: +0.53 to +1.34 ps), which agree
  with each other (run PC at tt, ff_cold and ff_hot: +1.05 to +1.28 ps). The
  difference is the view's fdiv edge and latency, not the PFD, the pumps or
  the reference buffer: a user reads pfdcp's figure.

Earlier starts (the lock point with the reference 100 ps off, the logic's
sequence from vm) and their runs are listed in `doc/runs.md`.
