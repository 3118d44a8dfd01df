# Noise budget and jitter

Row 7 asks for the integrated jitter from 100 kHz to 200 MHz at the worst
corner, from `.noise` and ISF sensitivities. ngspice has no periodic noise
analysis and its devices are silent in a transient, so every figure here is an
estimate. We take each block's device noise from `.noise` at its operating
points, weight the ring's by its measured impulse sensitivity, and shape every
source by the sampled loop model's closed-loop transfer from its point of
entry. The model bench does this at each corner (`model.jitter_ps`), at
N = 8 and 3.2 GHz with the band and trim code that the calibration picks and
the corner's own passive spread.

## Sources and where they enter

We work in output timing (seconds): a phase φ at 3.2 GHz is a timing error
φ / (2π f0), and the divider passes timing unchanged, so the loop's transfers
are those of `model/loopsim.py` between timings. With L(f) the sampled open
loop and L_int, L_prop its integral and proportional parts (L = L_int +
L_prop):

| Source | Enters as | Transfer to the output |
|---|---|---|
| ring devices (core nodes and shared tail and head) | free-running timing S_ring | 1 / (1 + L) |
| integral pump while on | charge a cycle, q / I_i of timing | L_int / (1 + L) · T_ref / I_i |
| proportional pump while on | charge a cycle, q / I_p of timing | L_prop / (1 + L) · T_ref / I_p |
| bias, at vpb | voltage on the ring's proportional input | (K_vp / f0) / (j2πf) / (1 + L) |
| loop filter, R_p's thermal noise | voltage on vprop, through R_p ‖ C_p | as the bias |
| PFD | reference-side timing | L / (1 + L) |
| reference floor (datasheet only) | reference-side timing | L / (1 + L) |

The pumps are on only during the PFD's reset pulse t_on in lock. Their white
noise therefore counts with the duty t_on / T_ref and their flicker, slow
against the cycle, with its square. The reference is ideal in row 7; the
datasheet adds what a flat −150 dBc/Hz floor on the 400 MHz reference would
give.

The ring's noise runs are `decks/ring_noise.py` and its terms `model/noise_ring.py`;
the other blocks' runs are `decks/block_noise.py` and their fits `model/noise_blocks.py`;
the budget is `model/noise.py`. The bench writes
the budget's inputs to `noise.json` beside its log, and `make noise` draws the
phase noise by source from them and tabulates each source's jitter by corner.

## The ring

The ring's impulse sensitivity comes from kicks. One transient of `phase_out`
at 3.2 GHz (the band and vint of N = 8's lock point) takes 24 charge kicks
into core node r0, 1.5 % of the node's charge swing each, spaced 3 1/24
periods apart so that each lands 1/24 of a cycle later than the one before
and its amplitude disturbance has died before the next. A second run kicks
with the opposite sign, and the shift of the output edges between the two
runs over twice the charge gives h(φ), the timing shift per coulomb at each
kick's phase, the phase read from the waveform itself. Kicking r4, r0's
complement, gave the same h within 4.3 % rms (2.85 against 2.80 ps/fC rms,
tt), so every core node is taken to carry h shifted by T/8.

The device noise comes from `.noise` at 24 instants of one cycle. At each,
the bare ring has r0..r7, p0..p7 held at their voltages from a noiseless
transient, and `.noise` gives every device's noise current into r0 from
10 kHz up, fitted as A + B/f. Each device is a source of its own. Its white
part adds ⟨h²A⟩ over the cycle, and its flicker part, slow against the
cycle, adds ⟨h√B⟩² (only the cycle mean of the effective sensitivity carries
flicker up). A device between r0 and a shared rail acts through h less the
rail's own mean sensitivity. With eight nodes,

  S_ring(f) = 8 Σ_d ⟨h²A_d⟩ / (2πf)² + 8 Σ_d ⟨h√B_d⟩² / (f (2πf)²) + shared terms.

The shared tail (vn) and head with its replica (vp) act on every stage at
once. Their sensitivity is the frequency's response to a small current
injected into each, K_vn and K_vp in Hz/A, and their noise current comes from
`.noise` with the node held at its cycle mean, so they add
(K/f0)² S_i(f) / (2πf)².

Checks that stop the bench: a 10 kΩ reference resistor in every noise deck
must read 4kT/R within 1 %, the devices listed must make up r0's total noise
within 2 % up to 200 MHz, every fit must hold within 5 %, and any nan or
negative spectrum, any unpaired edge between the two kick runs, or a
frequency that does not respond linearly to the injected current fails.

## The other blocks

`decks/block_noise.py` runs three decks at the corner. The pumps sit with up
and dn both on, their outputs held at the lock vint and at vpb and sensed by
current-controlled sources, so the spectra are the noise currents they put
out during the reset pulse. The bias runs as in lock, with vpb loaded by the
loop filter and both pumps off; its vpb spectrum is what reaches vprop from
the follower and the ladder. R_p's own noise is computed (4kT·R_p through
R_p ‖ C_p), and the deck checks it against `.noise` of the loop filter
within 5 %. The PFD's input stages are held at their trip points; their
output noise over the node's band, over the slew of a real edge, gives a
timing σ per edge, an upper bound because a real edge crosses in about 10 ps.

