# Design failures: cause and fix

Each entry: what was seen, in which run, its cause and its fix. Scratch runs
(hand decks outside the benches) are named as such; they were not kept.

## ring and phase_buf

1. **No tuning.** vint moved the ring by 0.9 % over the whole window (hand runs,
   tt, band 31). Cause: the tail was so strong that the starved rail vn sat at
   0.02 V and never starved. Fix: a much weaker tail (rvt 9 fins fixed, slvt 6
   fins on vint, slvt 2 on vprop).
2. **Main inverters too slow at 2 L_min**: 7.1 GHz unstarved against 11.3 GHz at
   L_min (hand runs, tt). Fix: main and latch inverters at L_min; the tail, its
   replica and the head stay at 2 L_min for flicker noise.
3. **Band range by current scaling went uneven**: a tail copy switched by b4 added
   only 52 % current, and K_vi/f came out 1.0 in one half of the bands and 0.6
   in the other (hand runs, tt). Fix: the band range from capacitors alone.
4. **Band overlap 19 % at ss_hot** (`signoff sim signoff/hokku.toml ring
   --corner ss_hot`). Cause: c_spread = 1.2 enlarges only the bank, so the top
   steps reached about 11 %, with K_vi/f 0.55. Fix: tail 9 + 6 fins (K_vi/f
   0.77) and a smaller bank unit; 41.9 % after.
5. **f_low 2.31 GHz at ff_cold**, a thin margin (`--corner ff_cold`). Fix: bank
   unit 1.15 to 1.2 fF, 2.22 GHz after.
6. **Simulator abort at en rising**: "timestep too small, trouble with node
   xr.enb" in band 20 at tt with a linear 10 ps en ramp and a 6.4 ps largest
   step; a 5 ps largest step passed. Cause not found. Fix: a multi-point en ramp
   in `decks/ringsim.py` and a stronger en inverter; the loop deck steps at 5 ps
   at most.
7. **Duty 52.4 % at tt with an 8:6 first buffer stage** (hand deck, tt). Fix:
   12:6, 50.2 % after.
8. **Rows 3 and 4 missed by the first ring.** On the phases bench (hand run,
   tt, 50 seeds at 10 mV, the first ring with one buffer a line, 2026-12-22)
   the adjacent spacing error reached 13.25 ps (|mean| + 3σ, σ 3.3 to 4.3 ps a
   pair) and the duty 44.8 to 55.3 %. The cause is review finding R2: the
   starved swing (0.18 to 0.55 V) leaves the main devices near threshold, and
   each buffer's first stage reads the slow starved edge through its own
   threshold. Attempts 9 to 11 follow.
9. **Attempt 1: wide swing and an averaging output stage** (hand runs, tt, 20
   seeds). An slvt core with a lightly starved tail, each output the average of
   three core nodes and one two-stage buffer a line gave 6.3 ps and duty 45.8
   to 50.8 %. Splitting the mismatch by block gave about 1.0 ps σ each to the
   core, the output stage and the buffers: each stage that reads a slow edge
   through one inverter's threshold adds about 1 ps an edge, whatever its size.
   A light tail gave K_vi/f of 0.15 /V only.
10. **Attempt 2: latched outputs and interpolating line drivers** (hand runs,
   tt, 20 seeds). With p(k) latched to p(k+4) and each line driven by three
   one-stage inverters from adjacent outputs, the spacing came to 3.6 to 5.0
   ps, the line drivers still 0.8 to 1.0 ps σ, duty σ 0.6 %. A feed-forward
   path from r(k+2) raised σ to 1.5 ps and a strong output latch raised the
   spacing, so both were dropped.
11. **Attempt 3, the present design** (`signoff sim signoff/hokku.toml phases
   --corner C`, five corners, 50 seeds, 2026-12-22): two-stage buffers, three a
   line. Spacing 4.92 tt, 5.40 ss_hot, 5.73 ss_cold, 4.82 ff_hot, 4.57 ff_cold
   ps; duty 48.43-53.16, 46.24-51.62, 47.91-53.33, 47.59-52.29, 48.40-52.70 %.
   Row 3 is missed at the slow corners and row 4 at every corner. The duty σ
   is 0.6 to 0.9 %, and its mean moves from 48.9 to 50.8 % with corner: the
   three staggered line drivers fight until two have switched, and the outcome
   follows the P:N ratio. Still open.
12. **Every seed the same draw** (first `signoff sim ... phases --corner tt`):
   6.92 ps with σ 0. The corner header's `.option seed=1` is read again by
   `mc_source`, so `setseed` had no effect. Each seed is now its own circuit
   file with `.option seed=N` ahead of the header (the first seed option read
   wins), read by `source`, and the bench fails if two seeds give the same
   spacings.
13. **No operating point with the ring stopped** (phases bench with mismatch
   at ff_cold; ring bench at ss_cold, bands 16 to 19, no mismatch). The stopped
   interpolating stages fight two against one, and gmin and source stepping
   fail. Both benches start from zero node voltages (uic) and raise en after
   150 ps.
14. **Timestep too small at vint steps** (ring bench, tt, bands 4 to 7,
   "vp#branch", then "vi#branch"). Breakpoints now stand only where a level
   changes, with 20 ps ramps, and a deck that aborts is run once more at half
   the largest step.
15. **Still open: the stopped ring draws current.** With en low the ring and
   its interpolating buffers draw about 2.5 mW (ring 1.2 mW, buffers 1.3 mW;
   hand deck, tt, 2026-12-22): in the stopped state the interpolating stages
   drive two against one at p0, p3, p4, p7 and lines 0, 3, 4, 7. Entry 18
   mends it on a branch that is not in the tree yet.

16. **Top band 3.80 GHz at ss_hot with doubled wire loads** (run X2, `signoff
   sim signoff/hokku.toml prescaler divider ring pfdcp phases model --corner
   tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 8 --out
   build/margins/x2`, 2026-12-22), against 4.386 GHz at 1×: row 1 fails at 2×.
   Doubling the wire loads cost 13 % of the top band. Cause: at band 31 each
   off bank unit leaves its floating bottom plate, with its own 0.15 fF wire
   load and the off switch's junction, in series with the unit's capacitor;
   the five units put about 1.0 fF on each core node at 1× and 1.6 fF at 2×
   (AC probe at ss_hot). With those plate wires removed as a test the top band
   reached 4.93 GHz. Attempts, each f_high at ss_hot 2× and f_low at ff_cold 1×
   from hand probes of bands 31 and 0 through the ring bench's own runs:
   - Attempt 1: hold devices from 8 to 2 fins, 3.89 GHz; plate switches
     halved, 3.90; output inverters from 8 to 6 fins, 4.30, not kept because
     rows 3 and 4 are measured through them.
   - Attempt 2: every unit behind a transmission gate from the node to its
     plate, the capacitor from plate to ground: 4.91 / 1.82 GHz, but the bands
     lost their order at ff_hot (band 15 above band 16), because an on gate
     adds its plate's wire to its unit and breaks the binary ratio.
   - Attempt 3: gates on the three coarse units only, binary sizes: 4.47 /
     1.87 GHz, in order, but the overlap fell to 15.8 % at ff_hot (bands 27 and
     28, 1×), since a gated unit gains its plate's wire while an off fine unit
     still loads the node.
   - Attempt 4 and 5: the coarse units sized so that each carry of the code is
     about one fine step at 1× and 2× (0.6, 1.2, 1.5, 3.2 and 6.8 fF): row 1
     met with margin at both loads (f_high 4.445 GHz at ss_hot 2×, f_low 2.050
     at ff_cold 1×, least overlap 28.7 %; `signoff sim signoff/hokku.toml ring
     --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/lead/ringB`,
     and 2× hand runs). The model bench on that ring (`model --corner
     tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/lead/modelA`) then
     missed row 5 at ff_hot: 12.49 MHz at N = 9 with trim code 7 at every N,
     because K_vp at the new lock points rose to 0.48 GHz/V against 0.40 with
     K_vi unchanged (K_vp/K_vi 0.26 to 0.44), which the trim law, holding
     K_vp/K_vi = 0.293, cannot see. The phases bench also read 5.62 ps at tt
     (4.92 before), 5.08 ps with the old draws kept. A met binding row at 1×
     outweighs row 1 at 2×, so the ring stays as it was, and row 1 at 2× stays
     listed after these attempts. The fix to try next is a trim law that sees
     K_vp (a count with vprop stepped) together with this bank.
17. **The ring bench ran out of periods at doubled wire loads** (run X2,
   ff_cold and ff_hot). Its span and step follow a guessed speed, and the top
   bands ran more than the span allows below the guess. The bench now runs
   once more at 0.6 of the guessed speed when a segment lacks its periods, as
   the model's ring runs already did; both corners then gave their figures
   (`--corner ff_hot,ff_cold --at wire_scale=2 --out build/margins/x2ringff`).

Entries 18 to 26 were made on the branches of issue 16 (2026-12-24). Their
circuits are not in the tree: merged, they missed the frequency-step row at
the fast corners (the loop, 15), so the tree stays as before and the branches
are kept in the history (commit 1823c1f). Each entry says what was seen on
its branch.

