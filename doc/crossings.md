# Crossings of the corners

The five locked corners put slow devices with the low supply and large
passives, and fast devices with the high supply and small passives. The
ranges allow other pairings, so each block's shortest bench ran once outside
CI at three crossings: fast devices hot at the low supply, slow devices with
passives at 0.8, and fast devices with passives at 1.2. The run is `make
crossings` (2026-12-22, on the design as committed), with the pumps' resistor
spread moved for pfdcp and the 40 fF lines' capacitor spread for the other
benches, since each bench's deck takes only the spread it uses. The slow and
cold crossing is the locked ss_cold corner. The ring, model and loop benches
did not run here.

| Bench | ff_hot at 0.665 V | ss_hot, passives 0.8 | ff_cold, passives 1.2 |
|---|---|---|---|
| prescaler ÷3 / ÷4 | 0.00256 / 0.00246 | 0.00290 / 0.00282 | 0.00199 / 0.00194 |
| divider, N = 6 to 10 | 4e-5 | 4e-5 | 3.6e-5 |
| pfdcp, static phase error | −3.71 ps | −3.80 ps | −3.59 ps |
| phases, spacing | 5.39 ps | 5.63 ps | no figure |
| phases, duty | 47.17 to 52.37 % | 45.85 to 51.43 % | no figure |

The divider and the pumps keep their rows at every crossing. The phases bench
misses rows 3 and 4 there as it does at the corners (`doc/failures.md`, ring
8 to 11). At ff_cold with the lines at 1.2 it stopped on "timestep too small"
in its mismatch transient and gave no figure; that case stands on the pending
list as `crossing-phases-ff_cold`.
