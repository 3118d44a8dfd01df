# Ring oscillator and phase buffers

This note covers `analog/ring.sp`, `analog/phase_buf.sp` and the block `phase_out`
in `analog/pll.sp`, which holds the ring, its 24 phase buffers, the eight 40 fF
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
3.2 GHz, hand deck) while vint still tunes the ring (K_vi/f 0.62 to 0.65 /V at tt). Tail,
replica and head are at 2 L_min. Each core node carries the 5-bit bank; a bit
at 0 connects its unit, so the band code raises the frequency. The two fine
units (0.62 and 1.09 fF) sit between the node and a PMOS switch to vdd; the
three coarse units (1.30, 2.76 and 5.72 fF) sit behind slvt transmission gates
of 2, 5 and 10 fins with their capacitors to ground, so that at band 31 no
floating plate, plate wire or junction of theirs loads the node (R40): at
doubled wire loads those plates had cost 13 % of the top band. An on gate adds
its plate's wire and junction to its unit, so the coarse units are sized for
carries of about one fine step at 1× and 2× (`doc/failures.md`, ring 16, 25,
26 and 29), and the gates keep about 1.7 fins a fF, since a weaker gate hides
part of its unit behind its resistance and raised K_vi/f at ss_cold by 13 %.
No device sits on a node only to load it (R35).

The ring's outputs p0..p7 are not core nodes. Each p(k) is driven by three
inverters on full rails from r(k+3), r(k+4) and r(k+5), which are centred on the
complement of r(k), so p(k) follows r(k); p(k) and p(k+4) share a weak latch. Each line ph(k) is driven by
three non-inverting `phase_buf` (two inverters each: slvt in the devices that
set the edges while running and are on while stopped, lvt in the two that are
off while stopped, for the standby leakage) from p(k-1), p(k) and
p(k+1). A timing error of one core node, of one output inverter or of one buffer
thus reaches a line with a third of its weight, and adjacent lines share two of
their three sources, so their spacing error is smaller again. Each tap device
is a separate device with its own input, so its offset is its own; no device is
written as parallel lines.

The ring stops with en low (R19): enb holds r0..r3 at 0 V and enb2, two
inverters later, r4..r7, so no front stands in the core and nothing fights;
the replica's vint and vprop gates go to 0 through pass gates with
pull-downs and vpc to vdd, so the head is off, with no switch in series with
the running replica; the output latches' pull-downs sit on a 16-fin en
footer. Every output p0..p7 and every line parks at vdd, line 0 into the
divider's tap included (the ring bench checks each against the rails). With
en high r0..r3 are let go first, so the restart is the same edge every time
(the model bench's restart runs measure the offset that follows). Every node
carries an equal 8-fin hold device, so the eight nodes load alike. Nothing
fights a hold with the head off, but its size sets the release order at the
wake and so the restart: at 2 fins the ring started 255 ps late and the first
edge was lost; at 6 fins it started 9 ps earlier than at 8, which turned
ff_hot's restart offset from +10.7 to −3.0 ps, and the loop bench's first
cycles there read 21 % from the model (runs RS2 and C18, `doc/failures.md`,
ring 29). The holds stay at 8 fins (R35). The stopped
ring and lines draw 0.053 to 5.636 µW over the corners (run RB13, with the holds at 2 fins; `doc/datasheet.md`).

## Ports

The ports and their order are those of the first design.

| Port | Meaning |
|---|---|
| vint, vprop | integral and proportional control, window 0.20 V to vdd - 0.20 V |
| en | high runs the ring; low stops it in the state above |
| b4..b0 | band, b = 16·b4 + ... + b0, b = 0 slowest |
| p0..p7 | phases, p(k+1) lags p(k) by T/8, p4 = not p0 |

`phase_buf` keeps `in out vdd vss`. In `phase_out` there are three of them on
each line (24 in all) where there were eight.

## Budgets and measured figures

| | Budget (architecture) | Measured | Run |
|---|---|---|---|
| ring power, tt, 3.2 GHz | 2.5 mW | 1.02 mW | P1 |
| 24 phase buffers and 8 taps, tt, 3.2 GHz | 1.5 mW | 1.52 mW | P1 |
| K_vi/f over bands and corners | 0.5 to 1.2 /V | 0.42 (ff_hot) to 0.94 (ss_cold) /V | RB13 |
| tt span | about 1.5 to 6.0 GHz | 1.45 to 6.47 GHz | RB13 |

Row 1 on the gated bank with 2-fin holds (runs RB13 at 1× and RX2 at 2× wire
loads, `signoff sim signoff/hokku.toml ring --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 4`,
the second with `--at wire_scale=2`, 2026-12-25): every band in order in band
and vint at every corner and both loads. The committed holds are 8 fins
(about 1.3 % slower at the top band: 4.472 GHz at ss_hot 2×, 2.152 GHz at
ff_cold 1×, hand probes); CI's ring bench (run C19) and the 2× runs (X4,
`doc/margins.md`) give the committed ring's figures.

