# The logic: what it must do (not built yet)

The calibration, sequencing and standby logic is SystemVerilog clocked from the
reference; it is not built yet (it stands on `signoff/pending` under `logic`).
This page is its description: the architecture's sequencer ("Digital
interface") with the rules that the project's reviews added. The cocotb bench
that comes with it must check every rule below, and each case named here is a
case of that bench.

## Outputs and inputs
Static levels, changed right after a reference rising edge:
`b[4:0] trim[2:0] nc3 a[1:0] run ring_en pfd_en cpi_en cpp_en iso frc[1:0] bias_en`.
Inputs: `ref` (the clock) and `fdiv`, counted in an fdiv-clocked Gray counter
sampled on ref's falling edge (review fix F5).

Band code: the ring's frequency rises with `b` (0 slowest, 31 fastest). Trim
code: `I = I0 * 1.15^trim` for both pumps (F1).

## Sequencer
`RESET -> BIAS_WAIT (1 us) -> BAND_SEARCH -> KVCO -> CLOSE -> LOCK_WAIT -> LOCKED`,
`STANDBY` and `CAL_FAIL` as in the architecture, with these rules:

1. **BAND_SEARCH** (frc = vm): binary search of the 32 bands with 256-cycle
   counts, then the two bands around the target compared and the nearer kept
   (F7).
2. **KVCO acceptance** (second review, case 2): 8192-cycle counts at vl and vh
   give K_vi. A band is accepted when the target's integral-node voltage,
   extrapolated linearly from the two counts, lies inside the integral-node
   window (0.20 V to vdd - 0.20 V), not only when the target lies between the
   two counts; else the neighbour band towards the target is tried; else
   CAL_FAIL. A target that some band reaches inside the window must never end
   in CAL_FAIL. The `loop` bench's calibration (`benches/loop.py`) already
   uses this rule.
3. **Trim** from the counts and N by the trim law (`model/loopplan.py`).
4. **CLOSE and wake** are one sequence: a running ring is stopped first; on one
   ref edge ring_en, run, pfd_en and cpp_en rise together (frc off); 8 cycles
   later iso falls and cpi_en rises (F2).
5. **LOCK_WAIT timeout** (second review, case 1): LOCK_WAIT ends after a fixed
   count of reference cycles without lock. In auto mode it restarts
   BAND_SEARCH (and sets the sticky loss bit); in manual mode it sets a
   failure status bit and holds. Case: auto mode, LOCKED at N = 6, standby,
   write N = 10, wake: the kept band cannot reach 4.0 GHz, so the logic must
   recalibrate or report, never wait forever.
6. **A new N recalibrates** (second review, case 4): in auto mode every
   accepted write of N restarts BAND_SEARCH, at once when running and on wake
   when written in standby, since the kept trim was set for the old N. Cases:
   adjacent N values, 9 -> 10 and 10 -> 9, written while LOCKED and in standby.
7. **Lock and loss**: lock is four consecutive 64-cycle windows with fdiv's
   count equal to ref's. Loss, judged in LOCKED only, is either two
   consecutive windows off by one or more, or (second review, case 5) a running
   difference between the fdiv and ref counts, kept from the entry to LOCKED,
   reaching +-2; either restarts the band search in auto mode and sets the
   sticky bit. Case: a steady 0.5 % frequency error (one count lost every 200
   cycles) must be declared lost; a locked fdiv at +-200 ps offsets with 3 ps
   rms jitter must not (F5).
8. **STANDBY**: ring_en, run, pfd_en, cpi_en, cpp_en low, iso high; bias and
   the integral pump's op-amp stay on (so `hold` follows vint through cp_int's
   `vint` sense port, second review case 3); band and trim kept.
9. **Registers**: CTRL (auto/manual, standby, start), N (6 to 10; any other
   write refused and flagged, the old N kept), BAND, TRIM, STATUS, KV_LO/KV_HI
   (16 bits).