18. **Attempt 4: a stop with no fight** (hand runs, tt, `build/h/standby.py`,
   `build/h/probe.py`, 2026-12-24). The old stop held r0 high and r4 low against
   the main inverters, so the tail and head carried their running current
   through the fronts, and the three-tap outputs and lines fought at p0, p3, p4,
   p7 and lines 0, 3, 4, 7: 2,512 uW for the whole hand deck at tt (ring, lines,
   taps, parked divider and drivers). Every static state of the ring with two
   levels has two fronts, and a hold at a front is always a path from vdd to
   vss through the core (hold, core device, vn or vp, core device on the far
   node, hold), whatever the tail does. Fix: every core node held at 0 V (enb on
   r0..r3, enb2 two inverters later on r4..r7, so the restart is from r0..r3 high
   and r4..r7 low), the replica cut by a series switch on en and vpc pulled to
   vdd so the head is off: with every core gate low the tail is off too. Then
   547 uW: each output's latch NMOS half (gate on the complement, also high)
   fought the three taps, p0..p7 at 0.674 V. Removing the latch raised the
   spacing to 5.53 ps (attempt 6), so its NMOS halves went onto a 16-fin footer
   on en: every output at vdd, every line at 0 V, 68 uW for the whole deck, of
   which 0.80 uW is phase_out (the ring bench's standby deck). Frequency at the
   tt setting fell 1.4 % (3.2035 to 3.157 GHz at band 22, vint 0.389 V) from the
   replica switch's drop.
19. **Attempt 5: one inverting line stage from the outputs centred on the
   complement** (hand runs, `build/h/probe.py`, nominal; `build/h/mc.sh`, tt,
   20 seeds, band 22, vint 0.389 V). Each line driven by three single inverters
   from p(k+3), p(k+4), p(k+5) (12:9 slvt), in place of three two-stage buffers
   from p(k-1), p(k), p(k+1): each edge then passes one N and one P after the
   core, and one stage fewer. Nominal line duty 52.84 tt, 52.80 ss_hot, 53.51
   ss_cold, 53.17 ff_hot % (spread 0.71 %, against 48.96 to 50.82 % before on
   the same probe); 12:12 gave 48.28 % at tt. Spacing 4.76 ps (4.86 for the
   earlier design on the same draws), duty sigma 0.54 to 0.73 %. By group (the
   mismatch on one group only, `build/h/split.py`): core 0.57 to 1.03 ps sigma a
   pair (main inverters 0.63 to 1.01, latch halves 0.26 to 0.38, tail and
   replica 0.02), output taps 0.42 to 0.78, line drivers 0.65 to 0.95; duty
   sigma core 0.34 to 0.53 % (main 0.43 to 0.49, latch 0.21, tail and replica
   0.17, common to all lines), taps 0.18 to 0.32, line 0.26 to 0.40. The core's
   main inverters are the largest share.
20. **Attempt 6: sizes and flavours tried on that stage, none kept for rows 3
   and 4** (hand runs, tt, 20 seeds, or nominal at five corners): no output
   latch 5.53 ps; output latch 3:3 4.82; line latch (ph(k) from ph(k+4), 4:3)
   4.69; line drivers 16:12 4.68, 24:21 4.77; output taps 6:6 4.86, 10:10 and
   12:12 4.71; core latch 3:3, 4:4 and main 3:3 with latch 3:3 4.59 to 4.78 (the
   band moves, the spread of the figures is the 20-seed sampling's). Taps with
   lvt pull-downs moved the lines' nominal mean duty over the corners by 2.05 %,
   with lvt pull-ups by 0.78 % at 53 % (1.36 to 1.43 % once centred). Cause of
   the floor: with a fixed 10 mV on every device line, size does not shrink an
   offset; only overdrive and averaging do, and the core's main inverters
   (starved, about 0.4 V of overdrive) dominate the spacing.
21. **Attempt 7: slvt line drivers stand off leaking in standby** (ring bench's
   standby deck by hand, `build/h/sbt.py`, ff_hot): 16.4 uW with 16:14 slvt
   drivers, against 10 uW; the off slvt pull-ups leak about 35 nA a fin at the
   full supply. lvt pull-ups (20:14 and 20:15, equal weights): 6.6 uW, but the
   nominal mean duty then moved by 1.13 and 1.45 % over the corners.
22. **Attempt 8, kept: side drivers at half the centre's size** (1:2:1 weights,
   phase_buf 30:24 lvt/slvt and phase_side 15:12). Nominal mean duty over the
   five corners within 0.76 % with 30:23 and 15:11 at the hand probe's settings
   (50.08 to 50.84 %); the fight over the stagger is halved. At the phases
   bench's own settings the kept sizes read 50.02 % at tt and 49.10 % at ss_hot
   nominal (its search runs): the duty also follows vint (-0.9 % for +50 mV at
   ss_hot), and the bench's vint differs from the hand probe's. 50 seeds at tt (`build/h/mcs.sh F1 ... tt 50`, searched
   band 23): 4.95 ps, duty 47.82 to 52.22 % (mean 49.97 %, sigma 0.58 to
   0.73 %); equal slvt 16:14 drivers on the same ring 4.93 ps and 48.46 to
   53.01 %, equal lvt 20:15 5.13 ps and 48.03 to 52.63 %.
23. **Sampling of the 20-seed hand runs.** One device added to the ring before
   its outputs (the latch footer) shifts every later device's draw by one: the
   same circuit read 4.80 ps before and 6.66 ps after (a dummy device in the
   footer's place gave 6.66 with the footer's function removed, run Qd). The
   20-seed comparisons above therefore rank only changes that keep the draws;
   the row is judged at 50 seeds, and even there one draw sequence is one sample.
24. **Attempt 8 on the phases bench, five corners** (run Q2, `signoff sim
   signoff/hokku.toml phases --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out
   build/fin_ph`, 2026-12-24): spacing 4.95 tt, 5.65 ss_hot, 5.69 ss_cold, 4.54
   ff_hot, 4.42 ff_cold ps; duty 47.82-52.22, 46.66-51.55, 47.19-51.94,
   47.87-52.17, 48.03-52.06 %; mean duty 49.88-50.05 tt, 48.98-49.13 ss_hot,
   49.44-49.59 ss_cold, 49.89-50.07 ff_hot, 49.92-50.10 ff_cold %, duty sigma
   0.53 to 0.81 %. Row 3 is still missed at the slow corners (5.40 and 5.73 ps
   before) and row 4 at every corner but by less (46.24 to 53.33 % before). The
   mean now holds within 0.1 % of 50 % at tt and the fast corners; at the slow
   corners it sits 0.5 to 0.9 % low. Cause of what is left: three sigma of the
   duty is 1.6 to 2.4 % by itself, most of it from the starved core's main
   inverters, which no line stage can average. The aim (4 ps, 49 to 51 %) is
   out of reach of any output or line stage on this core. The fix to try next
   is the brief's second ring coupled node to node (each output averaging six
   core nodes), which touches the bank's lines, the tail and the noise model.

25. **Attempt 6 for row 1 at 2×: the gated bank again** (hand probes with the
   ring bench's own deck code at the window's ends, and the ring and model
   benches, branch i16-bank, 2026-12-24; not merged). The coarse units
   behind transmission gates with their capacitors to ground, the fine ones
   behind PMOS switches as before: 0.6, 1.05, 1.55, 3.3 and 7.0 fF with gates
   of 1, 2 and 4 fins (unit 1 at 1.2 fF made the carry into bit 1 the largest
   step, 2.3 fine steps). Row 1 met at 1× and 2× (f_high 4.598 GHz at ss_hot
   2×, f_low 2.134 at ff_cold 1×, least overlap 33.8 %), and row 5 at ff_hot
   (8.96 to 10.52 MHz), where attempts 4 and 5 had failed on the old trim law.
   But row 5 failed at ss_cold: 8.55 to 14.62 MHz (`signoff sim
   signoff/hokku.toml model --corner ss_cold`). Cause: a 1-fin gate on 1.55 fF
   hid part of its unit on ss_cold's slow edges, less as vint sped them, and
   K_vi/f rose 13 % (1.003 against 0.884 /V), with the trim law already at
   code 0 there.
26. **Attempt 7: the gates at about 1.7 fins a fF** (2, 5 and 10 fins, coarse
   units 1.25, 2.65 and 5.5 fF; same runs). K_vi/f at ss_cold back to the old
   ring's (0.884 /V); row 1 met at every corner at 1× and 2× (f_high 4.391 GHz
   at ss_hot 2×, f_low 2.185 at ff_cold 1×, least overlap 36.1 %, every band
   in order; half of the ten settings by the bench, the rest by probes). Row 5
   still fails at ss_cold, 9.86 to 14.87 MHz: the lock points land within
   about ±35 mV of vm wherever the band grid puts the target, and at ss_cold
   the ring's K_vi changes 1.8 times over that span (N = 8 locks at 0.299 V,
   3.81 GHz/V), with trim code 0 the lowest. The old bank meets row 5 there
   only by where its bands land. The fix lies outside the bank: trim codes
   below today's code 0 (about two more steps down), or a band choice that
   keeps the target at or above vm. Row 1 at 2× stays listed.
27. **Attempt 3 for the stopped ring: 11.605 µW at ff_hot** (ring bench at
   five corners, run S5, branch i16-stop, in the tree from commit a2c23cf).
   With en low every core node is held at 0 V, the replica is stopped at its
   gates (no switch in series with it, entry the loop 16) and the output
   latches' pull-downs sit on a 16-fin en footer, so every output and line
   parks at vdd with no fight: 0.626 µW at tt, 4.724 at ss_hot, 0.119 at
   ss_cold, 0.353 at ff_cold. At ff_hot phase_buf's slvt Np1 and Nn2 leak
   across the whole supply (7.5 µW of the 11.605). Cause: the line drivers
   take slvt for the overdrive that sets their edges (rows 3 and 4); a
   parked two-stage buffer always has one device of each stage off across
   the supply. Fix not yet made: lvt in those two devices (about a tenth of
   the leakage) needs the line stage's duty centred again on the phases
   bench. The row `ring_standby` (the architecture's 10 µW) is printed by
   the ring bench and listed as missed at ff_hot.
28. **Attempt 4 for the stopped ring, met: lvt in the two phase_buf devices
   that are off while stopped** (branch i16-pbuf, commit f564467,
   2026-12-24). With the lines parked at vdd, Np1 and Nn2 are off across the
   supply; in lvt an off fin leaks about a sixth of slvt's at ff_hot (a
   one-fin probe at every corner) and drives 0.85 to 0.89 of it, so Np1 went
   from 5 slvt to 9 lvt fins and Nn2 from 9 slvt to 10 lvt; Nn1 and Np2, on
   while stopped, stay slvt. Ring bench (run RB12): standby 5.864 µW at
   ff_hot and 2.313 at ss_hot; row 1 unchanged (f_high 4.3885 GHz at
   ss_hot, 6.3793 at ff_hot; overlap 39.14 %). The lvt fall path moves the
   mean duty more at the slow corners: nominal 50.72 % tt, 49.32 ss_hot,
   51.21 ss_cold, 49.43 ff_hot (50.79, 48.97, 50.68, 50.00 before); no whole
   fin count keeps every corner within ±0.45 %. The first try, 7 lvt fins in
   Np1 and Nn1 at 4 (commit 1d8b2e5, 5.600 µW), put ss_hot's highest duty at
   52.009 %, over the 52 % that the tree met there. Phases bench with 50
   seeds (run PH12): spacing 4.890 ps tt and 5.378 ss_hot (4.92, 5.40
   before), duty 48.160 to 53.233 % tt and 46.415 to 51.982 % ss_hot. The
   line drivers' power at tt, 1.514 mW against 1.523 (hand deck).

