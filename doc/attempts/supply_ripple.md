# Supply ripple

The specification's row `supply_ripple` allows the code to move by 1 LSB at most over four conversions with 50 mVpp at 1.1 MHz on vdda, the input at 0.4 of full scale, at two ripple phases and every corner, on the extracted core. The `ripple` bench converts once quietly and four times with the ripple. The `psrr` bench gives the .ac transfer from vdda at 1.1 MHz to every held gate, the bias lines and v(iin), as complex deviations from each line's own rail, against the plan's budget: nodes referred to vssa move by at most 0.1 % of the ripple, nodes referred to vdda follow it within 0.2 %, and v(iin) follows it within 2.3 %.

Each figure below names its run as bench, corner, ripple phase and commit. Codes are given as the quiet frame, then the four rippled ones.

## Starting point

The first landed design moved the code by 2 LSB at ss_cold, phase 0 (codes 410, then 408 411 408 411, schematic, CI run of bb1d04e). After the bank was reworked for unit mismatch and start-up (a source follower driving the P reference from p2, with a 40 pF capacitor from p2 to vssa), the same bench read 16 LSB (codes 409, then 406 425 395 425, ss_cold, phase 0, schematic quad, commit 86bf8b6). A bank-only .ac run showed why: with p2 held to vssa by 40 pF, the P reference and unit gates stay put at 1.1 MHz while vdda moves, and a source unit's current moved by 9.4 uA per volt of ripple.

## Attempt 1

The 40 pF capacitor goes from p2 to vdda, which keeps the same dominant pole in the P loop (63 to 67 deg at every corner, `bank_loop`), and the filter on the unit gates grows from 10 to 30 kohm against their 70 pF to vdda. A source unit then moves by 0.53 uA per volt at tt and 0.88 uA per volt at ss_cold, and a sink unit by 0.13 and 0.25 uA per volt (bank-only .ac, buses held at 0.55 and 0.75 V). The ripple bench reads 4 LSB at ss_cold, phase 0 (codes 409, then 408 413 407 413, schematic quad, `signoff sim signoff/lescad.toml ripple --corner ss_cold --at ripple_phase=0` on commit 937aba8). The CI run of abe3a75 read 2 to 4 LSB on the extracted quad.

## Where the ripple entered

The psrr bench of 5faefd2 took magnitudes, so it was first fixed to take complex deviations (doc/design_notes.md). On 5faefd2 it then read, at tt, ss_cold and ff_hot:

| Path | tt | ss_cold | ff_hot |
|---|---|---|---|
| P fine gate, away from vdda | 9.02 % | 8.35 % | 9.82 % |
| P coarse gate, away from vdda | 1.31 % | 1.22 % | 1.44 % |
| N fine gate | 0.51 % | 0.52 % | 0.59 % |
| N coarse gate | 0.17 % | 0.23 % | 0.24 % |
| vxn, vcn, vbn, vrst_a | 6.2, 3.9, 1.9, 2.3 % | 13.9, 7.1, 3.3, 2.5 % | 5.4, 3.7, 1.9, 2.4 % |
| vbp, vcp, vrst_b, vin_ref, away from vdda | 2.8, 1.3, 2.5, 3.9 % | 5.6, 1.3, 2.9, 6.7 % | 2.8, 1.2, 2.9, 3.4 % |
| v(iin) at 8 uA, away from vdda | 2.41 % | 4.16 % | 1.76 % |

A held gate counts through its memory's gm, so the shares were turned into currents. With a bus held at its level by a source on the rail that holds it in a conversion (vssa while an N copier samples, vdda while a P copier samples), each block's current moved by (uA per volt of ripple, tt, bank of 5faefd2, quad of the layout fix below): a delivering P copier 1.07 (4.64 before the layout fix), a source unit 0.48 on bus_a and 0.66 on bus_b, a delivering N copier 0.37, a sink unit 0.21 and the input at 8 uA 0.18. At 25 mV of ripple amplitude a P copier then moved by 27 nA and a source unit by 12 to 17 nA, against 19.5 nA for 1 LSB.

The P gates were the layout's wiring over the substrate, mended beside this work by an nwell on vdda under the P pair's held wiring. The N gates took the ripple through the S3 and S4 dummies, whose gates sat at vdda, and through vxn and vbn. The bias lines took it from vbp, whose diode could not hold it on vdda against its load to vssa, and the source units from their gate line vgpu, which missed vdda by 1.2 % because the P reference's nfet follower moves with vdda through its body effect. The layout fix and the dummy fix (a filtered supply for the N copiers' dummy drives) together gave, before any bank change (commit 8f4b3c2): 2 LSB at ss_cold, phase 0 (407, then 406 409 405 409), 1 LSB at ss_cold, phase 90 (407, then 406 408 406 408) and 1 LSB at ff_hot, phase 90 (410, then 411 409 411 409).

## Attempt 2

The bank's bias lines are held on their own rails at 1.1 MHz. vbp comes from four diode units at 8 uA with 4 pF to vdda, vbn and vxn reach their lines through 500 kohm with 4 pF to vssa, and vcn, vcp and vin_ref get 8, 8 and 4 pF. At tt a delivering N copier then moves by 0.12 uA per volt, a sink unit by 0.08 and the input by 0.17, and v(iin) follows vdda within 0.65 %. The source units did not move.

