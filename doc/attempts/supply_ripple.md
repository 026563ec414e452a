# Supply ripple

The specification's row `supply_ripple` allows the code to move by 1 LSB at most over four conversions with 50 mVpp at 1.1 MHz on vdda, the input at 0.4 of full scale, at two ripple phases and every corner, on the extracted core. The `ripple` bench converts once quietly and four times with the ripple, and the `psrr` bench gives the .ac transfer from vdda at 1.1 MHz to the held gates, the bias lines and v(iin), against the plan's budget: nodes referred to vssa move by at most 0.1 % of the ripple, nodes referred to vdda follow it within 0.2 %, and v(iin) follows it within 2.3 %.

## Starting point

The first landed design moved the code by 2 LSB at ss_cold, phase 0 (codes 410, then 408 411 408 411, schematic, CI run of bb1d04e). After the bank was reworked for unit mismatch and start-up (a source follower driving the P reference from p2, with a 40 pF capacitor from p2 to vssa), the same bench read 16 LSB (codes 409, then 406 425 395 425, ss_cold, phase 0, schematic quad, commit 86bf8b6). A bank-only .ac run showed why: with p2 held to vssa by 40 pF, the P reference and unit gates stay put at 1.1 MHz while vdda moves, and a source unit's current moved by 9.4 uA per volt of ripple.

## Attempt 1

The 40 pF capacitor goes from p2 to vdda, which keeps the same dominant pole in the P loop (63 to 67 deg at every corner, `bank_loop`), and the filter on the unit gates grows from 10 to 30 kohm against their 70 pF to vdda. A source unit then moves by 0.53 uA per volt at tt and 0.88 uA per volt at ss_cold, and a sink unit by 0.13 and 0.25 uA per volt (bank-only .ac, buses held at 0.55 and 0.75 V). The ripple bench reads 4 LSB at ss_cold, phase 0 (codes 409, then 408 413 407 413, schematic quad, `signoff sim signoff/lescad.toml ripple --corner ss_cold --at ripple_phase=0` on commit 937aba8).

## What remains

With the source unit's gate held ideally on vdda the unit still moves by 1.5 uA per volt, so its gate is no longer what moves it. The output drain of each source unit's cascode (W = 200 um) is a junction of about 0.1 pF to its well, which sits on vdda, while the bus holds the drain still: at 1.1 MHz that alone gives about 0.7 uA per volt. The cascode's gate line vcp deviates from vdda by 6 %, vxn carries 13 % of the ripple, vcn 6 %, vbn and the reset levels 3 %, and the P fine gates 1.6 % (`psrr` at ss_cold), all over their budgets. Smaller P unit cascodes, or cascode wells on their sources, and decoupled bias lines are the next steps; they touch the units' compliance at the bus extremes and the bank's start-up, which would have to be shown again. The row stays on `signoff/pending`.