| Corner | f_low 1× (GHz) | f_high 1× | overlap 1× (%) | f_low 2× | f_high 2× | overlap 2× (%) | K_vi/f (/V) | stopped (µW) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.447 | 6.466 | 51.6 | 1.400 | 6.038 | 57.5 | 0.62 to 0.66 | 0.280 |
| ss_hot | 0.926 | 4.902 | 32.5 | 0.899 | 4.533 | 45.8 | 0.62 to 0.68 | 2.201 |
| ss_cold | 0.990 | 5.542 | 43.2 | 0.960 | 5.112 | 55.7 | 0.87 to 0.94 | 0.053 |
| ff_cold | 2.162 | 7.819 | 64.8 | 2.087 | 7.389 | 50.4 | 0.54 to 0.55 | 0.162 |
| ff_hot | 1.982 | 6.947 | 60.1 | 1.914 | 6.571 | 41.5 | 0.42 to 0.44 | 5.636 |

The top band at ss_hot 2× is 4.533 GHz (4.472 with the 8-fin holds), 12 % over
row 1, which leaves room for the ring pair's 3 % (R40); the bottom band at
ff_cold 1× is 2.162 GHz (2.152).

The first ring's figures, before the gated bank (row 1 by runs R-corner, `signoff sim signoff/hokku.toml ring --corner <corner>`,
2026-12-22) and rows 3 and 4 (phases bench, runs Q-corner, `signoff sim
signoff/hokku.toml phases --corner <corner>`, 2026-12-22, 50 seeds at 10 mV):

| Corner | f_low (GHz) | f_high (GHz) | overlap (%) | K_vi/f (/V) | setting at 3.2 GHz | spacing (ps) | duty (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.307 | 5.851 | 52.9 | 0.62 to 0.65 | band 22, vint 0.389 V | 4.92 | 48.43 to 53.16 |
| ss_hot | 0.805 | 4.386 | 39.0 | 0.62 to 0.66 | band 28, vint 0.318 V | 5.40 | 46.24 to 51.62 |
| ss_cold | 0.856 | 4.946 | 50.5 | 0.86 to 0.91 | band 27, vint 0.332 V | 5.73 | 47.91 to 53.33 |
| ff_hot | 1.904 | 6.374 | 53.4 | 0.42 to 0.43 | band 16, vint 0.326 V | 4.82 | 47.59 to 52.29 |
| ff_cold | 2.072 | 7.166 | 59.6 | 0.53 to 0.54 | band 13, vint 0.357 V | 4.57 | 48.40 to 52.70 |

Rows 3 and 4 are not met: the spacing holds at tt, ff_hot and ff_cold only, and
the duty cycle at no corner. The per-pair sigma is 1.0 to 1.9 ps and the duty
sigma 0.6 to 0.9 %; the mean spacing errors are all below 0.3 ps, so the tap and
its dummies add no visible skew. The first ring gave 13.25 ps and 44.8 to
55.3 % on the same bench (hand run, tt, 50 seeds, 2026-12-22).

Power P1 is a hand deck at tt, band 22, vint 0.389 V, 3.20 GHz, every logic
level through a kit inverter, 2026-12-22.

## Known limits

- In the stopped state the interpolating stages disagree where the stopped
  wave front lies (p0, p3, p4, p7 and lines 0, 3, 4, 7 are driven two against
  one), so the block draws static current in standby (1.2 mW in the ring and 1.3 mW in the buffers, hand deck P1 with en low).
- The mean duty cycle moves with corner by about 2 % (means over the 50 draws:
  50.8 % tt, 48.9 % ss_hot, 50.7 % ss_cold, 50.0 % ff_hot, 50.6 % ff_cold,
  phases bench). Hand decks without mismatch put most of it in the line stage:
  its three staggered drivers fight until two of them have switched, and the
  fight's outcome follows the P:N ratio.
- K_vi/f spans 0.42 to 0.91 /V over the corners (2.2x), more than the trim's
  1.95x range; ff_hot sits below the plan's 0.5 /V.

## Bench cost

Both benches log their ngspice core-seconds (runs of 2026-12-22, on a shared
8-core machine under load). The ring bench took 401 (tt), 654 (ss_hot), 511
(ss_cold), 286 (ff_hot) and 278 (ff_cold) core-seconds: each run now carries the
pll's own `phase_out` (24 buffers and 8 taps) and the slow bands need steps of
5 ps at most, so the shorter segments (one period settled, two averaged) did not
make it cheaper than the first ring's bench. The phases bench took 253 (tt),
273 (ss_hot), 301 (ss_cold), 283 (ff_hot) and 279 (ff_cold), of which the band
and vint search is 29 to 62.