The first build of this (commit c0ab38d) used one W=8 vbp diode, which sits in another size bin of the model and put vbp 32 mV low at ss_cold, so the N deliverers' cascodes left saturation: 4 LSB at ss_cold, phase 0 (408, then 404 409 404 409), 2 LSB at phase 90 (408, then 408 406 409 406), 1 LSB at tt, phase 0. With four W=2 diode units (commit f9a71ee):

| Corner | Phase 0 | Phase 90 |
|---|---|---|
| tt | 1 LSB (409; 408 409 408 409) | 2 LSB (409; 410 407 410 407) |
| ss_cold | 1 LSB (407; 407 408 406 408) | 1 LSB (407; 406 408 406 408) |
| ff_hot | 1 LSB (410; 410 411 409 411) | 1 LSB (410; 411 409 411 409) |

The ripple was then started from the operating point at t = 0 instead of after the quiet frame, with every frame rippled, to see which path sets the miss at tt, phase 90 (diagnostic runs outside signoff on the deck of f9a71ee, against the quiet code 409). As built every frame read 407 or 410. With every bias line held ideally on its rail except the source units' gate line, still 407 or 410. With the P held gates' extracted couplings to vssa moved onto vdda, 407 or 409. With the source units' gate line held ideally on vdda, 408 or 409. The source units' gate line was therefore the path to mend.

## Attempt 3

The P reference's follower has its body on its source, in a p-well over deep nwell, so that vgp follows p2 without the body effect, and the P cascodes of the units and the reference narrow from W=200 to W=50 (the vcp diode from 160 to 40), which leaves a quarter of the drain junction to their vdda well. A source unit then moves by 0.05 to 0.08 uA per volt on bus_a and 0.19 on bus_b at tt (0.24 and 0.29 at ss_cold). The narrower cascodes alone would have left the gate term, and the body tie alone doubled the junction term at ss_cold. With the follower's gain now 1, p2 gets 48 pF instead of 40 pF, which keeps the P loop's phase margin at 62.6 to 66.6 deg (62.4 to 67.1 deg before, `bank_loop`). On commit 0fd1d0a:

| Corner | Phase 0 | Phase 90 |
|---|---|---|
| tt | 1 LSB (408; 409 407 409 407) | 1 LSB (408; 409 407 409 407) |
| ss_cold | 1 LSB (407; 408 407 408 407) | 0 LSB (407; 407 407 407 407) |
| ff_hot | 1 LSB (410; 410 409 410 409) | 1 LSB (410; 411 409 411 409) |

The row holds at every corner and phase, each by one code at most. The quiet code at tt moved from 409 to 408 with the narrower cascodes. The follower's body tie needs a deep nwell under one device of the bank, which is not drawn yet.

## The design as it stands

Three later bank changes came after attempt 3. vbn's filter was cut from 500 to 100 kohm (e4ad7f5) and vcp got 20 pF to vdda (206b261). Then a review of the change found that the source units settled too slowly after a late iref (doc/design_review.rst, Y3 and Y4), so the source units' gate filter went from 30 to 10 kohm, vcn's capacitor from 8 to 4 pF and vxn's filter from 500 to 200 kohm (doc/design_notes.md). Each run below used `signoff sim signoff/lescad.toml ripple --corner C` on this last bank, with the extracted quad of 9b48268:

| Corner | Phase 0 | Phase 90 |
|---|---|---|
| tt | 1 LSB (408; 409 408 408 408) | 1 LSB (408; 409 407 409 407) |
| ss_cold | 1 LSB (407; 408 407 407 407) | 1 LSB (407; 407 406 407 406) |
| ff_hot | 0 LSB (410; 410 410 410 410) | 1 LSB (410; 411 409 411 409) |

The row holds at every corner and phase, with no margin. The review's runs on 9b48268, with the 30 kohm filter, also read 1 LSB at the crossings ff_hot_1v62 and ss_hot_1v62 at phase 90. The CI run that the README names gives the row's figures.

## What remains

The swing of one code is left to three paths of about equal size at tt. The first is a delivering P copier (1.05 uA per volt), mostly through the P coarse gate's 0.34 % off vdda. The second is the source units on bus_b while a P copier samples (0.19 uA per volt), from the junctions of the steering nfets on their drains, plus the part of vgp's ripple that the 10 kohm gate filter lets through. The third is the input (0.17 uA per volt). The P coarse gate's share comes from its nfet switches' junctions in the substrate and from Magic's extraction of the MIM top plate as area capacitance to the substrate (about half of it, doc/design_notes.md).

The bias lines stay above the plan's budget, each at about the ratio of the line's capacitance to the other rail against its decoupling capacitor. So `ripple_path_n` and `ripple_path_p` are missed by the lines, not by the held gates. The `psrr` bench on this bank gives:

| Row | Held gates, wiring share (device share) | Worst bias line, tt | Worst bias line, ss_cold |
|---|---|---|---|
| ripple_path_n | 0.053 % (0.206 %) | vcn 1.85 % | vcn 4.82 % |
| ripple_path_p | 0.090 % (0.228 %) | vrst_b 1.63 % (vbp 1.39 %) | vbp 4.97 % (vcp 4.68 %) |

The held gates' floors are their device cells: the nfet gate switches' junctions in the substrate (S3 and its dummy give a P fine gate about 1 fF to vssa-referred nodes, 0.7 to 0.9 % of its capacitance) and the MIM top plate's extraction. The wiring shares are below 0.1 % on every held gate. vcn, vbp and vcp were given more capacitance in attempt 2, and each pF more on vcn or vcp slows the units after a late iref (doc/design_notes.md), so the next lever is a lower source impedance for these lines rather than larger capacitors.