29. **Attempt 8 for row 1 at 2×, met: ring 26's gated bank with R35's
   devices gone** (issue 28, runs RB13 and RX2, 2026-12-25: `signoff sim
   signoff/hokku.toml ring --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 4
   --out build/p28/rb/x1`, and the same with `--at wire_scale=2 --out
   build/p28/rb/x2`). The always-off Nfp0–7 are gone and the hold devices
   Nfn0–7 went to 2 fins (nothing fights them with the head off); the coarse
   units sit behind slvt transmission gates of 2, 5 and 10 fins with their
   capacitors to ground, as in entry 26, and every unit is 4 % larger than
   there (0.62, 1.09, 1.30, 2.76, 5.72 fF), because without Nfp the bottom
   band at ff_cold 1× read 2.208 GHz against the 2.2 GHz aim (hand probe,
   `build/p28/probe.py`); with them 2.162. Row 1 at every corner at 1× and
   2×: f_high 4.902 GHz at ss_hot 1× and 4.533 at ss_hot 2× (3.803 before),
   f_low 2.162 at ff_cold 1× and 2.087 at 2×, least overlap 32.53 % (ss_hot
   1×), every band in order in band and vint at both loads; stopped 5.636 µW
   at ff_hot. K_vi/f over the bands 0.42 (ff_hot) to 0.94 (ss_cold) per V,
   as before. Row 5 on this ring needs trim codes below the old code 0
   (the loop rows, 7). The model bench on it (run M8) then read relock 50 to
   65 cycles at every corner against 12 to 19: the ring started 198 ps after
   the wake's reference edge instead of 59 ps before it (restart deck at tt,
   N = 8), so the first phase error was 280 ps. Cause: the hold devices' size
   sets the release order at the wake, r0..r3 against r4..r7; at 2 fins the
   first edge is lost. Restart decks at tt with 2, 4, 6 and 8 fins (run RS2,
   `build/p28/rs/rs.py`): ring start +198.0, −83.8, −66.4 and −56.9 ps from
   the wake's edge. With 6 fins (commit f0f5140) CI (run C18) then failed on
   the loop bench: at ff_hot the restart offset turned from +10.7 ps (8 fins)
   to −3.0 ps (restart decks at ff_hot, N = 8, band 15, 0.3353 V), so part
   (a) started with −112.8 ps instead of a positive error, and there the
   transistors corrected 76.8 % in ten cycles against the model's 94.2 %,
   21.25 % apart (limit 20 %; ff_cold, negative as before, read 16.18 %, and
   18.44 % in C17). The holds went back to 8 fins: the top band at ss_hot 2×
   4.472 GHz, the bottom band at ff_cold 1× 2.152 GHz (hand probes). Part
   (a)'s disagreement on negative first errors (16 to 21 %) is left open
   (`doc/loop.md`). The ring bench figures above are of the 2-fin holds; CI
   and the 2× runs (C19, X4) give those of the committed ring.

## prescaler, counters, divider

1. **First stage wiring gave divide-by-2 and 1 instead of 4 and 3** (hand deck,
   tt): T3 never went high. Cause: a wrong reading of the stage order and
   ratios of the paper's flip-flop (its figure is not in the reference text;
   section 2.3 describes it in words). Fix: every wiring and ratio of the
   three-stage E-TSPC flip-flop tried as a divide-by-2 at 4.4 and 1.0 GHz, the
   working one kept.
2. **First fdiv edge after N - 1 clock edges** with the clock parked high (hand
   deck, tt). Cause: T2 undefined while parked; on run rising, M6 cleared T3 and
   the state moved one step ahead. Fix: a parking device holds T2 low; N edges
   with the clock parked high or low.
3. **Prescaler bench had no operating point at tt.** Cause: run high from t = 0,
   and a running divider has no DC solution. Fix: run low at the operating
   point.
4. **An lvt prescaler miscounted at ff_hot below about 2 GHz** (hand decks: the
   divider off by 2 to 5 at 2 GHz, the prescaler alone dividing by 1 and 2 at
   1 GHz). Cause: ratioed nodes near 0.6 V leave the lvt PMOS M5/M11 partly on,
   so T3 and qn2 drift in the clock-low half. Fix: an all-rvt prescaler.
5. **No operating point at the cold corners for five dividers in one deck**
   (every node NaN; one or two dividers converge). rshunt, gmin and itl did not
   help; cause not found, it looks numerical. Fix: the prescaler and divider
   benches ramp the supply from 0 over 50 ps with run low until 250 ps.
6. **N = 8 miscounted at ff_hot below 1.0 GHz** (hand sweep through the pll's
   tap: off by 2.07 at 0.7 GHz, by 4 at 0.5 GHz; N = 6 and 10 divided down to
   0.5 GHz). At divide-by-4 in every prescaler cycle, each counter flip-flop's
   second-stage node floats for a whole q-high half and its state for a whole
   q-low half (4 ns at 0.5 GHz), and the lvt devices leak both away at ff_hot.
   Weak keepers (1 fin rvt, 2 L_min) fix it: a PMOS on the precharged node and a
   feedback inverter on the state. After the fix every N divides at 0.5 GHz at
   ff_hot, 8.5 GHz at ss_hot and 7.0 GHz at ss_cold (hand sweep), and the
   prescaler and divider rows are met at five corners (runs in
   `doc/pumps_divider.md`). The keepers add about 10 ps to the ck-to-fdiv delay.
7. **A first keeper froze the counters** (hand deck, tt, 4.4 GHz). An NMOS
   keeper of the low second-stage node, gated by the old state, held the node
   at 0.43 V against the precharge; put on the clocked foot, it discharged a
   node that had to stay high. The low node has no keeper now; the evaluation
   stack drives it.

8. **The clock sweep judged every clock as 4.4 GHz** (`make margins`,
   2026-12-22). Both decks compared the output period with a typed 4.4 GHz, so
   at `--at fck=5g` they printed errors of 0.36 and 0.48 for a divider that
   counted right. The decks now take the input period from their own clock
   source over 40 periods; at 4.4 GHz the figures are unchanged to the printed
   digit (div3_err 0.002676 at ss_hot before and after).

9. **The parked prescaler fought itself in STANDBY** (R36; the standby deck,
   `decks/standby.py`: divider 24.805 µW at tt, 34.901 at ff_hot). With `run`
   low the stopped ring parks ck high, so M6 was on against M5 (gate T2, held
   low) and the parking PMOS on T3 (35 to 47 µA). Fix: a footer under M6 gated
   by `run` (2 fins lvt), off while parked; the parked state is unchanged and
   the divider draws leakage only. Held with ck low, T1, T2 and T4 still fight
   their precharge devices (68 µW at tt, hand operating point); the pll never
   holds that state. Taken out again before landing: with the footer in, the
   loop bench's part (a) at ff_cold stopped at 5 ps ("timestep too small" at
   refb, run C21) and at 2.5 ps read 72.5 % corrected in ten cycles against
   the model's 96.2 %, 31.7 % apart against the 20 % limit (run C22; 84.2 %
   and 14.1 % on the tree before, C20). The footer is not the cause: C20's
   own deck, on the circuits before either standby fix, reads the same
   72.5 % at 2.5 ps (run DG-D, every edge within 0.1 ps of C22's), and the
   holder gate of entry 19 does not move it either (DG-A, DG-B). The
   figure depends on the step (the loop, entry 18). The footer stays out
   only because with it the 5 ps deck stops and the ladder runs the finer
   step; R36 stays open until part (a) at ff_cold is settled.
   Back in (issue 35): part (a) now judges the odd half of two starts on the
   deck's own schedule (the loop, entry 18), and with the footer it reads
   1.25 to 5.41 % from the model at five corners (runs SF1 to SF5); at
   ff_cold its 5 ps decks still stop at refb and both run at 2.5 ps.

## pfd, cp_int, cp_prop, loop_filter, bias

1. **Bias reference dead with en high** (hand deck, tt: ib 0.02 µA). Cause: the
   en pull-ups were gated by the inverted enable. Fix: gated by en; ib 9.7 µA.
2. **cp_int op-amp failed at the window ends** (DC sweep: hold 58 mV above vint
   at 0.20 V). Cause: an NMOS and a PMOS 5-transistor OTA with tied outputs; no
   single vbp kept both pairs saturated. Fix: one slvt NMOS pair and slvt P
   sources so vbp sits high; hold tracks vint within 1 to 5 mV.
3. **cp_int up/dn mismatch 8 %** (operating point at 0.35 V). Cause: 4-fin rvt
   switches dropped 0.19 V at mid-rail. Fix: lvt 12-fin P and 8-fin N switches
   with replica switches at the same current per fin; ≤ 0.41 % after, 1.04 % at
   ss_hot, 0.50 V (pfdcp bench, all corners).
4. **cp_prop 25 % low** (65 µA at code 0). Cause: a 2-fin rvt enable switch in
   the ib path limited ib to 7.6 µA, and the steering switches dropped 0.15 V.
   Fix: slvt 4-fin enable switch, slvt 24-fin steering.
5. **No operating point** for the pumps, filter and bias together, though each
   converged alone; floating middle nodes of series trim stacks were one cause
   (replaced by a static decode and one switch a segment). rshunt of 1e12 or
   1e11 and KLU did not help; `.option rshunt=1e10` did. The pfdcp bench and the
   loop deck carry it (35 pA a node at 0.35 V: to be accounted for in the droop
   bench).
6. **Static phase error +4.8 ps at tt, +6.4 at ss_hot, +6.0 at ss_cold** (first
   pfdcp runs). Cause: a net dn charge of about 0.09 fC a cycle; the dn pulse
   was 1.4 ps longer. Fix: the up flip-flop's reset passes an extra
   transmission gate so up ends later; it over-corrects to -2.5 to -4.4 ps
   (pfdcp bench, all corners); re-tuning it is open.
7. **Trim ratio code 7 / code 0 only 2.58** on both pumps. Fix: segments
   re-rounded (cp_int base 40 fins); 2.59 to 2.64 after.
8. **cp_int's output floated in standby** (second review, case 3; the
   pump-and-filter operating point with en low and iso open did not converge,
   hand deck at tt). Cause: with en low both sources steer into hold and `out`
   is held by nothing once iso opens. Fix: cp_int senses vint through its own
   port for the op-amp, and a transmission gate parks `out` on `hold` while en
   is low, so closing iso shares no charge with C_i.
9. **vpb was a 5 kΩ divider point; the lock crept.** The proportional pump's
   mean current returns through R_p into vpb, whose Thevenin resistance (10 kΩ
   ‖ 10 kΩ with 10 pF) equalled R_p, so vpb moved with it: a slow pole in the
   proportional path. Seen in a behavioural loop run with the transistor ring
   (vprop 14.9 mV above 0.35 V at 26 ps of phase error, 2.5 times
   R_p·I_p·e/T) and in the transistor loop at tt (the phase error crept from
   30 to 5 ps over 300 ns, time constant about 135 ns; at ss_cold still -22.7
   ps and moving at the end of the span). Fix: vpb is the vm tap through a
   two-stage op-amp follower (20 Ω at 100 kHz, 140 Ω at 3 MHz, 460 Ω at 10
   MHz at tt, hand AC deck); the transistor loop then locked in 162.5 ns at tt
   and 287.5 ns at ss_cold (run S1 in the datasheet).
10. **I·R_p/vdd drifted -4 to +9 % of tt** (pfdcp at five corners, trim ratio
   1.10: -4.1 % ss_cold, +9.2 % ff_hot). The main cause was the bias reference
   OTA, whose slvt PMOS pair left saturation at ff_hot (64 mV across the input
   device on its output side), an offset from -7.1 to +12.6 mV. An NMOS pair
   with a load diode at the reference's current per fin and the reference at vm
   (Rref 35k) bring the offset to -0.9 to -2.3 mV and the drift to -3.5 to
   +3.8 %. Still open: the drain voltages of the bias and pump mirrors
   (`doc/pumps_divider.md`).
11. **pfdcp without rshunt** (pfdcp at tt): most operating points fell back to
   source stepping or a transient operating point, minutes each.
   `.option rshunt=1e10` stays in pfdcp only, where no droop or leakage is
   measured (its current is 3e-6 of I_i); the droop decks run without it.

