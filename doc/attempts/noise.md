# Sampled noise

The project row `noise_input_referred` holds the input-referred sampled noise of one conversion to 7.5 nA rms at every corner. The figure is an estimate from .noise, made by the `noise` bench (`benches/noise.py`). For each kind of copy it sets up the real feed with op runs and short transients (the deliverers or the input stage, with the units), then integrates the noise on the gate that the step sets from 1 Hz to 10 GHz and refers it to current by the memory's gm. The fine step's noise is frozen on gf when S3 opens. The coarse step's noise, frozen on gc when S4 opens, counts with the share that the fine loop cannot remove before S3 opens. The copies are weighted as the algorithm weights them: N1 and N2 in c1 and c2 by 1/2 each, and the two copies made after the compare of bit k by 1/2^k each. With the per-copy budget of 9.2 nA this gives 7.5 nA.

Three attempts were made. None meets the row, and the row stays on `signoff/pending` with the best figure of the design as built.

## Starting point

The first landed copiers (W = 16, L = 1 N memory at gm/ID 15 to 18, Mf held at vf in the coarse step, a fine loop of 14 to 30 MHz) gave 21 to 26 nA per copy and 19.3 nA input-referred at tt. That figure comes from the first form of the bench on commit c43be8e, which counted the fine step only (`signoff sim signoff/lescad.toml noise --corner tt`). In every case the largest source was N1's coarse memory, with 30 to 77 % of the noise power.

## Attempts

| | Attempt 1 | Attempt 2 | Attempt 3 (built) |
|---|---|---|---|
| Change | Mf diode-connected beside Mc in the coarse step (S5 from gf to d), a tenth of Mc in N (W = 2, L = 4) and a twentieth in P (W = 2, L = 0.5); N memory W = 20, L = 4 (gm/ID 12); fine-gate MIM 14 x 14 um; S3 and its dummy at minimum width | As attempt 1 with S3 back at 0.84 um and its 0.47 (N) or 0.44 (P) um dummy, and the N coarse-gate MIM 13 x 13 um | S5 removed and S3 closed for the whole sampling cycle; fine-gate MIM 7 x 7 um; coarse-gate MIM 18 x 18 um (N) and 22 x 22 um (P); the idle cycles refresh every copier with U; bank reworked for mismatch and ripple; quad extracted |
| Input-referred noise | 8.4 nA at tt, 9.1 nA at ff_hot | 8.6 nA at tt, 7.9 nA at ss_cold | 10.3 nA at tt, 9.3 nA at ss_cold |
| Copy error | 0.035 to 0.089 % at 10 uA | within 0.024 % at every corner, 10 and 20 uA | see the copy rows of the CI run |
| Outcome | Rejected in review: no recovery from a gate at vssa (W1), fine loop too slow at 10 uA (W2), S3's dummy over-compensating (W5) | Not built: recovery from a gate at a rail was still missing (W1), and the smaller coarse gate raised the coupling from d on the extracted quad | Built; misses the row |
| Run | `signoff sim signoff/lescad.toml noise --corner tt` on commit 2685910 (schematic quad, the bench with the coarse residue added) | the same on the design of commit 2685910 with the two changes made in a scratch worktree (not committed), schematic quad, bench of commit 743f9ad | the same at each corner on commit 7cb238a, with the quad drawn and extracted, bench of that commit |

## What limits it

The fine loop sets the noise bandwidth, and it runs through the bus, so its bandwidth is gm(Mf) over the bus and fine-gate capacitance. Attempts 1 and 2 cut that bandwidth from 14 to 30 MHz to 2 to 12 MHz, which halved the noise. A slower loop leaves more of the coarse step's error and noise at the end of the half cycle (review finding X3: the fine loop now removes the coarse error only 7 to 9 times), so the bandwidth cannot fall much further. The remaining noise comes from the memories' own gm, the delivering copiers' memories and the bank's units, each at the gm/ID that the bus window allows. On the built design the P copies (17.6 to 18 nA, weight 0.13) and the input copies (8.9 to 10.6 nA, weight 0.5) carry most of the total, and in the N copies fed by the P pair the sink unit's cascode and main device now give a quarter of the power. Lower gm/ID in the N memory needs a gate switch that passes more than 0.65 V at ss_cold, and a larger current scale raises power and every device's width; neither was tried.
