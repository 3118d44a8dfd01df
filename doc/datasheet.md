# hokku-clock datasheet (first cut, pre-layout)

Integer-N dual-path charge-pump PLL, ASAP7 FinFETs, 0.7 V ± 5 %, 0 to 110 °C.
400 MHz reference; 2.4 to 4.0 GHz on eight phases (N = 6 to 10). Every figure
here is simulated on the hand-written SPICE netlists with the kit's models and
no layout; each names its run:

- **S1**: `signoff run signoff/hokku.toml` at commit e42da0a, 2026-12-21, the
  whole sign-off at the five corners (426 s for its spec checks on 8 cores).
- **B1**: the block workers' hand decks at tt (scratch, not kept), named where
  used.

The phase/duty-versus-corner table, the standby droop, the reference spur and
the area are not measured yet (`signoff/pending`: `datasheet`, `phases`,
`model`).

## Ports of the `pll` level (`analog/pll.sp`)

| Port | Dir | Meaning |
|---|---|---|
| ref | in | 400 MHz reference |
| b4..b0 | in | band code, 0 slowest, 31 fastest |
| trim2..trim0 | in | pump trim code, I = I0·1.15^code for both pumps |
| nc3, a1, a0 | in | divider: N = 3·(2 + nc3) + (2·a1 + a0), A ≤ Nc |
| run, ring_en, pfd_en, cpi_en, cpp_en | in | enables (closing and wake sequence) |
| iso | in | high: C_i isolated from the integral pump (T-switch) |
| frc1, frc0 | in | force vint: 00 off, 01 vl, 10 vm, 11 vh |
| bias_en | in | bias on |
| ph0..ph7 | out | eight phases, 45° apart, each on a 40 fF line |
| fdiv | out | divided clock, to the logic's counter |

## Output range and bands (row 1, ring bench, run S1)

| Corner | f_low (band 0, vint 0.20 V) | f_high (band 31, vint vdd − 0.20 V) | least band overlap |
|---|---|---|---|
| tt | 1.359 GHz | 6.419 GHz | 57.6 % |
| ss_hot | 0.840 | 4.694 | 41.8 |
| ss_cold | 0.841 | 4.999 | 47.6 |
| ff_cold | 2.224 | 8.396 | 68.7 |
| ff_hot | 2.154 | 7.717 | 64.3 |

Limits: f_low ≤ 2.4 GHz, f_high ≥ 4.0 GHz, overlap ≥ 10 %. K_vi/f at tt is
0.735 to 0.791 per volt over the bands (ring bench at tt); K_vp = K_vi/3.

![tuning curves at tt](img/tuning_tt.png)

## Divider (row 2 and the divider row, run S1)

Worst |T_out/T_in − ratio| at 4.4 GHz over the five corners: divide-by-3
0.0034, divide-by-4 0.0032, N = 6 to 10 0.0013 (ss_hot worst in each; limit
0.02). From `run` rising, the first fdiv edge comes on the N-th clock edge,
50.4 ps after it at tt (divider bench at tt, B1).

## Transistor loop at N = 8, 3.2 GHz (loop bench, run S1)

Calibration as the logic does (band search at vm, K_vi from vl and vh, trim by
the law); then the whole `pll` closes from vint = vm, on one reference edge,
with iso released 8 cycles later. Span 411.3 ns at most 5 ps a step.

| Corner | band | K_vi (GHz/V) | trim | lock (ns) | settled phase (ps) | vint locked (V) | power (mW) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 22 | 2.459 | 2 | 162.5 | −2.59 | 0.363 | 1.129 | 242 |
| ss_hot | 28 | 2.354 | 3 | 117.5 | −3.57 | 0.335 | 0.978 | 226 |
| ss_cold | 28 | 2.985 | 1 | 287.5 | −4.24 | 0.307 | 0.958 | 227 |
| ff_cold | 11 | 2.397 | 2 | 102.5 | −2.22 | 0.358 | 1.359 | 247 |
| ff_hot | 12 | 1.905 | 4 | 95.0 | −2.01 | 0.376 | 1.414 | 245 |

Lock limit 1000 ns; power limit 12 mW at tt. Power is the whole `pll` (no
logic) over the last 100 ns. The time points were 84,250 to 84,270 a deck.

![lock transient at tt](img/lock_tt.png)
![lock transient at ss_cold](img/lock_ss_cold.png)

## Pumps, PFD, bias (pfdcp bench, run S1)

| Corner | I_p code 4 (µA) | I_i code 4 (µA) | I_i up/dn mismatch | I_p up/dn mismatch | static phase error (ps) | vpb (V) |
|---|---|---|---|---|---|---|
| tt | 139.6 | 20.16 | 0.29 % | 2.10 % | −3.17 | 0.350 |
| ss_hot | 107.4 | 15.79 | 1.04 % | 1.99 % | −4.05 | 0.332 |
| ss_cold | 106.0 | 15.52 | 0.28 % | 3.42 % | −4.35 | 0.332 |
| ff_cold | 186.8 | 26.68 | 0.41 % | 1.61 % | −2.55 | 0.367 |
| ff_hot | 199.2 | 28.66 | 0.31 % | 0.29 % | −2.78 | 0.367 |

Trim ratio code 7 / code 0 at tt: 2.630 (I_p), 2.629 (I_i); ideal 1.15^7 =
2.660. Shortest PFD pulse at tt: 83 ps (up), 78 ps (dn).

## Power by block at tt

| Block | Power | Run |
|---|---|---|
| bias | 90 µW | S1, pfdcp at tt |
| pfd | 4 µW | S1, pfdcp at tt |
| cp_int | 19 µW | S1, pfdcp at tt |
| cp_prop | 114 µW | S1, pfdcp at tt |
| loop_filter | 0.002 µW | S1, pfdcp at tt |
| ring (3.19 GHz) | 0.31 mW | B1, ring hand deck at tt, band 22 |
| eight phase_buf with 40 fF lines | 0.56 mW | B1, same deck |
| divider (4.4 GHz, mean of N = 6 to 10) | 0.046 mW | B1, divider hand deck at tt |
| whole pll, locked at 3.2 GHz | 1.129 mW | S1, loop at tt |