12. **The static phase error passed −5 ps at the slow corners** (stretch row,
   run C9: −5.08 ps at ss_cold, −5.06 at ss_hot, against −4.64 and −4.65 in
   run PB). Cause: the trim steps went from 1.10 to 1.15 (the loop rows, 6),
   so the pfdcp bench's code 4 carries 1.75 times I_p0 instead of 1.46, and
   cp_prop's up/dn mismatch, which is not servoed, grows with the current
   (−8.65 % at ss_hot, code 7). Not mended; listed (`static-phase-error`,
   `cp_prop-mismatch`).

Entries 13 to 18 were made on the branches of issue 16 (2026-12-24); as the
ring's entries 18 to 26, their circuits are not in the tree yet (the loop,
15).

13. **Entry 12's cause was wrong: the PFD set the static phase error**
   (hand run H6 on a scratch copy with the old `pfd.sp`, and run P7, both on
   the pfdcp bench with each pump on the real loop filter). With the old PFD
   the new bench reads −5.29 ps at ss_cold and with the new one +1.17 ps, with
   cp_prop unchanged: cp_prop's charge never reaches C_i, and the error follows
   the PFD's up and dn timing at cp_int's switches. The figure is +0.32 to
   +1.17 ps at five corners now (P7), +1.88 and +1.91 ps at ss_hot and ss_cold
   with doubled wire loads (P8).
14. **cp_int's hold loop rang** (review R21; loop gain broken at the op-amp's
   hold gate, hand runs at tt): crossover near 18 MHz with the pumps on and 7°
   of margin; with up and dn on the output noise peaked 20.5 dB over its floor
   near 19 MHz. Attempt 1, the review's resistor in series with Ccomp (5, 10
   and 20 kΩ): 7, 4.5 and 6 dB, and 2.2 dB at best with Ccomp doubled and a
   larger replica and tail. Cause: above the zero the op-amp's own output noise
   reaches the sources' gates through the resistor. Fix: 120 kΩ in series with
   C_hold (a zero at 6.6 MHz in the feedback path, so the op-amp's noise still
   falls off on Ccomp): margin 71 to 80° at vl and vh, pumps on and off, at tt,
   ss_cold and ff_hot; the peak 0.71 to 1.27 dB over the floor at five corners
   (hand runs H5; model bench runs M7 to M9, which print
   `cpi_hold_peak_db_vl` and `_vh`). With C_hold back on vss the check reads
   +20.45 and +20.83 dB.
15. **The PFD's shortest pulse was twice what the pumps need** (model bench's
   PFD deck by hand, ss_hot): 106 to 114 ps from two NAND2 and two l = 40n
   inverters in the reset, against about 50 ps for cp_int's dn side to reach
   95 % of its charge (charge against width, hand run at ss_hot; cp_prop needs
   22 to 27 ps). Attempt 1, the two slow inverters out: 75.5 ps. Fix: one
   AOI21 and one inverter a flop: 53.8 ps at ss_hot, 49.1 ss_cold, 39.5 tt,
   34.3 ff_hot, 31.3 ff_cold, no dead zone at any corner (hand runs H4). The
   width gain went from 1.01 to 1.08 to 1.10 (the lagging pulse shortens by 2
   to 3 ps as the offset grows to 16 ps); the model does not use it.
16. **cp_prop's up and dn paths differ by a mirror** (review R22; hand DC
   decks with each side on alone and out held by the deck, five corners, codes
   0, 4 and 7, out at vpb ± 150 mV). The up side goes through one more mirror,
   whose drains sit up to 70 mV apart: −1.1 to −8.6 % at vpb, down to −36.9 %
   over the range. Attempt 1: the dn reference run at out's drain voltage (an
   op-amp holds a copy of the on dn switch at out and drives vbn), and a
   replica loop setting the up sources' gate so that a 1/12 copy of an up and
   a dn source meet at out's voltage, with 80-fin steering switches behind a
   local driver a line. With out held by the deck it met ±2 % everywhere
   (+1.97 % at worst, ss_hot, code 0, vpb + 150 mV) and 45 ps pulses matched
   within 0.7 %. In the closed transistor loop it failed (loop part (a) at tt,
   run S3): in the first ten cycles vprop rose only 10 mV over vpb against 20
   to 28 mV with the old pump (48.5 % of the first error corrected against
   78.3 %, run S4), and once cp_int started vprop fell 38 mV below vpb while
   the phase error grew to +132 ps. Cause, not yet shown: both op-amp loops
   take out, which is vprop itself on R_p and C_p, as their reference, so each
   pulse moves the pump's own bias, and they settle in 3 to 5 ns against a
   2.5 ns cycle; the held-output decks could not see it. The old pump stays,
   and the item stays listed (`cp_prop-mismatch`).
17. **I_p0·R_p/vdd drifts −3.9 to +3.5 % of tt** (entry 10's open part, hand
   DC decks at five corners). Cause: the bias outputs' drains sit 30 to 40 mV
   from the reference's. With attempt 1 of entry 16 the pump's reference ran at
   out's voltage, vpb in lock, the drain voltage of the bias's own reference,
   and the drift fell to −0.24 to +0.45 % of tt (bias reference and outputs at
   20 and 19 fins so I_p0 stayed 113 µA); it left with that pump. Still listed
   (`bias-ratiometric-drift`).
18. **The new PFD woke with a stale dn** (loop part (a) at tt on the branch
   with the AOI21 reset, run S2: the phase error grew from +167 to +866 ps in
   ten cycles, −419.6 % corrected). en rises right after a ref edge, while ref
   and often fdiv are high, so the clock gates give both flops an edge; with
   the reset released one gate after en the dn flop kept it, and the PFD ran a
   cycle behind. The old reset's four inverters had covered that edge by
   chance. Fix: enb three slow inverters after en, so the reset holds past the
   enabling edge (run S4: 78.3 % corrected, −0.07 ps at the last edge). The
   shortest pulse does not change, since qu·qd's path is the same.
19. **cp_prop's dump-node holder drew 9.9 µW in standby** (review R37; the
   standby deck, runs SB2 and SB3: 3.5 µW at ss_cold to 28.1 at ff_hot). Cause:
   the holder, two diodes on x from vdd to vss, had no enable, so it conducted
   (14 µA at tt, 38 at ff_hot) with the pump's sources off. Fix: a 64-fin rvt
   header (gate enb) above Nxh_p and footer (gate en) below Nxh_n. The holder
   runs near weak inversion, where a few mV of drop cost a tenth of its
   current: 8-fin switches raised x's impedance 36 % at tt, 32 fins 9 %, 64
   fins 5 % (trim 0; 4 % at trim 7), with x within 1 mV (hand runs XH1, XH2);
   lvt and slvt switches did no better for their size. cp_prop now draws 0.003
   to 0.079 µW in standby (runs SB7, SB10), and pfdcp's currents and mismatch
   at tt, ff_hot and ss_cold moved by under 0.01 % of their values, its static
   phase error by 0.01 to 0.02 ps (run PF2). In standby x floats where the
   leakage puts it (0.07 to 0.62 V in a hand deck with the standby deck's 0.1
   nS shunts, 0.49 V at tt with 1 pS; run XH5), and at the wake the holder
   brings it within 5 mV of its level in 1.4 (ff_hot) to 7.8 ns (ss_cold),
   against 1.3 to 3.7 ns with x held (run XH4).
20. **cp_int's sources run on in standby** (issue 29; runs SB2, SB3, CS1): with
   en low the main sources dump into hold through Nsp_x and Nsn_x, 7.4 µA at
   trim 0 and 35.2 at trim 7 (tt; 10.0 and 48.1 at ff_hot), beside the replica
   (5.1 to 7.5 µA) and the op-amp (0.5 to 0.8 µA) that the architecture keeps
   on. Not mended. Opening the main sources' mirror with en (as cp_prop's
   Nen_s, Nen_g, Nen_q; the up side through a pmos from vbp) leaves cp_int at
   3.9 to 4.2 µW at tt and 5.5 to 6.1 at ff_hot (runs CS2, SB8, SB9), but en is
   cpi_en, which the sequencer raises when cp_int enters (LOCK_WAIT, with iso),
   not at the wake. On en's rise the dn sources are back within 0.6 ns; the up
   sources' gates share charge with vbp and start up to 5 % low, within 1 %
   after 3.6 to 8.6 ns and 0.1 % after 6 to 21 ns (tt and ss_cold, trims 0 and
   7; run CS3); with a 10 mV offset on the base up source (one sigvt), the hold
   loop, which in standby balanced the replica alone, takes 9 (tt) to 14 ns
   (ss_cold) to bring it within 1 % and about 60 ns to 0.1 % (run CS4). That
   restart would fall in the loop's first cycles. Proposed instead: the mirror
   opened by a signal that rises at the wake (cpp_en, a port of its own on
   cp_int), which leaves the 20 ns to entry for it; the replica and op-amp
   alone still exceed the 5 µW of pumps and filter at ff_hot (5.5 to 6.1 µW).

## the loop

1. **The whole pll deck had no operating point** (hand run, tt: gmin and source
   stepping failed). Cause: the pump, filter and bias cluster with the integral
   pump disabled and iso open (pfdcp failure 5 and entry 8 above). Fix:
   `.option rshunt=1e10` in the loop deck (1e9 since, entry 4).
2. **A loop run stopped on duplicated time points** (hand run, tt, transistor
   divider in a behavioural loop). Cause: ngspice writes a breakpoint twice;
   the strict time check of the measurement rightly refused it. Fix: the wrdata
   reader drops the earlier of two samples at an equal time, and still refuses
   time that runs backwards.

3. **A slowly creeping tail passed for lock.** At ss_cold the phase error was
   still moving 0.25 ps a cycle at the end of the span, yet its last 16 cycles
   lay within 5 ps of their mean, so a lock of 340 ns with a settled value of
   -22.8 ps was printed (`signoff sim signoff/hokku.toml loop` at five
   corners, before the vpb fix). Cause: the settled value was taken from the
   tail without checking that the tail had stopped moving. Fix: the lock
   measurement also requires the means of the tail's two halves to agree
   within 1 ps; a pytest case with such a creep now fails to lock.
4. **The operating point failed at ss_cold and the transient at ff_hot**
   (same five-corner run): with rshunt 1e10 no DC solution at ss_cold; at
   ff_hot "timestep too small" on node vl just as the 10 ps control edges
   switched at closing. Fix: rshunt 1e9 (0.35 nA a node at mid-rail) and 30 ps
   control edges, the edge of a logic output; hand decks of both corners ran
   through, and so did all five corners after.
5. **The behavioural loop read ±5 ps of phase noise** (hand run, `make
   loop-behav`, after the vpb follower went into the behavioural bias too):
   no lock, "last 16 cycles wander 5.27 ps". Cause: the behavioural ring kept
   its phase on a node that counted cycles (over 1,000 V by the end), and
   ngspice's relative tolerance on that node became several ps of phase
   error; with 1 or 2 ps steps the run aborted on that node. Fix: the
   behavioural ring turns a bounded quadrature pair (cos, sin) instead; the
   behavioural loop then locked in 225.0 ns at tt (hand run, `make
   loop-behav`). The XSPICE bridges of the behavioural PFD still time edges
   to a step (up to 5 ps, a single-cycle spike now and then).

