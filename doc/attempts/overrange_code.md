# Over-range and open-sensor code

The project row `overrange_code` asks the first code after reset to read 1023 for a 30 uA input and 0 for an open sensor (the sensor's source at 0 A, its 10 Mohm || 1 pF still on the pin), in the `recovery` bench at every corner. The 30 uA frame read 1023 at every corner in every run. The open sensor read 1 at tt and 2 at ff_hot in the CI run of commit 62c2583.

## Why 0 A is the hard case

A code k spans inputs from k to k + 1 LSB, so 0 A sits on the lower edge of code 0 and any offset of +1 LSB or more reads 1. With the input at 0 A every compare is far from its threshold (the residue stays near U, so 2H - 3U is about -U), so the comparator and the thresholds play no part: the code shows only the input-referred offset of the copies and the currents added to the held currents.

## How the offset was measured

Outside CI, the recovery deck's first frame at 0 A was run with 0 V sources between each block and the buses (bank, input stage, quad, comparator), at tt, ss_cold and ff_hot, with the extracted quad of commit 534f875. The tt run used the header that `signoff sim` wrote; the ss_cold and ff_hot headers were written by hand after signoff's ff_hot header, and one ff_hot set used the nominal resistor parameters instead of the low ones, as the table says. In every compare the comparator's clamp takes the whole difference current, so the clamp current of bit k is -U + o U 2^(k-10), o being the input-referred offset in LSB. The bits 5 to 8 give o within about 0.05 LSB (the compares on bus_a and bus_b differ by a few nA that the clamp's bus level draws). These probe decks are not committed; they are the recovery deck with the probes added.

| Corner | o at 0 A | With the sensor's 10 Mohm removed |
|---|---|---|
| ss_cold | +0.55 LSB | not run |
| tt | +1.14 LSB | +0.61 LSB |
| ff_hot | +2.45 LSB (+3.45 with nominal-resistor parameters) | +2.9 LSB (nominal-resistor parameters) |

The block currents at the end of each sampling cycle split the offset at ff_hot (nominal-resistor parameters, o = 3.45 LSB, 67 nA) as follows; the weights follow from H_P = 2H_N - R_b and H_N = 2H_P - S_a, which give o = I_in + (R_a - R_b) + (R_b - S_a)/3 + the copies' errors with weights 1/2, 1/4 and so on:

- 12.5 nA from the input stage at 0 A: 10.7 nA is the current that the input's 0.107 V below vdda drives through the sensor's 10 Mohm, and about 2 nA is the input loop still settling; the comparator adds 1 to 3 nA while it recovers from the compare before.
- 9.7 nA from source unit 0 giving more on bus_a (0.5 V) than on bus_b (1.19 V).
- 22 nA from sink unit 0 seeming 45 to 70 nA short in c7 and c8: the bus still falls by 0.1 mV per ns when S3 opens, because the fine loop (0.1 pF on gf with the bus capacitance, at the fine memory's small gm) has not settled, and the bus capacitance's discharge is taken into the copy.
- 13.5 nA from the N pair delivering 27 nA more than it took, and 3 nA from the P pair: the same settling, the copy error of the `copy` bench (0.07 % at ff_hot).

At tt the same terms are 13 nA (input and comparator), 5 nA, 0.3 nA, 3 nA and 0.5 nA. The settling terms grow at ff_hot, which spreads the offset over 1.9 LSB across the corners; the copier change that would cut them (a faster fine loop or a smaller coarse error) costs noise, which is already over its row, and redraws the quad.

## Attempt 1: zero-scale pedestal

Because the offset is positive at every corner, the input stage now removes 32 nA (1.6 LSB) more than its standing bias: two W = 0.6 um, L = 20 um nfets in series from vbn beside the bias sink, under the same cascode. They give 31.4 to 32.6 nA at ss_cold, tt and ff_hot (input stage with the bank, DC). Industrial front ends set their zero below the first transition in the same way, so that an open input reads zero. The offset then lies between about -1.05 and +0.85 LSB.

| Corner | o at 0 A | First code at 0 A | Run |
|---|---|---|---|
| ff_hot | about +0.85 LSB (from the figures above) | 0 | `signoff sim signoff/lescad.toml recovery --corner ff_hot --at first_ua=0` on this change |
| ss_cold | -1.05 LSB | 0 | probe deck as above, with this input stage |
| tt | -0.49 LSB | 0 | probe deck as above, with this input stage |

The row's margin at ff_hot is about 0.15 LSB, and the crossings were not run again with the pedestal; ff_hot_rc_high read 4 LSB high on the codes before it, so the row would likely miss there. The codes move by -1.6 LSB: at the corners where they read high (ff_hot up to +3) they come closer, at ss_cold (up to -1 before) they may read up to 1.6 LSB further low.

In the CI run of commit abe3a75 (this change) the open sensor and the 30 uA frame read 0 and 1023 at tt, ss_cold and ff_hot, and the row is met. The codes rows read at most 1 LSB at tt and 2 LSB at every corner (2 at ss_cold, code 300), against 1 and 3 LSB in the CI run of 62c2583; the recovery row's second codes at most 2 LSB, against 3.

## After the quad's repair

The quad's layout and the bank changed after attempt 1, so the pedestal was looked at again against the CI run of commit f93e82f. The open sensor and the 30 uA frame read 0 and 1023 at tt, ss_cold and ff_hot, and the convert bench's codes read as follows (error against the ideal code, for the eight inputs):

| Corner | Errors | Run |
|---|---|---|
| tt | -1 at every input | CI run of f93e82f |
| ss_cold | -1 to -3 (code 511 reads 508) | CI run of f93e82f |
| ff_hot | -1 to +1 | CI run of f93e82f |
| ff_hot_rc_high | +2 (302 and 1002) | crossing runs of f93e82f (doc/crossings.md) |
| fs_cold_1v62 | -2 (298 and 998) | crossing runs of f93e82f |

The pedestal was not moved. Centring tt would take about 1 LSB (20 nA) off the pedestal. That would put ff_hot_rc_high at +3 LSB and, more to the point, the open sensor at ff_hot at about +1.85 LSB, where it reads code 1 and the overrange_code row fails; the margin there is about 0.15 LSB with the present pedestal (the offset estimate of attempt 1, not measured again). The codes at tt and ss_cold read low because the offset falls with temperature and the gain error at ss_cold grows towards mid-scale, neither of which a fixed pedestal can remove. The codes rows are met with 1 LSB of margin at ss_cold and at tt.
