# Unit mismatch

The project row `unit_mismatch` holds each of the six reference units within 0.1 % of Iref/2, as the mean plus or minus 3 sigma of a 30-sample fixed-seed mismatch run at tt on the schematic. Units 0 to 2 sink U = 10 uA from bus_a, units 3 to 5 source U into bus_b. Each run of the `units` bench steers the units onto the buses in three slots and measures all six, so every sample also gives the common shift of the six units against Iref/2 (`gain_pct`, a gain error of the converter) and each unit's deviation from that mean (`spread_pct`, which moves the bit thresholds).

Three attempts were made. None meets the row, and the analysis at the end gives the area it would take. The bank keeps the sizes of attempt 2, because attempt 3 doubled the start-up time.

## How the figures were made

Every figure below comes from one command on the commit named, in a worktree where `make sim` has been run:

```
signoff sim -j 2 signoff/lescad.toml units --corner tt --at unit=0,1,2,3,4,5
```

The per-unit, gain and spread statistics were computed from the 30 run logs of `unit=0`. Every `unit` value of one sample draws the same mismatch, because the seed is the sample number and the deck is the same. With 30 samples the 3-sigma estimate itself is uncertain by about 13 % (one sigma).

## Results

Mean and 3 sigma of the error against Iref/2, in percent.

| Unit | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| 0 (sink) | -0.037 ± 0.322 | -0.005 ± 0.199 | -0.012 ± 0.127 |
| 1 (sink) | -0.014 ± 0.474 | -0.019 ± 0.174 | -0.011 ± 0.131 |
| 2 (sink) | -0.018 ± 0.306 | -0.020 ± 0.257 | -0.008 ± 0.146 |
| 3 (source) | -0.062 ± 0.578 | -0.008 ± 0.203 | -0.018 ± 0.194 |
| 4 (source) | -0.034 ± 0.641 | +0.012 ± 0.185 | -0.010 ± 0.204 |
| 5 (source) | -0.057 ± 0.481 | -0.008 ± 0.264 | -0.006 ± 0.181 |
| Gain (mean of six) | -0.037 ± 0.331 | -0.008 ± 0.142 | -0.011 ± 0.117 |
| Spread, widest unit | ± 0.393 | ± 0.195 | ± 0.130 |
| Row figure (worst of mean ± 3 sigma) | -0.675 (unit 4) | -0.277 (unit 2) | -0.214 (unit 4) |

| | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Commit of the bank | 0f5b4f6, run with the units bench of ba9ed94 | 1ee2e20 | eb109e0 |
| N cell | W = 48, L = 20, gm/ID 10.4 | two halves of W = 80, L = 20, gm/ID 9.4 | three thirds of W = 120, L = 20, gm/ID 9.4 |
| P cell | W = 42, L = 20, gm/ID 5.1 | two halves of W = 84, L = 20, gm/ID 5.1 | three thirds of W = 126, L = 20, gm/ID 5.1 |
| Mirror gate area (7 N and 5 P cells) | 10 900 um2 | 39 200 um2 | 88 200 um2 |
| Start-up to 0.1 %, after iref on a settled vdda, tt / ss_cold | 145 us after the start of a vdda ramp, tt | 14.3 / 14.8 us | 26.8 / 27.4 us |
| P loop phase margin, tt / ss_cold / ff_hot | 59 / - / - deg | 63 / 65 / 60 deg | 59 / 62 / 56 deg |

The gm/ID figures are those of a whole cell at 10 uA at tt, from a DC sweep of the cell alone. The attempt-1 margin and start-up time come from scratch runs (the loop opened at the amplifier output, because that loop had a second path through vbn, and a bank-only run of a 10 us vdda ramp). The start-up times of attempts 2 and 3 come from the bank-only runs of the `startup` bench; attempt 3's were run on a scratch copy of that deck, since the bench was finished after attempt 3 had been reverted.

## Attempts

Each attempt has its own record: attempt_1.md, attempt_2.md and attempt_3.md in doc/attempts/unit_mismatch, which the row's out_of_reach list names.

## Analysis

The kit models mismatch as a threshold shift only, with a standard deviation of A / sqrt(W L) per device (W and L in um). The matching constants in `models_global.spice` of the sky130A combined models are:

| Device | A (mV um) |
|---|---|
| nfet_01v8 | 3.356 |
| nfet_01v8_lvt | 5.456 |
| pfet_01v8 | 5.856 |
| pfet_01v8_lvt | 10.89 |

A cell's current error is then d = (gm/ID) A / sqrt(W L). A sink unit k compares with the two reference cells, and a source unit passes through four groups of cells:

- sink: e = d(Sk) - mean(d(R0), d(R1)), so sigma = d(N) sqrt(1.5)
- source: e = d(Pk) - mean(d(PR)) + mean(d(F)) - mean(d(R)), so sigma = sqrt(1.5 d(P)^2 + d(N)^2)

For attempt 2, d(N) = 9.4 x 3.356 / sqrt(3200) = 0.056 % and d(P) = 5.1 x 5.856 / sqrt(3360) = 0.051 %. That predicts 3 sigma of 0.20 % for the sinks and 0.25 % for the sources, as measured.

The inversion level cannot fall further. The N mains sit behind cascodes whose drains must work down to bus_a = 0.4 V at ss_cold, which leaves the mains 0.28 to 0.30 V, and gm/ID 8 already pushed them out of saturation at ff_hot. The P mirror gate sits at 0.12 V at ss_cold with gm/ID 5, so a lower gm/ID drives it into the follower's sink, and the P mains have 0.48 V of drain headroom for a saturation voltage of 0.32 V. Low-threshold devices do not help: to make up for their larger constants they would need a gm/ID below 3, whose saturation voltage exceeds that headroom.

Area is then the only lever. Allowing 0.01 to 0.02 % of systematic error, the row needs 3 sigma of about 0.085 % on the sources, which is 8.8 times the cell area of attempt 2:

| | Attempt 2 | Needed for the row |
|---|---|---|
| N cell | 3 200 um2 | 28 000 um2 |
| P cell | 3 360 um2 | 30 000 um2 |
| Mirror gate area | 39 200 um2 | 345 000 um2, 32 times the first landed bank |
| Mirror gate capacitance | about 0.3 nF | about 2.9 nF |
| Start-up after a late iref | 14 us | about 90 us, extrapolated from attempts 2 and 3 |

This is larger than the rest of the converter together, and its gate charge alone would take iref (20 uA) tens of microseconds to deliver. Note also that the kit's model has no current-factor mismatch, so on silicon a lower gm/ID would stop helping at some point and the needed area would not fall below this estimate. Meeting 0.1 % untrimmed with mirror units is therefore out of reach in this kit within a practical area and start-up time. What would meet it is a change of architecture: refreshing the units from the reference with current copiers, whose single-copy error is 0.03 % on this design. That change belongs to a design review of its own and was not made here.