6. **A 6.25 ps largest step distorted the phase-step response** (hand runs L3
   and L4, `python3 benches/loop.py --corner tt --steps-per-ref 400|500`,
   2026-12-22, same netlist): 26.5 % against 10.3 % at 5 ps, the response
   flattened between cycles 9 and 20. Fifty steps a 3.2 GHz cycle are too coarse
   for the loop's phase at the ps level, so the loop deck keeps 5 ps (500 steps
   a reference period, about 187,000 points).
7. **The model started in the transistors' absolute state missed the steps by
   55 to 94 %** (hand runs L1 to L5). The model's ring reaches N·f_ref a few mV
   of vint away from the transistors' (0.3563 against 0.3633 V in L1), so it
   started off frequency. Both responses are now compared as deviations from
   their own settled state (`doc/loop.md`).
8. **The vm force lifted vm and vpb** (probe of the loop deck's sequence at
   tt, 2026-12-22). C_i's discharge through the force switch lifts the
   ladder's vm tap from 0.350 to 0.384 V within 40 ns, and vpb follows it;
   vint is 0.384 V at the start edge, about 3 % off target. Fix: the force
   takes vpb, behind the bias's follower, through 24-fin T-switches. In a deck
   of bias and loop filter over the 130 ns of PRESET (`/tmp/looplock/force`,
   within 1 mV of the whole deck's vint before the change), vint at the start
   edge is 0.3499 V at tt, 0.3316 at ss_hot and 0.3326 at ss_cold, where it was
   0.3836, 0.3745 and 0.3783; 4 fins from vpb left 0.3613 at tt, and 12 fins
   from the ladder 0.3739. The larger switches leak more into the held C_i:
   the droop at ff_hot from 0.535 V grows from 0.24 to 0.45 mV in 10 µs (the
   model bench's droop deck by hand), against 2 mV. The pfdcp bench at ss_hot
   and ss_cold agrees with run PB within 0.1 % in every figure.

9. **The lock row missed at the slow corners** (run LP: `signoff sim
   signoff/hokku.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out
   build/lead/loop`, 2026-12-22). With the logic's own sequence (vh, then vm
   forced for 52 cycles, then CLOSE) vint sat 42 to 45 mV above the lock point
   at CLOSE at ss_hot and ss_cold (the loop 8), and the phase error still
   crept 5 to 7 ps 300 ns after CLOSE, so no lock was declared before the
   phase step; the step comparisons there were void (210 and 289 %).
   - Attempt 1, analysis of LP's records: the phase error decays at the slow
     corners with 100 to 125 ns, the closed loop's slow pole near the integral
     zero, longer than at tt since the passives sit at 1.2 there. Even a
     perfect preset leaves about 15 mV at ss_hot (vm 0.3325 V, lock point
     0.3169 V), which takes about 375 ns to settle, so no force alone can show
     a lock inside the 120-cycle (300 ns) settle.
   - Attempt 2: the force from vpb (the loop 8) and a 240-cycle settle. Decks
     of the loop's own sequence stopped two cycles after the phase step
     (`/tmp/looplock/probe`, 2026-12-22): lock 375.0 ns at ss_hot (settled
     −4.51 ps), 142.5 ns at ss_cold (−3.17 ps) and 235.0 ns at tt (−3.29 ps;
     it now starts 37 mV below its lock point rather than 3.7 mV above). The
     longer settle adds 32 % to each deck (247,000 points). The five corners
     of the whole bench are run C4's.
10. **The loop deck stopped at ff_cold** (run LP). Trapezoidal integration
   stopped on "timestep too small" at the kit reference buffer's inner node
   at 249.6 ns; Gear stopped at 6.1 ns and 40 ps source ramps at 31.2 ns.
   Cause: ngspice's default sparse solver and its pivot order. Eight-nanosecond
   Gear decks of the same netlist (`/tmp/looplock`, 2026-12-22) stopped at
   6.15 ns as written, and ran through with the pll placed before the buffer
   or with KLU; with 40 ps ramps the default solver stopped at 31.17 ns and
   KLU ran through. Fix: `.options klu`. The whole ff_cold deck then ran (run
   FK, HEAD with KLU alone, 3,058 s of ngspice): lock 175.0 ns, settled −2.17
   ps, power 4.032 mW, phase step 15.65 %, frequency step 9.76 %.
11. **The ff_cold deck still stopped with KLU** (run C4 and run C5, the whole
   sign-off of commits 0e6516b and 5753a20): "timestep too small" at refb at
   789.718 ns, after the phase step, with the matrix reported singular at
   unrelated nodes just before (a logic source's branch, a counter device's
   internal node, the PFD's upb). The deck ran through before the vm force's
   change (run FK), so the stop follows the trajectory, not one block.
   Attempts on run C5's own deck, one option changed at a time (run FFC,
   `ngspice -b loop.sp` by hand, 2026-12-22):
   - `itl4=100` (ten times the Newton iterations a time point): stopped at
     the same 789.718 ns, the trajectory identical up to there, so the stop
     is no iteration limit; a step cut to 6.25e-24 s still fails, which
     points to a device evaluation that breaks down at that state.
   - Gear with KLU: stopped at 10.70 ns, at node ref.
   - Trapezoidal with `xmu=0.45` (a little damping): stopped at 68.78 ns at
     refb, the matrix singular at an internal node of the prescaler's M3.
   - `rshunt=1e8` (10 nS a node in place of 1 nS): ran past 789.7 ns and
     stopped at 1124.6 ns, at node ref.
   - `pivrel=0.1` (KLU pivots for size where the diagonal is under a tenth of
     its column's largest entry, against 1e-3): ran through, 253,241 points.
     Measured by the bench's own `measure_run` with run C5's block figures:
     lock 155.0 ns, settled −1.86 ps, power 4.032 mW, phase step 14.36 %,
     frequency step 9.73 %, all met (run FFC; run FK gave 175.0 ns, 15.65 and
     9.76 % on the circuits before the vm force's change).
   Fix: `.options method=trap klu pivrel=0.1` in the loop deck. Run C6, the
   whole sign-off after the change, ran all five decks through: ff_cold locks
   in 155.0 ns (steps 14.36 and 9.68 %), and the other four corners give run
   C5's figures to the last digit printed. The decks took 4,047 to 4,362 s of
   ngspice against C5's 3,071 to 3,225, with run X3L's decks beside them for
   35 minutes, so how much the stricter pivot costs is not yet separated.
12. **The step rows miss on the model's K_vp** (freq_step_match 28.7 % at tt,
   phase_step_match 21.6 % at ff_hot, run C5). Analysis of run C5's own
   waveforms at tt and ff_hot, the comparison rerun offline with
   `loopdeck.measure_run` (12.74/28.61 % and 21.58/7.49 % as the baseline,
   against C5's 12.80/28.69 and 21.56/7.40), with six 3.5 ns ring decks and
   two `.op` sweeps of cp_prop by hand (2026-12-22). Cause: the model holds
   K_vp as one chord at vint = vm, 0.58 GHz/V at tt and 0.40 at ff_hot, but
   the vint and vprop devices share the ring's tail, so K_vp falls as vint
   and vprop rise. At the lock vint it is 0.50 at tt (37 mV above vm) and 0.58
   at ff_hot (below vm), and 0.35 at tt with vprop 85 mV up, as in the 1 %
   step. A fit to the transistors' own periods agrees (0.52 and 0.42 GHz/V in
   tt's two windows, 0.60 and 0.48 at ff_hot). The up current of cp_prop also
   falls with vprop (161.4 to 155.8 µA at tt, code 4, from vpb to 0.43 V),
   a second-order part. With the ring's measured surface f(vint, vprop) and
   the pump's current at the present vprop in the model, the step figures
   become 8.40/3.25 % at tt and 10.22/9.60 % at ff_hot; K_vp at the lock
   point alone gives 8.1/17.9 and 10.7/26.3. The change is measured data,
   not a fit, and is kept on the branch `model-kvp-surface` (commit 04732a3,
   with its tests), not merged: the same local K_vp moves the linear rows at
   N = 8 and the same trim, f_c from 9.75 to 8.42 MHz at tt and from 10.48 to
   13.99 MHz at ff_hot, past row 5's 12 MHz, so the trim law's K_vp/K_vi must
   be taken at the lock point before the bandwidth rows can be judged on it.
   ss_hot and ss_cold were not analysed. Listed (`ring-kvp-at-lock`).
   Fix for the step rows (2026-12-23, run LQS, `doc/loop.md`): the loop
   bench's comparison model runs on the surface that part (b)'s view is
   fitted with, with its partial derivatives between events, and takes the
   proportional pump's current at the present vprop from four operating
   points of the pump deck. On run C7's part (b) waveforms the step figures
   become 6.79/6.73 % at tt, 13.68/5.12 ss_hot, 7.12/2.71 ss_cold,
   11.68/16.61 ff_cold and 8.14/17.03 ff_hot: both rows met at every corner.
   The bandwidth rows still stand on the chord until the trim law sees K_vp
   at the lock point (the loop rows, 4).
13. **The step deck on the phase-domain view stops at a 25 ps largest
   step** (hand runs of part (b)'s deck at tt, 2026-12-23, on the view as
   first drawn and on the committed one). Three faults came one after the
   other.
   - The view's ring inputs were left bare: with the ring and the divider
     gone, run, ring_en, b4..b0, nc3, a1 and a0 were driven by their INVx1
     into 0.15 fF or less, and ngspice stopped at the first logic edge
     (3.79 ns). Fix: each input of the view carries the gate load of the
     devices it drove (0.042 fF a fin at 20 nm, 0.076 at 40 nm, from the gate
     charge of one nmos at tt).
   - The phase node was reset by a 20 ps discharge when the ring stopped:
     from 49 cycles that drew amperes and ran fdiv through 49 cycles in well
     under a nanosecond, and the deck stopped at the stop (126.5 ns). Fix:
     the phase is held and an origin node follows it while stopped, fdiv is
     parked high while stopped, and the phase is kept in thousands of cycles
     on 100 pF, so the deck's 1 nS shunt draws under 1e-5 of its charging
     current.
   - At a 25 ps largest step the deck still stops when the PFD first fires
     after the start (136.31 ns), "trouble with node refb", with the matrix
     singular at internal drain nodes of PFD, pump and filter devices, and
     the step cut to 3e-23 s without converging. The view is not the cause:
     the deck with the view removed and fdiv tied high stops at the same
     instant, with pfd_en held low it runs through, and part (c)'s whole
     transistor deck stops the same way at 10 and 25 ps (6.2 and 3.8 ns).
     Tried on the view deck, each still stopping: Gear, xmu 0.1 and 0.3,
     pivrel 0.01 and 0.5, pivtol 1e-20, Sparse in place of KLU, rshunt 1e8
     and 1e10, gmin 1e-10, reltol 1e-4, itl4 100, fdiv parked low, chgtol
     1e-16 and 1e-17 (past the start, then 140.1 and 142.6 ns), and
     breakpoints every 10 ps around each reference edge (22.5 ns). At 5 ps
     it runs through. Fix: the view's deck keeps part (c)'s largest step,
     chosen by the convergence runs (`doc/loop.md`), so part (b) saves only
     the ring's, buffers' and divider's devices at each point, not points.
   - The cause is in the simulator, not in the decks (hand decks at tt,
     2026-12-23). Two kit inverters alone, the reference buffer of the decks
     (2 fins, then 12), driven by a smooth 400 MHz source
     (`0.35 + 0.35·tanh(12·sin(2π·400 MHz·t))`, no breakpoints) and run with
     `.options method=trap` and nothing else, run through 100 ns at largest
     steps of 5, 6.25 and 10 ps and stop with "timestep too small" at 6.27
     ns at 25 ps. With the decks' `rshunt` and KLU they stop at 16 ps. The
     same pair with the PFD behind it stops at 16 ps with Gear too, and part
     (b)'s deck with pfd_en moved 1 ns later stops 11 ps after that edge.
     Where a deck stops depends on the step and option in a way that looks
     random, so the options that let one deck through (chgtol, no KLU, no
     rshunt, reltol 3e-3) did not help the others. Reading ngspice's source
     gives a likely cause. After a time step that does not converge,
     ngspice cuts the step by 8 and solves again. It does not restore the
     node voltages; it flags the devices to predict their own bias from
     their stored states instead. The OSDI devices ignore that flag and
     start from the last failed Newton iterate, and the kit's BSIM-CMG has
     no voltage limiting. So once Newton fails on a step, every shorter step
     after it fails as well, down to the smallest step. The largest step
     must be short enough that Newton never fails on a logic edge: 5 ps
     here. No deck option lifts this, and the simulator is not the project's
     to change, so part (b)'s points stay and `ci-cpu-budget` stays listed
     with this cause.

14. **The loop bench took 5,206 to 5,263 core-seconds a corner** (run C9),
   and CI passed its 7,200 s: the 160-cycle lock deck of the whole transistor
   `pll` alone took 1,995 to 2,156 s of ngspice, over the 30 minutes a corner
   that the specification allows one transistor run, and part (b) ran the
   logic's sequence before its settle (494 cycles). Fix: the specification's
   two runs. Part (a) is 24 cycles of the whole `pll` from the lock point's
   codes and vint, which judge the count and the sign of the correction and
   give the power; part (b), from the same start, is the settling run that
   gives lock_ns, then both steps (442 cycles). With a 120-cycle settle (run
   N1) tt's phase step read 12.23 % against 7.22 % in run LT1: the loop's slow
   closed-loop pole left a tail of some 75 cycles after lock (−9.7 ps at cycle
   39, −7.5 ps at cycle 118), so the cycles before the step were not settled.
   With 240 cycles (run N2) every row holds at five corners (lock 52.4 to
   124.9 ns, steps 6.31 to 10.45 % and 2.67 to 13.08 %) in 1,375 to 1,419
   core-seconds and 19 to 20 minutes a corner (`doc/loop.md`).

15. **CI costs more core-seconds than a two-core machine can land** (R6,
   R49, issue 22). Part (b)'s view deck is the largest single run: 1,244 s of
   ngspice over 315,188 time points at tt (run G0), three quarters of the loop
   bench's 1,700 core-seconds, and its 5 ps largest step binds at every point.
   Three attempts at a longer step, each on part (b)'s deck at tt:
   - **Attempt 1, 10 ps** (run VS1, `--steps-per-ref 250`): stopped at
     2.517 ns, 7 ps after the reference's first falling edge, "timestep too
     small" at refb.
   - **Attempt 2, 10 ps with a smooth reference** (run VS2: the reference
     source a tanh of a sine with the steps in its phase, so no breakpoint at
     its edges): ran past the start and PRESET, then stopped at 141.3 ns, 2.5
     ns after the wake turned the PFD and pumps on, at refb again.
   - **Attempt 3, 7.14 ps** (run VS3, `--steps-per-ref 350`): ran through in
     912 s of ngspice (222,637 points), lock 297.5 ns and the frequency step
     6.51 %, but the phase step 20.69 % against 10.40 % at 5 ps (run LP6): not
     converged in time step, so not taken.

   The deck keeps 5 ps, as entry 13 found. The model bench's ring decks were
   probed as well (run RA, eight points of band 22 at tt and ss_cold): with
   one period settled and two counted in place of three and four, the
   frequencies move by up to 5.3e-4 at tt and 2.2e-4 at ss_cold, and by up to
   5.8e-4 with two and two, against the 1.2e-4 of one count in 8192 that the
   trim law reads. The ring's settle and count are not cut. `ci-cpu-budget` stays listed with the measured split
   (`doc/runs.md`, run C16).

16. **CI's core-seconds have a floor above 14,400 in the benches as they
   stand** (R49, issues 22 and 27; runs of 2026-12-25 in `doc/runs.md`).
   - **Attempt 4, the logic bench** (runs LP1, LP2, L18): under cocotb's
     profiler the plant's ring-table lookup took 13 of 85 s, numpy's scalar
     clip and searchsorted on every model step. The lookup reads Python lists
     of the same values (equal on 200,006 points): the bench went from 707 to
     418 CPU seconds with the same cases and misses. It runs three times in
     CI (the bench and the two logic faults), about 900 core-seconds saved.
     What is left is cocotb's scheduler and the loop model's step.
   - **Attempt 5, part (b)'s view deck with 25 ps between edges** (runs VL1
     to VL3, `build/exp/view_lim.py`, not committed): the deck's largest
     step at 25 ps, and a step limiter beside the circuit, a 1 pF dummy
     driven by a 27 GHz sine inside windows of ±150 ps about every
     reference edge (from a phase ramp of the reference) and every fdiv
     edge (from the view's own cycle count). Alone, such a dummy holds
     ngspice's step at 5.03 ps. In the deck it does not: when a window
     opens after 25 ps steps the sine is already sampled below two points a
     period, the truncation estimate sees an alias, and the steps stay at
     8 to 22 ps (at 55 GHz as well) until the reference source's own
     breakpoint cuts them; after that they hold at 4.5 to 6.7 ps. The deck
     stopped on "timestep too small" at refb at 141.28 ns (VL1) and at
     140.07 ns (VL3), at the first reference edges after the wake, where the
     5 ps deck runs through. A chirped limiter (its phase integrated on a
     node) stopped at 10.02 ns. Not taken: a step that only nears 5 ps at a
     logic edge is not enough for these devices (entry 13).
   - **Where the rest is** (runs VT1, MT2, RS1, PY1, FB2, FL4; C16 for the
     other corners): the model bench's own Python is 14 of its 760 CPU
     seconds at tt, so its cost is ngspice; the loop bench is about 1,650 a
     corner (part (b)'s view deck 1,177 of it at tt), the model bench about
     760, the ring bench 400 to 710, the phases bench about 300, the three
     deck benches about 510 (at ss_hot), the flow 880 to 960, pytest 59.
   - **The floor**: the locked limits name jitter_ps, div_span_err and
     drift_hold_pct as `model.` figures, so the noise, span and drift runs
     stay in the model bench, and the specification asks that one circuit
     fault move a row of the model, so the cp_prop fault runs the whole model
     bench again at five corners. The loop bench once and the model bench
     twice at five corners come to about 5 × 1,650 + 10 × 760 = 15,850
     core-seconds before any other bench: over 14,400 on their own. The
     whole of `make test` took 25,237 core-seconds and 13,010 s on two cores
     (run C17), past CI's 7,200 s there.
   - **What would move it**: a view deck that takes longer steps between
     edges (its 5 ps step binds at every point, entry 13: ngspice's OSDI
     devices do not recover from a failed Newton step at a logic edge), ring
     decks that reach their settle and count with fewer points at the low
     bands (the 5 ps cap binds there too, RS1). Neither is in this tree;
     `ci-cpu-budget` stays listed with these figures.

## logic

1. **A 0.5 % slow fdiv was declared lost after 107 cycles instead of about 300**
   (scratch run of the logic bench, case lock_f5). The cause was in the bench.
   Forced fdiv edges later than their reference cycle's end were clamped to it,
   and the switch from the model's edges to forced ones dropped the model's
   edge on the cycle boundary, a slip that the running difference counted. The
   fix carries such edges to the next cycle, keeps the model's edges up to half
   a period before a forced source's first one, and drops and counts switching
   artefacts closer than a quarter period.
2. **The LOCK_WAIT timeout case locked** (scratch run, standby scenario). A ring
   slowed so that the kept band fell 10 % short with vint at vdd still locked,
   with vprop making up the rest. The case now slows it 20 % short. The CAL_FAIL
   case at N = 6 (tt table scaled by 1.8) calibrated too, correctly: the
   extrapolated vint was 0.209 V, inside the window. It now scales by 2.0.
3. **Icarus 13 limits.** `$isunknown` of a concatenation returns 1 on known
   bits, and parameter arrays are refused. The reset bench gathers the outputs
   into one vector first, and the trim thresholds are one 112-bit localparam.

4. **The band judgement missed setup by 525 ps at the slow corner** (run
   FL1, OpenSTA on the flow's synthesised netlist with the SS Liberty and
   `flow/constraint.sdc`): from the counts through dcount and s, 77·|s| and
   150·dcount, their compare and the next state to `frc`, about 100 cells,
   2,962 ps against 2,437. Fix: dcount and |s| are registered, then the
   compare, and DECIDE at vh waits the two cycles (`rtl/sequencer.sv`). The
   routed logic then holds +391.0 ps of setup slack, on the multiplier (run
   FL2), and the logic bench passes as before (run L9).

## the model bench

1. **PFD deck stopped with "timestep too small"** where fb's PWL edge lay 5 ps
   before ref's (hand run, tt, 2026-12-21); 1 ps steps passed at four times the
   cost. Smooth clock sources (tanh of a sine) ahead of the kit buffers fixed it.
2. **Droop deck without an operating point** (hand run, tt). Bias, the disabled
   cp_int and loop_filter need a shunt (1e12 Ω was not enough), and R4 keeps
   rshunt out of droop decks. An operating-point-only deck lists the nodes, and
   the droop deck puts 1 GΩ on every node except vint, hold, the pump output
   and the loop filter's own nodes; at tt this moved the droop by 0.6 %
   against shunts on every node but vint.
3. **Restart time came out negative** (t_div of -80 ps, hand run, tt). It was
   measured from the control edge, but the ring's first rising edge on line 0
   comes about half a period after en. The model's ring now starts one period
   before that edge, and t_div runs from the N-th rising edge. The deck also
   ran at the calibration's vint (1 % fast, 25 ps on the first edge); it now
   runs at the vint of N × 400 MHz.
4. **Divider span deck**: no operating point at ss_cold with a disabled PFD as
   fdiv's load; at ff_hot, from an operating point with run low, both dividers
   stayed parked; "timestep too small" at the run net with 4 ps steps (ss_cold,
   ff_hot) and 3 ps (ss_hot, ff_hot). A 2 + 2 fin gate as the load, the supply
   ramped from 0 V, 3 ps steps and a rerun at 1.5 ps fixed it.

5. **The lock point was lost on a compressed band** (run X2, `signoff sim
   signoff/hokku.toml prescaler divider ring pfdcp phases model --corner
   tt,ss_hot,ss_cold,ff_cold,ff_hot --at wire_scale=2 -j 8 --out
   build/margins/x2`, 2026-12-22). At tt with doubled wire loads, N = 8 took
   band 23, whose tuning flattens above vh (3.176 GHz at 0.427 V, 3.230 at
   0.500 V). The monotone cubic through the points, extrapolated to 0.6 V,
   bends back to 3.197 GHz, so a root search bracketed by the ends of 0.1 to
   0.6 V found no sign change and the bench stopped. The search now takes the
   first crossing on a grid over the same span; a pytest case holds these
   points.
6. **The noise decks' operating points** (hand runs of `decks/ring_noise.py`
   and `decks/block_noise.py`, tt, 2026-12-22). The ring's noise deck, with
   `phase_out` and only the core nodes held, had no operating point at some
   instants of the cycle (floating bank plates); it now holds the bare ring's
   outputs as well, with a 10 GΩ shunt. `.noise` of the loop filter stopped
   on "too many iterations" at the open T-switches' middle nodes; the same
   shunt fixed it, and R_p's noise still matches 4kT·R_p within 0.15 %. A
   whole PFD has no operating point with a clock at mid-rail, so its input
   stages run alone for their noise.
7. **ngspice's noise output is easy to misread.** The per-device noise
   vectors appear only when `noise` is given its last argument, the points
   per summary; the per-device integrated totals of the OSDI devices in the
   summary plot came out 1e10 too large in their flicker part while the
   spectra were right; and the numbers of the plots (op1, noise2, ...) depend
   on what ran before. The decks read spectra only, echo and check the name
   of each plot, and a reference resistor in every noise deck must read
   4kT/R within 1 %.
8. **The ISF runs disagreed on edge counts** (ring noise at ss_cold). One kick
   run had an edge just before its end that the other run reached just after
   it; both runs are now cut at a common time. f0 taken over the edges of
   all eight lines merged was 0.05 % off; it is now taken from each line's
   own edges.
9. **A figure line split by a note on stderr** (run C9, the model bench at
   ff_cold on the trim steps of 1.15, 2026-12-23: "pump deck: n10Note:
   unreadable: 'Starting dynamic gmin stepping'"). ngspice wrote stdout and
   stderr into one log file; stdout is buffered and stderr is not, so when the
   operating point of N = 10's first point over vprop needed gmin stepping,
   its notes landed inside the echoed line `pumps-point n10v0 ...`, where the
   buffer happened to end. The same circuit had passed by hand (run M6), its
   log's length being other. Fix: `decks/spice.py` sends stderr to a file of
   its own and appends it to the log after stdout, so every line stays
   whole; a pytest with a fake ngspice that flushes half a line fails on the
   old capture and passes on the new.
10. **The lock-point ring deck near its guard** (run C9: the twenty points of
   `lock_slopes` in one ring deck took 345 to 549 s of ngspice, against
   ringsim's 600 s guard on a hung run; a hand run at ff_cold beside C9 ran
   past it). Fix: the points in two decks of ten side by side; a pytest
   checks the slopes of a linear ring from the two decks.

15. **The merged design of issue 16 missed the frequency-step row at the
   fast corners** (run N4: `signoff sim signoff/hokku.toml loop --corner
   tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5` on the merge of the ring, pump and
   PFD branches with the old cp_prop, 2026-12-24). Part (a) was right at every
   corner (76.1 to 85.9 % of the first error corrected, count 8), lock 42.6 to
   124.9 ns, power 2.71 mW at tt, the phase step 7.9 to 14.8 %, but the
   frequency step read 29.59 % at ff_cold and 25.58 % at ff_hot (13.08 and
   11.54 % in run N2 on this tree), the transistor view's peak 151.4 ps
   against the model's 123.9 at ff_cold. Part (b) alone at ff_cold on copies
   of the merge (`python3 benches/model.py --stage view --corner ff_cold`):
   the old PFD 34.71 % (run XA), cp_int without its hold zero 20.29 % (XB),
   both 21.62 % (XC). So cp_int's 120 kΩ under C_hold costs about 9 points
   (the hold node loses its capacitance at the pulse edges, where it absorbs
   the dumped charge), the PFD none, and about 8 points come from the rest of
   the merge. Run XD, the pump branch without the ring's changes (main's
   cp_int, the delayed-enable PFD, no probes, the new pump readers), reads
   12.43 % (the transistor view's peak 134.6 ps against the model's 123.0),
   as run N2, and 10.75 % at ff_hot (run XDH). XB and XD differ only by the ring branch's changes (the
   replica's series switch, the latch footers and the line stage), so those
   cost about 8 points; how they do is not traced yet. Not taken into the tree; the branches
   are in the history (commit 1823c1f). The pump branch as in XD then
   ran the loop bench at five corners (run N5: frequency step 3.35 to
   12.43 %, phase step 6.84 to 13.25 %, lock 44.9 to 139.9 ns) and entered
   the tree (commit 6266859); the ring's stop and the hold zero follow, each
   with the step rows traced.
16. **The ring's stop cost the frequency step through the replica's series
   switch** (part (b) at ff_cold by hand, branch i16-stop, 2026-12-24): the
   stop of i16-ring without its line stage read 20.65 % (run SA); the
   switch's drop moved the lock point from vint 0.3547 to 0.3794 V, K_vi from
   1.822 to 1.311 GHz/V and K_vp from 0.587 to 0.439 GHz/V, and the trim chose
   a pump about 31 % stronger. Fix: the replica stopped at its gates (its
   fixed share on en, its vint and vprop gates through pass gates with
   pull-downs): 12.41 % (run SB), standby 11.605 uW at ff_hot from
   phase_buf's slvt devices (run S5), still over 10 uW (ring 27). In the
   tree from commit 0b39d0a; the loop bench at five corners on it (run N6):
   frequency step 3.93 to 11.75 %.
17. **cp_int's hold zero under C_hold cost the frequency step** (entry 15):
   a 1 pF Cff from hold to vbp with the OTA's tail at 3 fins, C_hold on vss,
   gives 0.24 to 1.05 dB and 11.77 % at ff_cold (branch i16-hold, runs H8,
   X1); an R-C branch on hold needed 3 pF and peaked 3.4 dB at ff_hot, and
   Cff with the 6-fin tail 1.4 to 4.7 dB. In the tree from commit 9aa08af,
   with the loop bench at five corners (run N6: frequency step 11.75 % at
   ff_cold, 10.05 % at ff_hot).

- **The droop deck had no operating point in the cp_prop fault's copy at
  ss_cold** (run C15, commit 65cfb6b): with Cff in cp_int and the fault's
  segment-7 slip in cp_prop, ngspice's Sparse 1.3 failed gmin and source
  stepping ("trouble with node bias_en"), the model bench stopped with no
  figure, and the fault counted as not caught although bandwidth_high read
  12.20 to 12.37 MHz at the other four corners. The same deck solves with
  KLU (a hand run of C15's deck, 2026-12-24), and the tree's own droop deck
  at ss_cold with KLU reads 0.0933 mV against 0.0936 from the top of the
  window. Fix: the droop deck solves with KLU, as the loop deck does. The
  model bench at ss_cold on a patched copy of commit c183424 with the
  fault's patch (run FK, `signoff sim signoff/hokku.toml model --corner
  ss_cold`) then runs through: droop 0.0888 mV, bandwidth_high 11.656 MHz
  there (the four other corners of C15 read 12.20 to 12.37, over the row).
  Not yet run through CI.

- **Two ff_cold decks stopped at a logic edge after the standby fixes** (run
  C21, commit 61db35a: the prescaler's footer under M6 and cp_prop's gated
  holder). The phases bench's frequency search stopped at 1.002 ns, on the
  en and run edge, "timestep too small" at en, and part (a)'s start deck at
  42.25 ns at refb; both had run through at ff_cold before (C20). It is
  entry 13's mechanism: once Newton fails on a step at a logic edge, no
  shorter step recovers, so where a deck stops moves with any change to the
  matrix. The search deck ran through at half its largest step by hand (run
  CV1). Fix: both decks run again at a finer step when they stop on
  "timestep too small", the phases bench's at a half and then a quarter of
  its 1/64 period, part (a)'s at 2.5 ps, each with a pytest case.

18. **Part (a)'s first cycles at ff_cold are not converged at 5 ps** (runs
   DG-D, DG-E, DG-F, hand runs of C20's ff_cold start deck, 2026-12-25).
   At 5 ps the transistors correct 84.2 % of the start error in ten cycles
   (−121.8 to −19.2 ps), 14.1 % from the model's 96.2 %; at 2.5 ps the same
   deck corrects 72.5 % (−125.9 to −34.6 ps), 31.7 % from the model, over
   the row's 20 %, and at 1.25 ps 69.7 % (−126.6 to −38.4 ps, DG-F): the
   figure converges near 70 %, so the transistors' first cycles at ff_cold
   are slower than the model's. CI runs the deck at 5 ps, so the lock row at ff_cold
   passes on a figure that the finer step does not confirm; listed
   (`loop-start-step-ff_cold`). Where the distance comes from, and whether
   the model or the transistors' first cycles are off, is issue 29's (R46).
   Cause (R50, R51, issue 35): two faults of the bench, not of the loop. The
   model closed both paths from the first edge while the deck keeps `iso`
   high for seven of the ten cycles, and one start read the ring's own
   frequency error at the deck's step, which moves the phase error towards
   δ/ω_c whatever the start. Fix: the model runs the deck's schedule, and
   two starts 100 ps to either side of the restart are judged by their odd
   half. On the same circuits the odd half reads 79.8, 80.4 and 80.4 %
   corrected at ff_cold at 5, 2.5 and 1.25 ps against the model's 80.1 %
   (1.75, 2.15 and 2.39 % apart), and 82.9, 83.3 and 83.4 % at tt against
   81.1 % (4.23, 4.60 and 4.84 %), runs SA1 to SA6. The even half carries
   the step's ring error (`doc/model.md`); the listed row is off.

19. **The band sweep stopped on the restart deck's own check** (run RT1,
   `make restart-band CORNER=ss_cold`, 2026-12-26). With band 31 forced at
   vm the ring ran at 5.1 GHz, so N = 6's first fdiv period was 1.170 ns,
   under the half reference period that `restart_figures` accepts, and the
   sweep stopped after five of its eight decks. The check is right for the
   model bench, whose ring runs at N · 400 MHz. The sweep now reads the ring's
   own edges from the deck's waveform whenever one of `restart_figures`'
   checks on fdiv refuses it (run RT2).

## the loop rows: bandwidth and phase margin

1. **Attempt 1** (run M1: the model bench at five corners, 2026-12-22; pumps at
   I_p0 = 83 µA and I_p/I_i = 6.9, trim law holding K_vp/K_vi = 1/3 and
   I_p0·R_p/vdd = 0.578). bw_min 6.996 MHz at ff_hot and 7.973 at ff_cold;
   pm_min 50.90° at tt, 54.76 at ss_hot, 49.07 at ff_hot, 51.55 at ff_cold. The
   ring gives K_vp at lock over the counted secant K_vi of 0.275 to 0.315 at
   every corner and N, not 1/3, so the law set the codes about 1.4 steps low and
   every bandwidth sat about 13 % under 9.8 MHz. The zero sat near f_c/2 at
   R_p = C_i = 0.8, and ff_hot ran out of trim at code 7.
2. **Attempt 2** (run M2, `signoff sim signoff/hokku.toml model --corner
   tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/lead/model`, 2026-12-22).
   cp_prop's reference diode went from 7 to 6 fins (I_p0 96 µA), cp_int's from
   51 to 68 (I_p/I_i 10.55), and the law took K_vp/K_vi = 0.293 and the pumps'
   measured I_p0·R_p/vdd = 0.683 (run PA, the same command for `pfdcp`
   with `--out build/lead/pfdcp`). The phase margin came to 58.7
   to 66.6° at every corner and the bandwidth to 9.19 to 10.67 MHz, except
   ff_hot at 7.83 MHz with code 7 at every N.
3. **Attempt 3, the present design** (run M3, the same command with `--out
   build/lead/model3`, 2026-12-22). cp_prop's diode went to 5 fins (I_p0 113
   µA at tt) and cp_int's to 57 (I_p/I_i 10.53), so the codes in use centre on
   the trim range (1 at ss_cold to 7 at ff_hot); the law holds
   I_p0·R_p/vdd = 0.809 (run PB, `pfdcp` with `--out build/lead/pfdcp2`). Bandwidth 9.10 to 10.86 MHz and phase
   margin 59.99° or more at every corner, N and passive spread: both rows met.
   The larger proportional current raised cp_prop's up/dn mismatch to -6.1 %
   at ss_hot, code 7 (pfdcp, run PB), within the static phase error's stretch
   limit (-4.65 ps at ss_hot).
4. **Which count difference sees K_vp at the lock point** (analysis for R12,
   no design change yet; run C7's part (b) logs, N = 8 at five corners,
   2026-12-23). The trim law holds K_vp/K_vi fixed, so what matters is how
   steady the ratio of K_vp at the lock point to the law's K_vi estimate is
   across corners. From the ring's surface about the lock point and the
   band's table at vl, vm and vh:

   | Corner | lock vint − vm | K_vp / local K_vi | K_vp / half-window secant | K_vp / vl–vh secant |
   |---|---|---|---|---|
   | tt | +37 mV | 0.357 | 0.364 | 0.259 |
   | ss_hot | −16 | 0.340 | 0.305 | 0.379 |
   | ss_cold | −1 | 0.341 | 0.285 | 0.356 |
   | ff_cold | −13 | 0.332 | 0.271 | 0.361 |
   | ff_hot | −41 | 0.326 | 0.329 | 0.422 |

   The law's vl–vh secant spreads 0.259 to 0.422 (the cause of R12). The
   half-window secant on the target's side, one more count at vm, still
   spreads 0.271 to 0.364: when the target sits near vm (ss_cold, ff_cold) the
   secant's midpoint lies 40 mV from it on a bent curve, and the secant reads
   1.20 to 1.22 times the local slope. The local slope at the target holds
   the ratio within 0.326 to 0.357 (±4.5 %), so the law needs the slope of
   the curve through the three counts at the target's vint, not a secant. In
   the logic that is (KV_HI − KV_LO) + 4 (KV_HI − 2 KV_MID + KV_LO)(8192 −
   KV_MID)/(KV_HI − KV_LO) on the full window's scale, compared with the seven
   thresholds as products. That is more arithmetic than one 2.5 ns cycle
   holds beside the acceptance test, itself the expected critical path, so
   it needs registered steps of its own. Not built yet; `ring-kvp-at-lock` stays
   listed.
   Run **KL** (`make kvp-lock`, `benches/kvp_lock.py`, 2026-12-23, commit
   on the circuits of commit c3bfab3, unchanged since, the five corners side
   by side on an otherwise idle machine)
   repeats this at every N: the logic's calibration, then K_vi and K_vp at
   each N's lock point by central differences of ±25 mV, against the slopes
   the law could take from the exact counts at vl, vm and vh. Over the 25
   corners and N, K_vp over the parabola's slope at the target lies within
   0.308 to 0.343 (ff_hot N = 8 to ss_cold N = 8), about 0.325 ± 5.4 %; over
   the local slope 0.319 to 0.376; over the half-window secant 0.245 to 0.431;
   over the vl–vh secant, today's law, 0.185 to 0.425. K_vp at the lock point
   differs from the chord at vm by −40 % (ss_hot N = 10, 0.452 against 0.747
   GHz/V) to +42 % (ff_hot N = 8). So the law to build is the parabola's
   slope with K_vp/K_vi = 0.325, and the bandwidth rows then take these
   central differences at the lock point.
5. **Attempt 4: the law on the parabola's slope, trim steps of 1.10** (run
   M5: `signoff sim signoff/hokku.toml model --corner tt` and
   `python3 benches/model.py --stage model --corner C --out /work/runs/m5/C`
   for the other four, side by side, 2026-12-23). KVCO counts at vm as well,
   the logic takes the parabola's slope S at the target (`doc/logic.md`,
   Kvco and trim), the law holds K_vp = 0.324·S and K_vi = 0.961·S, and the
   bandwidth rows take K_vi and K_vp at each lock point as ±25 mV central
   differences. K_vp over S came to 0.308 to 0.352 at every corner and N.
   Bandwidth 8.98 to 10.84 MHz and phase margin 66.07° or more everywhere
   but one: ss_hot N = 10 at **7.957 MHz**. Its counted slope is 414 counts,
   where code 7 is chosen below 550, so the trim had no code left (ideal
   about 10); ss_hot N = 9 (489) and ff_hot N = 9 (459) sat at code 7 too,
   and four of ss_cold's five N at code 0 (998 to 1074 against the top
   threshold 974). The counted slope spreads 414 to 1074 (2.59 times) over
   the corners and N, against the 1.10 steps' 1.95: the ring's K_vi/f spreads
   2.2 times over the corners (`ring-kvi-spread`), and the secant had hidden
   part of it.
6. **Attempt 5: trim steps of 1.15** (run M6, the same commands with
   `/work/runs/m6/C`, and run P6, `signoff sim signoff/hokku.toml pfdcp
   --corner tt`, 2026-12-23). Both pumps' seven segments went to 9, 10, 12,
   14, 16, 18 and 21 fins on the 60-fin base (cumulative 60 · 1.15^code), and
   cp_prop's segment switches grow with their segments. At tt the steps
   measure 1.140 to 1.148 and code 7 over code 0 2.565 (I_p 113.3 to
   290.7 µA); cp_prop's up/dn mismatch at code 7 grows to −5.45 % and the
   static phase error is −3.67 ps (P6). The law's thresholds are 953 down to
   412. Bandwidth 9.01 (ff_cold) to 10.87 MHz (ff_hot) and phase margin
   66.07° or more at every corner, N and passive spread: both rows met on
   K_vp at the lock point. Codes in use: 0 to 6; ss_cold keeps code 0 for
   four N, where the law's ideal code is −0.35 to +0.17, so 0 is its own
   nearest choice there.
7. **Attempt 6: codes that reach wherever the bands land** (issue 28, R41,
   R48; runs TR1, TR2, PF1, M8 to M10, 2026-12-25). On the gated bank
   (ring 25, 26, 29) the ring's slope falls steeply with vint, and the band
   grid puts each N's target up to half a band step (0.05 to 0.13 V) from
   vm, so the code the law wants moves with where the target lands: over both
   bands around every N's target, at five corners and both wire loads, from
   3.07 steps of the old law below its code 0 (ss_cold, the faster band at a
   tie) to 9.16 above (ff_hot 2×, the slower band at a tie), 12.2 steps
   (`make trim-reach`, `doc/model.md`, the trim's reach). A band choice that
   keeps the target at or above vm would not narrow it, since above vm the
   slope falls fastest. The 3-bit trim went to steps drawn for 1.24 on a
   43-fin base (measured 1.223 to 1.238, run PF1; R_TRIM = 1.23, G_P =
   0.5827), code 0 at −2.35 old steps, so the codes reach −3.09 to +8.76;
   the thresholds 1280 down to 370. A tie in the search keeps the faster band.
   Run M8 (2-fin holds) met row 5 at four corners (8.672 to 11.341 MHz) and
   stopped at ss_hot in the ring's noise run; run M9 (`signoff sim
   signoff/hokku.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5
   --out build/p28/m2`, 6-fin holds) met row 5 at tt, ss_cold and ff_hot and
   stopped at ss_hot (an off bank gate's noise, rising with f through its
   unit, over the 0.1 % share that is fitted: now taken as a bound) and at
   ff_cold (the kick runs' edges differed by 31 fs at T/100 whatever the kick:
   now T/200, 5 fs, runs KQ); run M10 (`--corner ss_hot,ff_cold --out
   build/p28/m3`) met both. Row 5 at five corners: bandwidth 8.984 (ff_hot)
   to 11.475 MHz (ss_cold), margin 65.82° or more, relock 14 to 19 cycles,
   jitter 1.46 to 2.89 ps. The price is the step: the nearest code is within
   ±10.4 % of 9.8 MHz against ±7.2 %. On the committed 8-fin holds CI's
   model bench (run C20) read 8.805 to 11.340 MHz and 65.93° or more.
8. **The law's constants came from the kept bands only** (R54, runs BW1 to
   BW11, 2026-12-26). The law held K_vp over the counted slope S at 0.324,
   measured by run KL on the bands the calibration kept. Row 5 on both bands
   around every N's target (`make band-pair`) found K_vp over S from 0.302
   to 0.447, highest where S is small and the target high in a flat band:
   there the loop ran up to 13 % above the law's nominal loop on a kept band
   (ff_hot 2×, N = 9, code 7, 11.854 MHz, 1.2 % under the limit) and up to
   34 % on a neighbour. Fix: the law takes K_vp and K_vi over S as power laws
   in S, fitted so that the nominal loop falls on each band's own centre
   (`model/loopplan.py`, `make band-law`); only the seven thresholds move,
   and the kept bands then stay 2 % inside both limits. Not fixed: at
   ss_cold the faster neighbour of a pair judged past the tie wants a code
   1.0 to 1.6 below code 0 (12.54 and 13.63 MHz), the trim's floor. The
   first run (BW1) stopped on a neighbour whose lock point lies above the
   window's top: the logic accepts it on the line through its vl and vh
   counts while the ring compresses above vh; the bench now measures up to
   two points past the window there.