A pump's spectrum counts through the cycle in two parts. Its white floor
(its least value from 200 MHz up) counts with the duty t_on/T_ref, and the
excess over the floor, flicker and the peak of cp_int's hold loop, slow
against the cycle, counts with the duty squared. That peak stands about
20 dB over the floor near 19 MHz (the loop has no zero yet,
`doc/pumps_divider.md`, cp_int's hold loop); the bench prints it at vl and
vh (`cpi_hold_peak_db_vl`, `cpi_hold_peak_db_vh`, +20.45 and +20.83 dB at
tt in run MT), from a deck of its own with cp_int's output held at each
level. The pulses are shorter too (the PFD's
reset, issue 16), so the pumps' duty is about half what it was. The pumps' off-state noise
was measured too, about 1e-28 A²/Hz, four decades under the on-state noise
times the duty, and is left out.

## What is left out

- The phase buffers', lines' and taps' own noise, added after the ring.
- The reference, ideal in row 7; the datasheet gives what a −150 dBc/Hz
  floor adds.
- The supply's noise, and mismatch.
- The PFD stages after the input gates, and the divider's other stages.
- The ripple of the shared rails' sensitivity over the cycle (its mean is
  used).
- The sampled loop's aliasing of ring noise above f_ref/2: the transfers are
  evaluated up to 200 MHz, the band of row 7.

## Results

Run C5 (the whole sign-off of commit 5753a20 on a clean clone, `doc/runs.md`):
each source alone through the loop, integrated from 100 kHz to 200 MHz, in fs
rms, at N = 8 and 3.2 GHz, printed by `python -m model.noise` from the model
bench's `noise.json` at each corner. Every figure is an estimate from `.noise`
and the ring's measured impulse sensitivity, not from a transient.

| Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ring core thermal | 1668.5 | 2450.7 | 1953.7 | 1326.9 | 1705.8 |
| ring core flicker | 488.2 | 490.7 | 564.2 | 357.2 | 297.7 |
| ring shared thermal | 438.9 | 726.2 | 666.1 | 349.3 | 426.3 |
| ring shared flicker | 106.5 | 149.0 | 181.3 | 82.1 | 75.7 |
| cp_int | 181.4 | 262.0 | 235.8 | 220.9 | 247.3 |
| cp_prop | 262.7 | 351.7 | 334.4 | 199.3 | 209.8 |
| bias vpb | 343.9 | 459.2 | 534.0 | 247.9 | 266.8 |
| loop filter R_p | 107.7 | 146.4 | 176.1 | 77.0 | 76.0 |
| pfd | 48.9 | 86.2 | 59.6 | 36.7 | 51.1 |
| **total (row 7)** | **1860.2** | **2688.6** | **2258.1** | **1474.6** | **1835.9** |
| reference floor at -150 dBc/Hz (not in row 7) | 76.6 | 78.7 | 74.8 | 84.3 | 87.3 |
| L(1 MHz), dBc/Hz | -106.6 | -104.7 | -104.1 | -113.6 | -113.6 |
| L(10 MHz), dBc/Hz | -105.7 | -102.3 | -104.0 | -106.8 | -104.7 |

Row 7 is met at every corner, worst at ss_hot with 2.69 ps against 5 ps. The
ring's own thermal noise is 75 % (ss_cold) to 86 % (ff_hot) of the variance:
the loop suppresses the ring's free-running noise (−82.9 dBc/Hz at 1 MHz at
tt, from the same run's log) only well below its bandwidth of about 10 MHz,
so the ring's noise from about 1 MHz to a few tens of MHz carries most of the
integral (`doc/img/noise_tt.png`, where the total peaks near 4 MHz). Of the loop's
own blocks the bias's noise at vpb, which reaches the ring's proportional
input directly, is the largest. A wider loop would suppress more of the ring
but leave row 5's window, so the margin on row 7 comes from the ring.

![phase noise by source at tt](img/noise_tt.png)
