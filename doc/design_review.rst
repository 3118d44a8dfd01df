Design review record
====================

One table for every finding of the design reviews: the plan's review (F1 to
F9), the second review of the plan (cases 1 to 5) and the review of the first
transistor loop (R1 to R11), and the review of the built design (R12 to R56
so far). Severity is *high* where a binding row fails
without the fix, *medium* where a row's margin or a test's reach suffers, and
*low* for the record and the documents. The runs named in the last two columns
are listed under the table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 20 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - F1
     - Trimming I_p alone moves the integral zero; phase margin falls below 55° (46.9° at code 0)
     - high
     - One 3-bit trim scales both pumps from the same seven thermometer segments, so I_i/I_p stays fixed; ratio 1.10 a code (R5); I_p/I_i 10.5 keeps the zero below f_c/3 at R_p = C_i = 0.8
     - model bench: pm_min_deg over N 6-10, the bands used and R_p, C_p, C_i at 0.8/1.0/1.2 (27 cases), after trim
     - Closed: 59.99° or more at five corners (runs M3 and C5)
   * - F2
     - The wake sequence cannot relock in 100 cycles (stale PFD state, free-running prescaler, random first edge)
     - high
     - The ring stops in one state and restarts with the same first edge; ring_en, run, pfd_en and cpp_en rise on one ref edge; iso falls and cpi_en rises 8 cycles later
     - model bench: restart offset in transistors at N = 6, 8, 10 feeding relock_cycles; logic bench groups close and standby (wake order)
     - Closed: relock 19 cycles or fewer (M3, C5); logic bench 0 failures (L3, C5)
   * - F3
     - Standby droop is set by switch leakage at ff_hot
     - high
     - iso and frc are T-switches whose middle nodes sit on hold, driven to vint by cp_int's op-amp, which stays on in standby; rvt at 2 L_min
     - model bench: droop of cp_int, loop_filter and bias together over 10 µs at every corner (no shunt on the held nodes, R4)
     - Closed for cp_int, loop_filter and bias alone: 0.45 mV in 10 µs at most (ff_hot, from the top of the window, C5), against the 2 mV budget; 0.24 mV before the vm force's larger switches (M1); the ring's vint input is R56
   * - F4
     - 256-cycle Kvco counts set the trim up to ±17 % wrong
     - high
     - 8192-cycle counts at vl, vm and vh, 16-bit KV_LO/KV_MID/KV_HI; the trim code from the slope at the target of the parabola through them (R12)
     - logic bench group f4: known K_vi, random count phase, trim within one code of the ideal
     - Closed (L3)
   * - F5
     - The lock detector reports loss on a locked loop, and in standby
     - high
     - fdiv counted in its own domain in Gray code, sampled on ref's falling edge; loss judged in LOCKED only
     - logic bench groups f5 (±200 ps offsets with 3 ps rms jitter, standby and wake, 1 % offset) and review5
     - Closed (L3); the routed flow times the crossing with a data-path maximum of one fdiv period (FL2), and the fault flow_crossing_unconstrained, without it, fails logic_setup at -57.9 ps (FLF)
   * - F6
     - The divider loads one ring node of eight
     - medium
     - The divider is clocked from phase line 0 through a tap, with equal dummy taps on the other seven lines (phase_out in analog/pll.sp)
     - phases bench, which includes the tap and its dummies
     - Closed: mean spacing errors under 0.3 ps (phases bench, five corners)
   * - F7
     - Band landing and temperature drift push vint out of its window
     - medium
     - After the search the two bands around the target are compared and the nearer kept; KVCO accepts by extrapolated vint in the window, else the neighbour, else CAL_FAIL
     - logic bench groups f7 and calibration; model bench drift_hold_pct (stretch)
     - Landing closed (L3). Drift open as a stretch figure: the kept band misses the window after a 110 °C swing at the cold corners (-43.4 %, M3 and C5)
   * - F8
     - The divider can be driven out of its working range
     - high
     - Weak keepers on the counters' dynamic nodes, so every N divides from 0.5 GHz at ff_hot to 7.0 GHz at ss_cold
     - model bench: div_span_err at the ring's extremes, N = 6 and 10
     - Closed: 0.00037 at most (M3, C5)
   * - F9
     - The transistor loop deck may not fit the CI budget
     - medium
     - One deck a corner (R9), span and step fixed by count, its points and ngspice seconds logged
     - loop bench log: span, time points, ngspice seconds
     - Open under R6: the loop bench in the specification's two runs (R15) takes 1,375 to 1,419 core-seconds and 19 to 20 minutes a corner (run N2), its part (b) deck 226,600 points; the whole CI run took 3,644 s (C10)
   * - Case 1
     - LOCK_WAIT has no exit when the kept band cannot reach the target
     - high
     - LOCK_WAIT ends after 4096 reference cycles without lock: BAND_SEARCH again in auto mode, a status bit in manual mode
     - logic bench group review1
     - Closed (L3)
   * - Case 2
     - Calibration rejects reachable targets when bands overlap by 40 %
     - high
     - A band is accepted when the target's vint, extrapolated from the vl and vh counts, lies in the window
     - logic bench groups review2, calibration and cal_fail; model/calib.py uses the same rule
     - Closed (L3, M3)
   * - Case 3
     - The standby guard cannot follow vint
     - high
     - cp_int senses vint through its own gate-only port; a transmission gate parks the pump output on hold while it is disabled
     - model bench: droop with both real blocks over 10 µs
     - Closed (M1, M3)
   * - Case 4
     - A new N written while LOCKED relocks on the old band and trim
     - medium
     - In auto mode every accepted write of N restarts BAND_SEARCH, at once when running and on wake when written in standby
     - logic bench group review4 (9 to 10 and 10 to 9, LOCKED and in standby)
     - Closed (L3)
   * - Case 5
     - Loss detection never sees a steady frequency error below 0.78 %
     - medium
     - A running difference of the fdiv and ref counts from the entry to LOCKED, with loss at ±2
     - logic bench group review5 (0.5 % error declared lost)
     - Closed (L3)
   * - R1
     - Splitting a device into parallel lines would dilute its offset
     - high
     - The specification counts a device once; every device is one instance line
     - phases bench at 50 seeds, every corner, on the circuit as drawn
     - Rows 3 and 4 missed after three recorded attempts (doc/failures.md, ring 8 to 11); listed
   * - R2
     - The ring's starved swing sets both the spacing error and the duty drift
     - high
     - Wide-swing slvt core lightly starved, latched outputs, three interpolating two-stage buffers a line
     - phases bench at five corners
     - Spacing met at tt, ff_hot, ff_cold (4.57 to 4.92 ps), missed at ss_hot and ss_cold (5.40, 5.73 ps); duty missed at every corner (46.24 to 53.33 %); listed
   * - R3
     - Benches drive the IP from ideal sources
     - high
     - The reference through a kit buffer and every logic level through an inverter sized like its cell, in the pfdcp, prescaler, divider, model and loop decks; the prescaler and divider clocked through the pll's own tap
     - the same rows, rerun
     - Closed: the prescaler and divider rows hold at five corners (pumps runs, doc/pumps_divider.md)
   * - R4
     - The loop deck's shunt would hide standby leakage
     - medium
     - No shunt on the held nodes in the droop deck; 1 GΩ on the other nodes for the operating point
     - model bench droop run
     - Closed: the other nodes' shunts moved the droop by 0.6 % at tt (doc/model.md)
   * - R5
     - The trim law cannot hold 8 to 12 MHz
     - high
     - Ratio 1.15 in both pumps (1.10 until R12); the law picks the code whose sampled loop crosses unity nearest 9.8 MHz, the zero included; it holds the measured I_p0·R_p/vdd (0.809) and K_vp and K_vi over the counted slope at the target (0.324, 0.961); the bias drift is traced
     - model bench bw_min_mhz, bw_max_mhz, pm_min_deg
     - Closed: 9.01 to 10.87 MHz and 66.07° or more at five corners on K_vp at the lock points (M6); drift of I_p0·R_p/vdd -3.9 to +3.5 % listed
   * - R6
     - The benches do not fit CI on a small machine
     - high
     - Each bench logs its ngspice seconds, .ci/run prints the CPU of the whole sign-off
     - the CI run's CPU line, recorded in the README
     - Open: the whole sign-off with its faults took 4,454 s and 27,079 core-seconds on eight cores with the flow bench and its fault (run C12; 3,644 s and 23,069 without them, C10), within CI's 7,200 s but over 14,400 and the 30-minute aim; the loop bench 1,375 to 1,419 core-seconds a corner (run N2); listed
   * - R7
     - Two documentation folders and two review tables
     - low
     - One folder, doc/, and this one table
     - this file
     - Closed
   * - R8
     - Figures do not say where they come from
     - low
     - The README's results table has a source column (model or schematic)
     - README
     - Closed
   * - R9
     - The phase-step agreement cannot be measured in a 0.4 µs deck
     - high
     - One deck a corner: close, settle, the 50 ps phase step, 100 cycles, the 1 % frequency step, 100 cycles; the model started from the transistors' state before each step
     - loop bench phase_step_err_pct and freq_step_err_pct
     - Built; with a 240-cycle settle every corner locks before the steps: the phase step agrees to 7.6 to 15.7 %, and 21.6 % at ff_hot, the frequency step to 4.2 to 9.7 %, and 28.7 % at tt (run C6); the model's K_vp, a chord at vm, is the cause (doc/failures.md, the loop 12); listed
   * - R10
     - CLOSE after KVCO starts from vh, not vm
     - high
     - The logic forces vm for 52 cycles (130 ns) before CLOSE; the loop deck drives the transistors with that sequence
     - logic bench group r10; loop bench
     - Closed in the logic (L3) and in transistors: the force now takes vpb through 24-fin T-switches (doc/failures.md, the loop 8), and the loop locks in 142.5 to 375.0 ns at every corner (runs C5 and C6; ff_cold after the loop 11)
   * - R11
     - The restart offset moves with N
     - high
     - Offsets measured at N = 6, 8 and 10 at every corner, relock run at the worst
     - model bench relock_cycles
     - Closed: worst offset +111 ps (ss_hot, N = 10, M1) and relock in 19 cycles or fewer (M3)
   * - R12
     - The trim law holds K_vp/K_vi fixed on the vl–vh secant, while K_vp at the lock point follows the local slope of f(vint): with K_vp at lock f_c is 8.5 MHz at tt and 14.3 MHz at ff_hot
     - high
     - KVCO counts at vm as well; the logic takes the slope at the target of the parabola through the three counts, S = D + 4CE/D, in eleven steps on one multiplier registered on both sides, and compares D² + 4CE with T·D for the seven thresholds; the law holds K_vp = 0.324·S (0.308 to 0.343 over every corner and N, run KL, against 0.185 to 0.425 on the vl–vh secant); trim steps of 1.15 cover the slopes' spread of 2.59 (doc/failures.md, the loop rows, 4 to 6)
     - model bench bandwidth rows with K_vi and K_vp at each lock point as ±25 mV central differences; logic bench group r12 (a curved ring where the secant's code is two or three away), which fails with the curvature term removed (L8); pytest known answers for the slope and the integer compare
     - Closed: 9.01 to 10.87 MHz, 66.07° or more at five corners (M6); codes 0 to 6 in use, none held at an end the law would pass; r12 passes (L7)
   * - R13
     - The model's ring is linear in vprop: the 1 % frequency step lifts vprop about 85 mV, where K_vp falls from 0.50 to 0.35 GHz/V (tt), and the comparison misses by 28.7 %
     - high
     - The loop bench's comparison model runs on the ring's measured surface about the lock point (the view's own fit) with its partial derivatives, and on the proportional pump's measured current over vprop; the bandwidth rows take K_vi and K_vp as the ring's partial derivatives at each lock point (±25 mV), and the relock model's ring is bent to that K_vi
     - loop bench step rows at five corners (run LQS); tests/test_loopsim.py (surface and pump curve in the event model)
     - Step rows met at every corner (LQS: phase 6.79 to 13.68 %, frequency 2.71 to 17.03 %, on the trim of the 1.10 steps; on the 1.15 steps phase 6.31 to 13.60 %, frequency 2.70 to 13.08 %, run C9); bandwidth rows on the lock point's slopes met (M6); closed
   * - R14
     - The step figures are not converged in time step (26.5 % at a 6.25 ps largest step against 8.4 % at 5 ps on one netlist)
     - medium
     - The step decks of parts (b) and (c) run at tt at three largest steps and with a tighter truncation tolerance; the step is kept where two settings agree within 2 points
     - make loop-converge (part (b)); hand runs of part (c) (doc/loop.md)
     - Part (b), the step rows' source, agrees within 0.34 points over 5, 3.5 and 2.5 ps and with trtol = 1 against the model on the surface (runs LQS, LQC, CV, CV2), and part (c) within 0.5 between 3.5 and 2.5 ps (CT, LQC), so 5 ps stands; on the present start (run N3) part (b) at 3.5 ps agrees with 5 ps within 1.21 points on the phase step and 0.06 on the frequency step, lock to the digit; part (b) stops at steps over about 6 ps (doc/failures.md, the loop 13); closed but for part (c) at 5 ps and with trtol = 1 against the model on the surface, whose runs ran past their guards beside run C8 (doc/loop.md)
   * - R15
     - The loop bench costs 3,100 to 4,300 s a corner, and CI 26,000 to 35,000 core-seconds
     - high
     - The loop bench in three parts: (a) lock from a preset state on the whole transistor pll, (b) the steps on transistor PFD, pumps, filter and bias with a phase-domain view of ring and divider fitted at the corner, (c) the steps on the whole transistor pll as make loop-steps; the model bench's block runs side by side
     - loop bench at five corners; make loop-steps; .ci/run
     - Built as the specification's two runs since run N1: (a) 24 cycles of the whole transistor pll from the lock point's codes and vint (count, sign of the correction, power), (b) the settling run from the same start and both steps on the view (lock, step figures); run N2 at five corners: lock 52.4 to 124.9 ns, 2.848 mW at tt, steps 6.31 to 10.45 % and 2.67 to 13.08 %, 1,375 to 1,419 core-seconds and 19 to 20 minutes a corner (5,206 to 5,263 core-seconds in C9); CI 3,644 s and 23,069 core-seconds (run C10); the force switches no longer run on transistors in CI (listed, loop-force-transistors); CI's core-seconds listed (ci-cpu-budget)
   * - R16
     - A wrong band choice cannot fail the logic bench: a band other than the model's is a listed miss, and misses are never counted
     - high
     - The bench keeps the misses it expects in tests/cases/logic_misses.txt, each with its reason, and fails on any other miss and on a listed case that did not miss; wherever a band is chosen, its exact 256-cycle count at vm must lie at most one count farther from 256 than the model's band's
     - logic bench (L4); the [[fault]] logic_band_compare_reversed (the nearer-band compare turned round, run L6 on a copy); tests/test_logic_report.py
     - Closed: L4 fails nothing with six listed misses, each within the band-distance check; with the compare turned round the bench fails ten checks (L6)
   * - R17
     - A standby written in PRESET or CLOSE wakes straight into the start edge, with no vm force
     - high
     - The sequencer keeps whether the loop reached LOCK_WAIT since vm was last forced; a wake from a standby that cut into PRESET or CLOSE (or came before the first closing) goes through PRESET, in auto and in manual mode
     - logic bench group r17: standby in BAND_SEARCH, KVCO, PRESET and CLOSE, auto and manual
     - Closed: every case wakes with vm forced 52 cycles before the start edge (L4); on the sequencer before the fix five of the seven cases fail (L5)
   * - R18
     - A loop that never locks never reaches CAL_FAIL; in manual mode the timeout bit is set every cycle and cannot be cleared
     - high
     - A timeout is a one-cycle event (manual mode restarts the wait), and the third timeout in a row ends in CAL_FAIL with the loop held open at vm; LOCKED, a start or an N write clears the tally
     - logic bench group r18: fdiv 5 % fast in LOCK_WAIT, auto and manual
     - Closed: both modes end in CAL_FAIL after three timeouts, and the cleared bit stays clear (L4); both cases fail on the sequencer before the fix (L5)
   * - R19
     - The stopped ring draws 2.5 mW: with r0..r3 held high and r4..r7 low, the three-tap outputs and line drivers fight at the two fronts, and line 0 sits near mid-rail into the divider's tap
     - high
     - With en low every core node is held at 0 V (r4..r7 two inverters after r0..r3, so the restart edge is the same every time), the replica is stopped at its gates (no switch in series with it, which had cost the frequency step 8 points at ff_cold) and the head turned off, and the output latches' pull-downs sit on an en footer: every output and line parks at vdd with no path through the core
     - ring bench: standby_uw at five corners (project row ring_standby, 10 µW) and its own check that every output and line sits at a rail (fails at 2,393 and 2,518 µW on the ring before the fix); model bench: restart offset and relock
     - Open at ff_hot: 0.119 (ss_cold) to 4.724 µW (ss_hot) at four corners, 11.605 µW at ff_hot from phase_buf's slvt devices (run S5, and RF on the tree); loop rows met with it at five corners (run N6); relock 17 cycles at tt (run SM)
   * - R20
     - The duty's mean moves with corner (48.9 to 50.8 %) because the staggered line drivers fight; the random spacing is spread over core, output stage and buffers
     - high
     - Tried on the ring branch (not in the tree): a line's rise and fall cannot both come from rising edges through the same path (the parity differs by one stage), so each edge passes one N and one P after the core: each line is driven by three inverting drivers from p(k+3), p(k+4), p(k+5) weighted 1:2:1 (phase_buf and phase_side), halving the fight over the stagger
     - phases bench at five corners, 50 seeds; the mismatch split by group (hand runs)
     - Open: the mean duty holds within 0.1 % of 50 % at tt and the fast corners and sits 0.5 to 0.9 % low at the slow ones; rows 3 and 4 still missed (5.69 ps, 46.66 to 52.22 %, run Q2), the core's main inverters setting the floor (doc/failures.md, ring 18 to 24)
   * - R21
     - cp_int's hold loop is two integrators without a zero: 7° of margin, output noise 20 dB over its floor near 19 MHz
     - medium
     - Cff, 1 pF from hold to vbp, with the OTA's tail at 3 fins: a proportional path beside the OTA, a zero a decade under the crossover; C_hold stays on vss so hold keeps its capacitance at the pulse edges (120 kΩ under C_hold had cost 9 points of the frequency step at ff_cold; a resistor in series with Ccomp let the op-amp's noise through)
     - model bench: cpi_hold_peak_db_vl and _vh, cp_int's output noise with up and dn on at vl and vh (fails at +20.45 dB without the zero)
     - Closed: margin 83.3 to 85.1° with pumps on, peak 0.20 to 1.05 dB at five corners and codes 0, 4, 7 (hand runs H8 of the model bench's deck); the loop bench at five corners on it meets both step rows (run N6: frequency step 11.75 % at ff_cold)
   * - R22
     - cp_prop's up side has one more mirror than its dn side: −6.1 to −8.6 % mismatch at ss_hot, code 7; I_p0·R_p/vdd drifts −3.9 to +3.5 % with corner
     - medium
     - Tried: the dn reference held at out's voltage by an op-amp and a replica loop for the up sources (±2 % with out held, drift −0.24 to +0.45 %); it failed in the closed transistor loop, where out is vprop itself, so the old pump stays
     - hand DC decks with each side on alone (five corners, codes 0, 4, 7, out at vpb ± 150 mV); pfdcp ip_mismatch_pct; loop part (a)
     - Open: 2.54 to 5.36 % at code 4 (run P7); the replica-loop pump corrected 48.5 % of the first error against 78.3 % and then the wrong way (runs S3, S4; doc/failures.md, pumps 16 and 17)
   * - R23
     - 0 V probes inside cp_int, cp_prop and loop_filter; pfdcp holds vint and vprop with ideal controlled sources, so the static phase error comes from an ideal filter
     - medium
     - The probes left the blocks (loop_filter loses its pcp port; cp_prop drives vprop); the benches read each pump from their own source on its output; pfdcp loads each pump with the real loop_filter and bias, vint free on C_i; the PFD resets through one AOI21 and one inverter a flop, with a delayed enable
     - pfdcp at five corners (spe_ps from C_i's charge); the PFD's shortest pulse against the pumps' turn-on; the loop bench at five corners
     - Done: static phase error +0.53 to +1.34 ps (run P9), shortest pulse 58.5 ps at ss_hot against the pumps' 50 ps and 33.4 ps at ff_cold; the loop's rows hold (run N5)
   * - R24
     - Lock is measured from a start the design never makes: every part started with vint held by .ic at the lock point, while PRESET and CLOSE leave it at vpb, 16 to 41 mV off; the force switches ran in no CI deck
     - high
     - Parts (b) and (c) start where the sequencer leaves the loop: vh forced at the start (KVCO's last level), PRESET's vm force from vpb through the loop filter's T-switches for 48 cycles with the ring running, CLOSE's stop, then the wake, with no .ic and the reference unmoved; lock_ns from the wake; a settle of 360 cycles and no lock or step figure on a loop still creeping 0.1 ps before the phase step (the ss_hot tail read 24.15 % with 240 cycles, run LP4)
     - loop bench at five corners (LP5, LP6); pytest for the schedule against the sequencer and for the creep refusal
     - Done: lock 165.0 to 535.0 ns from PRESET, both step rows met (LP6); the force switches, frc decode, vpb follower and C_i run on transistors in part (b) at every corner in CI
   * - R25
     - Part (a) passes a pll whose ring has no proportional input (count 8, 15.8 % corrected)
     - high
     - The first ten cycles are judged against the model started from the same state, within the acceptance's 20 % for a phase step; the view takes its nets from Xout's and Xdiv's pins by port name
     - patched copy with Xout's vprop pin on vpb (run MA); pytest for both
     - Done: MA reads 105.9 % and fails; the present tree 6.04 to 16.75 % (run N6)
   * - R26
     - The step rows compare the view with a model of the same fit; transistor step runs were older than the pumps
     - medium
     - The rows' source is named as it is (the view against the model on the same fitted surface); part (c) on the whole transistor pll is the transistor check, outside CI
     - make loop-steps
     - Done from PRESET on the present circuits (runs PC5 to PC7, ff_cold at a 3.5 ps step where the 5 ps deck stops, PC3): phase step 7.23 to 12.86 %, frequency step 11.42 to 19.42 % (ff_hot), lock 172.5 to 297.5 ns; the transistors' frequency step reads 1.8 to 8.4 points above part (b)'s, 0.58 points under the limit at ff_hot (doc/loop.md)
   * - R27
     - The view is fitted over less than the decks visit (vprop to -102 mV at ff_cold against a fit from -40 mV)
     - medium
     - The view's surface is cubic and fitted on 20 ring points over the span of vint and vprop that the model crosses on the deck's schedule from the wake, with 15 and 40 mV more; a trace that leaves the span after the wake stops the bench with no figure
     - the bench's own refusal; pytest; the present trace against the old span (run SPN)
     - Done: fit within 0.022 to 0.138 % (LP5); SPN refuses tt's trace at vprop 0.4304 V against the old span
   * - R28
     - The flow bench reads "There is 1 unconstrained endpoint" as none (its pattern wanted "endpoints"), and a slack of −0.04 ps printed as −0.0000 and passed min = 0
     - medium
     - The pattern takes the singular and the plural; the sign of each slack is judged on the value as read (report_worst_slack at four digits, OpenSTA's "−0.00" negative), and the bench fails after its figures on a negative one; slacks print to 0.01 ps
     - pytest tests/test_flow.py: both lines, −0.04, −0.00 and 0.00 ps; the flow (FL3)
     - Done: the cases pass (the old pattern misses the singular line, and −0.04 ps printed −0.0000 at four decimals); FL3 reports no unconstrained endpoint
   * - R29
     - The reset test cannot see a flop without a reset: with timeouts_q's reset removed the bench still passes, and a power-up value of 2 sends the first timeout to CAL_FAIL
     - medium
     - A structural check beside the bench: Yosys elaborates and flattens the RTL, and every cell with a clock must be a flip-flop with an asynchronous reset on a signal
     - pytest tests/test_rtl_reset.py, with tests/faults/logic_timeouts_no_reset.patch applied to a copy (run Y2)
     - Done: 62 cells, 358 bits, all with a reset; on the copy the check names timeouts_q ($dffe, no reset) while the bench alone passes 58,733 cycles with no unknown output (Y2)
   * - R30
     - The curvature term is checked to within one code: with 4CE turned into 2CE only one r12 case failed, by two codes
     - medium
     - Groups f4 and r12 read KV_LO, KV_MID and KV_HI back and require the trim to be trim_code() of those counts exactly; one code of slack stays only against the exact counts' ideal code
     - logic bench, trim_f4 and trim_r12 on the tree (L10) and on a copy with 2CE (L11)
     - Done: L10 fails nothing; L11 fails all four r12 cases on the exact check (trim 1, 3, 3, 1 against 0, 4, 5, 0 for the counts read), five checks; f4's linear rings have C near 0 and pass on both
   * - R31
     - The constraints clock fdiv at 1200 ps, slower than the ring can run it: band 31 at ff_cold reaches 7.166 GHz, 837 ps at N = 6, during the band search; the crossing's maximum delay was 1200 ps too
     - medium
     - fdiv at 818 ps, the fastest period the ring can give over N = 6 (band 31 at ff_cold with vint and vprop at the pumps' rails, 7.335 GHz, run FT; 837 ps at the window's top, run C5), and the crossing's data-path maximum at one such period; the fault patch flow_crossing_unconstrained made again on the new lines
     - flow bench (FL3 at 837 ps, FL4 at 818 ps); the fault patch applied to a copy and timed on FL4's layout (FLT1)
     - Done: at 818 ps setup +339.30 ps, hold +17.00 ps, 0 violations (FL4), the patched constraints −112.17 ps (FLT1); at 837 ps setup +358.85 ps at the slow corner (the fdiv domain, count to gray), the crossing +685.83 ps against 837, ref +394.10; hold +17.09 ps at the fast corner; 0 violations; no RTL change needed (FL3); the fault patch fails setup by 105.83 ps, fdiv and ref's falling edge 6 ps apart (FLF2)
   * - R32
     - The model and the RTL part at the edges of the band judgement: counts 8193 at vl and 8191 at vh step the RTL down and the model up; 152 triples on the acceptance boundary pass the RTL and fail the model on a rounding of vdd − 0.2
     - medium
     - model/calib.py judges in the RTL's integers (calib.judge: accepted when ``dcount > 0 and 77 |s| <= 150 dcount``, the faster neighbour when s > 0), so its window is 0.50 ± 3/14 of vdd at every supply as the logic's
     - pytest tests/test_model_calib.py (straddle, three boundary triples, 0.665 V); logic bench group r32 with fdiv forced to the exact counts (L12a, L12)
     - Done: the five new pytest cases fail on the previous model and pass; r32's three cases take the model's steps, band, trim and counts in the RTL (L12)
   * - R33
     - In manual mode a loss re-locks at once on a stale window count: with fdiv stopped the state flickered LOCKED / LOCK_WAIT
     - high
     - A loss restarts the lock detector's windows and clears its good-window count on the edge that leaves LOCKED, so LOCK_WAIT needs four new good windows
     - logic bench group r33: manual lock, fdiv stopped 300 cycles in LOCKED (L12); the same on the lock detector before the fix (L13)
     - Done: LOCKED entered once, 282 cycles after fdiv returned (L12a); before the fix 20 entries, 19 of them with fdiv stopped (L13)
   * - R34
     - The logic bench's plant cannot lose lock at the window's edge: vprop had no limit, so a ring made 12 to 20 % slower after lock stayed LOCKED with vint on the rail
     - medium
     - The plant holds vint and vprop within the rails, the pumps' output range (the integral pump stops at the ends; vprop settles no further); the pumps' current near the rails is not measured and is held at its full value
     - pytest tests/test_loopsim.py (a ring out of reach slips); logic bench group r34: the ring slowed to × 0.807 over 10 µs after lock (L12); the same on the unclamped plant (L14)
     - Done: loss after 3,491 cycles of drift with vint at 0.700 V and vprop at most 0.681 V, then BAND_SEARCH and relock in a faster band (L12a); unclamped, still LOCKED after 6,002 cycles with vprop at 0.760 V (L14)
   * - R49
     - Benches stopped ngspice by wall time, so CI's verdict depended on the machine's load: loaded, two decks ran past 600 s and eleven rows ended in errors
     - high
     - Every ngspice run, flow process and logic simulator runs under a CPU allowance (RLIMIT_CPU) of ten times its recorded cost, by its count of time points where it has one; a bench starts no more ngspice runs at once than the cores it may use; signoff's own minutes sit at CI's 120-minute limit
     - pytest tests/test_guard.py and tests/test_flow.py (a hung deck, flow step and simulator stopped by the count and reported; a slow one that waits on the clock passes; the affinity); the hung-deck case on a copy without the allowance runs on past 40 s (run GK)
     - Done for the guards and the cores; the two-core CI run is open: CI's cost is over what two cores land in 7,200 s (ci-cpu-budget, doc/runs.md)

   * - R35
     - Every ring node carries a device that only loads it: the always-off Nfp0–7, and 8-fin holds Nfn0–7 that nothing fights
     - medium
     - Nfp0–7 removed; the holds kept at 8 fins, for the restart: their size sets the release order at the wake; at 2 fins the ring started 255 ps late (relock 50 to 65 cycles), at 6 fins ff_hot's restart offset turned negative and the loop bench's first cycles read 21 % from the model
     - ring bench at five corners, 1× and 2× (RB13, RX2 on 2-fin holds; C19, X4 on the committed 8); restart decks with 2, 4, 6, 8 fins (RS2); the loop bench on 6 fins (C18)
     - Done: doc/ring.md, doc/failures.md ring 29
   * - R39
     - The phases' floor is set by the line drivers as much as the core; row 4 is out of reach of the single ring
     - high
     - The ring pair with six drivers a line (issue 30)
     - phases bench at five corners on the pair; the split in doc/ring.md
     - Open: issue 30 (phase_spacing, duty_low, duty_high pending)
   * - R40
     - The pair's top band misses 4.0 GHz at ss_hot with doubled wires (3.69 GHz expected on the old bank)
     - high
     - The coarse bank units behind slvt transmission gates at about 1.7 fins a fF with their capacitors to ground, the units sized for carries of one fine step at 1× and 2×, and R35's devices gone: the top band at ss_hot 2× from 3.803 to 4.533 GHz (2-fin holds) and 4.472 GHz (8-fin, hand probe), room for the pair's 3 %
     - ring bench at five corners, 1× and 2× (RB13, RX2; C19 and X4 on the committed ring)
     - Done for the single ring; the pair's own figure comes with issue 30
   * - R41
     - Row 5 at ss_cold depends on where the bands land: the trim had no code below 0 where the gated bank put the lock points below vm (14.87 MHz)
     - high
     - The trim's reach measured over both bands around every N's target, 1× and 2× (make trim-reach): ideal codes −3.07 to +9.16 steps of the old law; the 3-bit trim went to 1.23 a step from a 43-fin base (code 0 at −2.35 old steps), the law and the RTL's thresholds with it; doc/model.md, the trim's reach
     - make trim-reach (TR1, TR2); pfdcp at tt (PF1); model bench at five corners (M9, M10, C19) and at 2× (X4); logic bench with R30's exact check (LG2, C19)
     - Done at 1×: row 5 met at five corners, 8.805 to 11.340 MHz and 65.93° or more on the committed ring (C20; M9 and M10 on 6-fin holds); at 2× on every corner 8.735 to 11.863 MHz and 65.90° or more (X5, doc/margins.md; model on cp_prop before R37's standby gate)
   * - R42
     - Row 4's floor is shown for the pair, not for the topology
     - medium
     - No out-of-reach entry on row 4 until the analysis takes the number of rings as the variable
     - phases bench on the attempt; doc/ring.md
     - Open: issue 30
   * - R43
     - Two rings stopped exceed 10 µW at ff_hot (about 11.5 µW)
     - medium
     - The taps' pull-downs on an en footer, or lvt with the duty re-centred
     - ring bench's standby deck on the pair
     - Open: issue 30 (the single ring reads 5.636 µW at ff_hot, RB13)
   * - R44
     - The pair takes CI toward its 120-minute limit (about 42,000 core-seconds)
     - high
     - Each bench's cost with the pair measured on one deck before the rest is built
     - .ci/run on a clean clone, its time and CPU in the README
     - Open: issue 30; ci-cpu-budget pending
   * - R45
     - The ring's jitter share and the coupling's noise
     - medium
     - The ring's budget 1.9 ps; the ISF kicks sense node 0 of both rings, the coupling's noise weighted by the difference of their ISFs
     - model bench's noise at five corners on the pair
     - Open: issue 30
   * - R48
     - At ss_hot, N = 10, a tie in the band search kept the lower band and put the target 84 % up the window
     - medium
     - A tie keeps the faster band, whose target lies nearer vm where the ring is steeper (model/calib.py and rtl/sequencer.sv alike); the top band's margin from R40
     - pytest tests/test_model_calib.py (a tie keeps the faster band; fails on the old rule); logic bench (LG2); model bench's calibration at five corners, 1× and 2× (M9, C19, X4)
     - Done
   * - R36
     - The divider fights itself while stopped: the lines park at vdd, so the prescaler's clock parks high and M6 is on against M5 and the T3 park device (24.8 µW at tt, 34.9 µW at ff_hot)
     - medium
     - A 2-fin lvt footer Nmr7 under M6, gated by run, off while parked; the parked state, the first fdiv edge after run and the prescaler's highest clock at ss_hot (8.85 GHz) unchanged
     - the standby deck (decks/standby.py), by supply, at five corners (SB2, SB3 before; PK5, SB11 after); prescaler at five corners, divider at tt and ss_hot, the fck sweep and the restart by hand (PK1 to PK6); CI on the merge (C21, C22); part (a) with it at five corners (SF1 to SF5)
     - Done (issue 35): the footer is back; the divider read 0.005 to 0.113 µW stopped (SB11), and part (a) on the odd half reads 1.25 to 5.41 % from the model with it (SF1 to SF5; C22's 31.7 % was the bench's, R50, R51); the stopped pll still misses 21 µW through cp_int's sources (pll_standby pending)
   * - R37
     - cp_prop's dump-node holder, two diodes from vdd to vss, conducts in standby (9.9 µW at tt, 28.1 µW at ff_hot)
     - medium
     - A 64-fin header (enb) and footer (en) on the holder; x floats on Cx in standby and is back within 5 mV 1.4 to 7.8 ns after the wake
     - the standby deck at five corners (SB2, SB3 before; SB7, SB10, SB11 after); pfdcp at tt, ff_hot and ss_cold (PF2); the holder's impedance and wake by hand (XH1 to XH5)
     - Done: cp_prop reads 0.003 to 0.079 µW stopped (SB7, SB10); the same part (a) deck with and without the gate agrees to 0.1 ps (DG-A, DG-B); the stopped pll still misses 21 µW (pll_standby pending)
   * - R38
     - The iso switch is three times the resistance its comment gives (4.6 kΩ at tt, 7.1 kΩ at ss_cold), and the pump bench never sees it
     - medium
     - Not built yet: the switch sized to hold icp within 30 mV of vint, and pfdcp's mismatch through loop_filter
     - pfdcp at five corners, mismatch and static phase error
     - Open: issue 29
   * - R46
     - The model's pump table ends short of the span the loop visits (vprop 32 mV above it at ff_cold, N = 6)
     - medium
     - Not built yet: the pumps measured over the view's fitted span, and the model refusing a state outside its table
     - the loop bench at five corners; the ff_cold, N = 6 case by hand
     - Open: issue 29
   * - R47
     - The view is fitted on ring points above the supply (vprop 0.7603 V at ss_hot, N = 10)
     - medium
     - Not built yet: the span ends where the pumps' output can go
     - the loop bench at five corners
     - Open: issue 29
   * - R50
     - Part (a) compares a deck whose first seven compared cycles are proportional only with a model closed on both paths from the first edge (14.1 % apart at ff_cold, 17.8 % at ff_hot, C23)
     - high
     - The model runs the deck's own schedule: iso high and cpi_en low until the wake sequence drops iso (`start_schedule`, LoopSim's switches)
     - pytest: an integral-only loop holds its error exactly until iso falls, and the closed model reads over 10 % apart on the same transistors; part (a) at five corners (SF1 to SF5)
     - Done: 1.25 to 5.41 % apart at five corners (SF1 to SF5) against 2.97 to 17.81 % (C23)
   * - R51
     - Part (a)'s one start reads the ring's step-dependent frequency error (84.2, 72.5, 69.7 % corrected at 5, 2.5, 1.25 ps at ff_cold)
     - high
     - Two starts 100 ps to either side of the restart, side by side at one step (both rerun when either stops); the odd half judged, the even half printed as the ring's offset in ps and ppm
     - pytest: a ring 1000 ppm off gives the odd half unmoved and the ppm back with its sign; hand runs at tt and ff_cold at 5, 2.5 and 1.25 ps (SA1 to SA6)
     - Done: the odd half moves 0.6 points or less from 5 to 2.5 ps (ff_cold 79.8, 80.4, 80.4 %; tt 82.95, 83.3, 83.4 %); `loop-start-step-ff_cold` off the list; the footer (R36) back in with it
   * - R52
     - Part (c)'s frequency step on the whole transistor pll stands above part (b) (19.42 % against 11.00 % at ff_hot), the transistors' peak 8 to 16 % above the model's
     - medium
     - Not built yet: the ring apart from the loop shows the gap in the view's cubic surface, which overstates K_vi and K_vp by 2 to 7 % over the step's span; the divider's latency holds within 1 ps and the ring follows its static table under the kicks. The fix is a degree-5 surface through a 7 × 9 table in the model and the view alike
     - part (c) at ff_hot at 5 ps (PC8) and 2.5 ps (PC9: 17.65 % against 19.42 %, under 2 points apart); `make ring-replay` (RP0 to RP5)
     - Open: with the ring's own table the frequency step reads 12.26 % against 19.42 % (RP3); listed as `loop-steps-surface`
   * - R55
     - The restart offset grows with N and leaves the plan's 50 ps (ss_cold +8.9 to +95.4 ps, ff_hot −55.4 to +37.0 ps over N = 6 to 10)
     - medium
     - The ring's first edge after the wake comes a fixed delay plus a fraction of its own period (99 ps + 0.40 T at ss_cold, 58 ps + 0.45 T at ff_hot), so the offset moves about 100 ps from N = 6 to 10; no small change removes the corners' spread, so the budget is restated as the relock figure it serves (doc/model.md, "The restart at every N")
     - `make restart-every-n` at five corners (RN1, RN2); the band sweep (RT1 to RT6)
     - Done: relock 1 to 18 cycles at every N and corner, 10 of 25 offsets outside ±50 ps; within 65 cycles with each offset moved ±200 ps in the model; on the droop of cp_int, loop_filter and bias alone (R56)
   * - R53
     - A line latch sets crossing times, not vdd/2 crossings, and the duty's mean moves with temperature through the buffers
     - medium
     - Not built yet: each stage centred at its own output and flavours chosen so the duty's temperature coefficient cancels; the latch only as a σ reducer
     - the phases bench's nominal deck at five corners; rows 3 and 4 at 50 seeds on the pair
     - Open: issues 30 and 36
   * - R54
     - The trim's 1.24 step widens the bandwidth budget to about ±22.7 %, and the model bench judges only the band each N keeps (ff_hot 2× at 11.863 MHz)
     - moderate
     - Row 5 on both bands around every N's target (make band-pair); the budget restated on measured terms; the law's K_vp and K_vi over S as power laws in S, aimed at each band's own centre, only the thresholds moved (doc/model.md, row 5 on both bands)
     - make band-pair at five corners, 1× and 2× (BW2 to BW11), make band-law (BL0 to BL2), logic bench (LB1), flow (FL1), model bench at ff_hot 2×, ss_cold 1× and ss_hot 2× (MB1 to MB3)
     - Done for the kept bands (2 % inside both limits); open for the faster neighbour at ss_cold past the tie, below the trim's floor (bandwidth-neighbour-bands)
   * - R56
     - The droop deck leaves out the ring's vint input, whose pass gate leaks to Ngio in standby
     - medium
     - None yet; the documents say so beside each droop and relock figure
     - none: no bench holds the whole pll in standby
     - Open (`standby-droop-ring`)

Runs
----

- **M1**: `signoff sim signoff/hokku.toml model --corner C` at each corner, 2026-12-22, on the blocks before the pumps' last change (doc/model.md).
- **M3**: `signoff sim signoff/hokku.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`, 2026-12-22, on the blocks as committed (doc/failures.md, the loop rows).
- **L3**: `signoff sim signoff/hokku.toml logic --corner tt`, 2026-12-22, on the RTL and trim thresholds as committed.
- **LP**: `signoff sim signoff/hokku.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`, 2026-12-22.
- **C5**: `bash .ci/run` on a clean clone of commit 5753a20 with an empty HOME, 2026-12-22: pytest and the whole sign-off (README).
- **C6**: the same on commit c3bfab3, with the loop deck's stricter pivot (README).
- **LQ**, **LQR**, **LQV**, **LQV2**, **LQS**, **LQC**, **CT**, **CV**, **CV2**: the loop bench's parts, the step-size runs and the step rows against the model on the surface, 2026-12-23 (doc/loop.md).
- **C7**, **C8**: `bash .ci/run` on clean clones of commits 8c2553e and ec603a0 (README).
- **KL**: `make kvp-lock`, K_vi and K_vp at every corner's and N's lock point, 2026-12-23 (doc/failures.md, the loop rows, 4).
- **L4**, **L5**, **L6**: the logic bench on the RTL with the R17 and R18 fixes, on the sequencer before them, and with the reversed band compare, 2026-12-23 (doc/logic.md).
- The phases, ring, pfdcp, prescaler and divider runs are named in doc/ring.md and doc/pumps_divider.md.
- **GK**, **G0**, **G1**, **C16**: the guard's check on a patched copy, the benches at tt before and after the guards, and CI on the guards, 2026-12-25 (doc/runs.md).
- **N6**, **LP4**, **LP5**, **LP6**, **PT**, **SPN**, **PC**, **PC2**, **MA**: the loop bench and its parts on issue 16 and 21's changes, 2026-12-24 (doc/runs.md, doc/loop.md).
- **FL3**, **FLF2**, **Y2**, **L10** to **L16**: the flow, the reset test's structural check and the logic bench on issue 22's changes (R28 to R34), 2026-12-25 (doc/logic.md).
- **RB13**, **RX2**, **TR1**, **TR2**, **PF1**, **M8**, **M9**, **M10**, **RS2**, **KQ**, **LG1**, **LG2**, **C18**, **C19**, **X4**: issue 28's ring, trim-reach, pump, model, restart, kick and logic runs (R35, R40, R41, R48), 2026-12-25 (doc/runs.md).
- **BW1** to **BW11**, **BL0** to **BL2**, **LB1**, **FL1**, **MB1** to **MB3**: row 5 on both bands around every N's target and the law aimed at each band's centre (R54), 2026-12-26 (doc/runs.md).
- **SB2** to **SB11**, **PK1** to **PK6**, **XH1** to **XH5**, **CS1** to **CS4**, **PF2**: the standby deck and the two standby fixes of issue 29 (R36, R37), 2026-12-25 (doc/runs.md).
- **SA1** to **SA6**, **SF1** to **SF5**: part (a) on the deck's own schedule from two starts, at tt and ff_cold at three steps and at five corners with the prescaler's footer (R50, R51, R36), 2026-12-26 (doc/runs.md).
- **RN1**, **RN2**, **RT1** to **RT6**: the restart and relock at every N and five corners, and the ring's first edge against the band (R55), 2026-12-26 (doc/runs.md).
- **PC8**, **PC9**, **RP0** to **RP5**: part (c) at ff_hot at 5 and 2.5 ps, and the ring and divider apart from the loop (R52), 2026-12-26 (doc/runs.md, doc/loop.md).
- **C24**: `bash .ci/run` on a clean clone of commit ac5e68d with an empty HOME, 2026-12-26 (README, doc/runs.md).
