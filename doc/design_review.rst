Design review: cases of the second review of the plan
======================================================

The second review read the plan and the specification and simulated nothing.
Each case below was checked against the plan's numbers and, where a circuit
exists, against the first-cut blocks; each that held is entered here with
what was done. The first review's findings F1 to F9 are in ``doc/design_review.rst``.

Case 1: LOCK_WAIT has no exit when the kept band cannot reach the target
--------------------------------------------------------------------------

Held. The sequencer leaves LOCK_WAIT only by lock, and loss is judged in
LOCKED only. Waking at N = 10 in the band kept from N = 6 (2.4 GHz) cannot
reach 4.0 GHz: with the built ring's K_vi/f of 0.74 to 0.79 per volt at tt
(ring bench, tt), even vint at vdd gives about +27 %, near 3.05 GHz. The logic
would wait forever with vint at the rail.

State: not built yet (the logic). The rule is in ``doc/logic.md`` (rule 5: a
LOCK_WAIT timeout that restarts BAND_SEARCH in auto mode and sets a failure
bit in manual mode); the case stands on ``signoff/pending`` as
``review2-case1`` until the cocotb bench runs it.

Case 2: calibration rejects reachable targets when bands overlap by 40 %
--------------------------------------------------------------------------

Held for the plan. With adjacent bands 0.18 V apart referred to vint and
KVCO accepting a target only between its vl and vh counts (0.154 V apart),
a target midway between two bands needs vint = vm +- 0.09 V, inside the
window but outside vl..vh in both bands, and ends in CAL_FAIL.

With the built ring the bands overlap more than the plan's 40 % (at the least
57.6 % at tt and 41.8 % at ss_hot, ring bench at each corner), and a sweep of
1601 targets from 2.4 to 4.0 GHz over each corner's ring table, searched as
the logic does (nearer of the two bands around the target, then the
neighbour), found none rejected by either rule at tt or at ss_hot. The other
three corners were not swept. The case stays a rule because a ring with the
plan's overlap, or a later one, would meet it.

State: fixed in the calibration that exists, the loop bench's
(``benches/loop.py``): a band is accepted when the target's vint, extrapolated
from the vl and vh points, lies in the integral-node window. The same rule is
rule 2 of ``doc/logic.md`` for the logic, not built yet; its cocotb case (a
miss on a reachable target fails the bench) stands on the pending list as
``review2-case2``.

Case 3: the standby guard cannot follow vint
---------------------------------------------

Held. With the op-amp's only sense on ``out``, which floats once iso opens,
``hold`` follows a drifting node. The first cut showed the floating ``out``
in another way: the pump, filter and bias with the integral pump disabled and
iso open had no operating point (hand deck at tt).

State: fixed in the circuit. ``cp_int`` has a ``vint`` port, a gate-only
sense of the C_i side of iso, and its op-amp holds the replica node ``hold``
at that vint; a transmission gate parks ``out`` on ``hold`` while the pump is
disabled, so closing iso shares no charge with C_i. The droop of both real
blocks together over 10 us at every corner is measured by the model bench,
not built yet (``review2-case3`` on the pending list).

Case 4: a new N written while LOCKED can relock on the old band and trim
--------------------------------------------------------------------------

Held: nothing in the plan recalibrates on a new N when no loss is seen, and
the trim stays set for the old N, scaling the bandwidth by the ratio of the
two N.

State: not built yet (the logic). Rule 6 of ``doc/logic.md``: in auto mode
every accepted write of N restarts BAND_SEARCH, at once when running and on
wake when written in standby. ``review2-case4`` is on the pending list.

Case 5: loss detection never sees a steady frequency error below 0.78 %
-------------------------------------------------------------------------

Held: at 0.5 % the divider loses one count every 200 reference cycles, so
bad 64-cycle windows are never adjacent, and loss needs two adjacent ones.

State: not built yet (the logic). Rule 7 of ``doc/logic.md`` adds a running
difference of the fdiv and ref counts from the entry to LOCKED, with loss at
+-2. ``review2-case5`` is on the pending list.
