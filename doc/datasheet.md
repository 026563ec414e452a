# Lescad datasheet

Lescad is a 10-bit switched-current algorithmic ADC on SKY130 (sky130A) for an industrial sensor hub. It converts a 0 to 20 uA sensor current at 200 kS/s from an 8 MHz clock, at 1.62 to 1.98 V and -40 to 125 C, untrimmed. Every copy is made by an S2I regulated-cascode current copier with a coarse and a fine step, and the held current is compared with 3U/2 before it is doubled (the three-phase reference-halving algorithm), so a conversion doubles nine times. A 20 uA reference sets U = 10 uA, so one LSB is 19.53 nA.

Each figure below says how it was made: on transistors with the quad extracted from its layout (extracted), on the schematic, on the real-number model with block parameters simulated at the corner (model), or by the OpenROAD flow. Noise figures are estimates from `.noise`, because ngspice's devices are silent in transient.

```
 vdda --[sensor 0..20 uA || 10 Mohm || 1 pF]--> iin
 iref 20 uA --> [lescad_bank] -- biases, three sink and three source units of U, park loads
 iin --> [lescad_input] --> bus_a (or its dump)
          [lescad_quad]  N1 N2 sample on bus_a, deliver on bus_b
                         P1 P2 sample on bus_b, deliver on bus_a
          [lescad_comparator] bus_a or bus_b --> cmp
 clk 8 MHz, rst_n, cmp --> [lescad_seq] --> one control line per switch, code[9:0], valid
```

## Ports

| Port | Type | Direction | Range | Function |
|---|---|---|---|---|
| iin | analog | in | 0 to 20 uA into the pin, held at vdda - 0.1 V | sensor current |
| iref | analog | in | 20 uA into the pin | reference current |
| clk | digital | in | 8 MHz, 50 % duty | conversion clock |
| rst_n | digital | in | active low | reset, released by the chip's reset synchroniser 0.3 to 2 ns after a rising edge of clk |
| code[9:0] | digital | out | 0 to 1023 | result |
| valid | digital | out | | high for one cycle when code is loaded |
| vdda, vssa | supply | | 1.62 to 1.98 V | analog supply |
| vddd, vssd | supply | | 1.62 to 1.98 V | sequencer supply |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| vdda, vddd | 1.62 V | 1.80 V | 1.98 V |
| Temperature | -40 C | 27 C | 125 C |
| Clock | | 8 MHz | |
| Sample rate | | 200 kS/s | |
| iref | | 20 uA | |

The sign-off corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C), each with its resistor and capacitor corner. Seven crossings of process, supply, temperature and passives were run outside CI (doc/crossings.md).

## Timing of a frame

A frame is 40 cycles of 125 ns (5 us). Each bit takes three cycles: a compare (c0), then the first and the second copier of the next pair sample the doubled residue (c1, c2), each in a coarse and a fine step on the two halves of the cycle.

| Cycles | What happens |
|---|---|
| c0 | bit 1: the live input is compared with 3U/2 at mid-c0 |
| c1, c2 | N1 and N2 sample the input, less U when bit 1 is 0 |
| c3 to c26 | bits 2 to 9: the pair that holds delivers, the other pair samples twice the residue, and the bus is compared |
| c27 | bit 10 is compared |
| c28 | code and valid are loaded |
| c29 to c38 | every copier is refreshed with U (N1 and N2 twice each from a source unit, then P1 and P2 three times each) |
| c39 | the compared bus is reset for the next frame |

Because bit 1 is decided on the live input about 190 to 310 ns before N1 and N2 finish sampling, an input that crosses U inside that window leaves the residue outside U to 2U. The model reproduces this timing, and its SNDR diagnostic with bit 1 decided at the end of sampling shows its cost.

After power-up, hold rst_n low for at least 10 us after vdda reaches its final value with iref present. If iref is applied to a running converter, codes are valid from the first frame that starts 15 us later. The first frame after reset gives a valid code 5.2 us after the release.

## Electrical characteristics

The figures are from the `.ci/run` of commit e36d155 in a clean clone on 2026-12-24, at tt, ss_cold and ff_hot (least, typical at tt where the row is run there, greatest). Status is signoff's judgement against the specification's limit.

| Parameter | Made on | Least | tt | Greatest | Limit | Status |
|---|---|---|---|---|---|---|
| Copy error at Iref (20 uA), worst of four copiers | extracted quad | 0.026 % | 0.026 % | 0.080 % (ff_hot) | at most 0.1 % | met; stretch 0.05 % missed |
| Code error, eight DC inputs | extracted quad | 0 LSB | 1 LSB | 3 LSB (ss_cold, code 511) | 2 LSB at tt, 4 LSB at every corner | met |
| Supply power at 200 kS/s, analog | extracted quad | 431.8 uW | 431.8 to 473.1 uW | 473.1 uW | at most 1100 uW at tt | met |
| Code shift, 50 mVpp at 1.1 MHz on vdda, input at 0.4 of full scale | extracted quad | 0 LSB | 1 LSB | 1 LSB | at most 1 LSB | met |
| Comparator offset, 3 sigma of 30 samples | schematic | -16.1 nA | | 17.2 nA | within 29 nA | met |
| Phase margin, N copier, P copier, input loop | schematic | 86.4, 56.9, 64.5 deg | | | at least 45 deg | met |
| Phase margin, bank's P reference loop | schematic | 59.4 deg (ff_hot) | | 64.5 deg | at least 45 deg | met |
| First code after power-up or a late iref, code 1000 | extracted quad | 0 LSB | | 2 LSB (ss_cold) | at most 4 LSB | met |
| Code after an over-range, open-sensor or stepped frame | extracted quad | 0 LSB | | 2 LSB (ss_cold) | at most 4 LSB | met |
| First code of a 30 uA or 0 A input | extracted quad | 0 LSB off 1023 and 0 | | | exactly 1023 and 0 | met |
| Deviation of each reference unit from Iref/2, 3 sigma of 30 samples | schematic | -0.275 % | | +0.253 % | within 0.1 % | missed, out of reach after three attempts |
| Bus excursion in a compare, 20 ns after the edge | extracted quad | 105.8 mV | | 160.3 mV (ss_cold, code 1000) | at most 100 mV | missed |
| Input-referred sampled noise, copies only | extracted quad, estimate from .noise | 9.85 nA rms | | 11.77 nA rms (ff_hot) | at most 7.5 nA rms | missed |
| vdda ripple on N held gates and bias lines, .ac at 1.1 MHz | extracted quad | 1.66 % | | 4.82 % (ss_cold, vcn) | at most 0.1 % | missed |
| vdda ripple on P held gates and bias lines | extracted quad | 1.63 % | | 4.97 % (ss_cold, vbp) | at most 0.2 % | missed |
| Input node against vdda ripple | extracted quad | 0.52 % | | 0.74 % | at most 2.3 % | met |
| SNDR, 9.717 kHz at -0.5 dBFS, 4096 samples | model | 52.81 dB (ff_hot) | 53.58 dB | 54.07 dB (ss_cold) | at least 54 dB (stretch 58 dB) | missed at tt and ff_hot |
| Model against transistor codes, eight DC inputs | model and extracted quad | 0 LSB | 0 LSB | 2 LSB (ff_hot, codes 850 and 1000) | at most 1 LSB | missed at ff_hot |
| Logic bench failures (2,071 conversions, reset in each cycle of a frame) | model in Icarus | 0 | | | 0 | met |
| Unknown outputs during and after reset | Icarus | 0 | | | 0 | met |
| Routing and DRC violations of the sequencer | OpenROAD flow | 0 | | | 0 | met |
| Worst slack of the sequencer, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | OpenROAD flow | 0.210 ns (fast, hold) | | 0.651 ns (slow) | at least 0 ns | met |

The held gates' own share of the ripple is small: the wiring adds 0.053 % (N) and 0.090 % (P), and the device cells 0.206 % and 0.228 %. The ripple rows are missed on the bias lines (doc/attempts/supply_ripple.md).

## Noise

The `noise` bench estimates the sampled noise of each copy from `.noise` runs of the copier in its sampling state, and refers it to the input. In the CI run of e36d155 the input-referred total of the copies is 9.85 nA rms at ss_cold and 11.77 nA rms at ff_hot, against the 7.5 nA of the specification's noise row. At tt the model's parameter run takes 12.4 nA per input copy, 15.9 nA per N copy and 17.7 nA per P copy. The comparator's estimate (5.3 to 8.2 nA rms at the crossings) is not added to the input-referred total, because a wrong decision near a threshold costs at most the distance to that threshold. The model draws it at every decision.

## Linearity and spectrum (model)

The `sndr` bench runs the model with the block parameters that it simulates at each corner, with the copies' and the comparator's noise drawn from a fixed seed. It gives 53.58 dB at tt, 54.07 dB at ss_cold and 52.81 dB at ff_hot. With the noise off the model reads 58.02, 57.51 and 56.57 dB, and with bit 1 decided at the end of sampling 54.46, 55.15 and 53.75 dB. The copies' sampled noise therefore sets the miss, and the early bit 1 decision costs about 1 dB. The spectrum below is the sndr bench's sine on the model with the tt parameters of that run.

`make linearity` (INL and DNL over a slow ramp at each corner and over 30 unit mismatch draws) was not run for this datasheet, so no INL or DNL figure is given. On the ideal parameters the ramp gives 0 LSB of INL and DNL.

![Spectrum of the model at tt](datasheet_spectrum.png)

## Copy error against held current

Each copier's error at 10 and 20 uA from the `copy` bench, extracted quad, in the CI run named above. The row holds the error at 20 uA (Iref) within 0.1 %.

![Copy error against held current](datasheet_copy_error.png)

## Crossings

Each block's shortest bench was run once at seven crossings outside CI, after the quad's repair (doc/crossings.md, commits 9b48268 and f93e82f). Every copier meets the copy row at every crossing (largest -0.075 %, N1 at ss_cold_rc_low), every loop keeps at least 62.6 deg, and the codes at the two hardest crossings read within 2 LSB (302 and 1002 at ff_hot_rc_high, 298 and 998 at fs_cold_1v62). Bus excursion (115.9 to 153.3 mV) and the noise estimate (10.56 to 12.13 nA rms) miss there as at the sign-off corners.

## Power

| Part | Made on | tt | Notes |
|---|---|---|---|
| Analog (bank, input stage, quad, drivers, comparator) | extracted quad, transistors | 431.8 to 473.1 uW over the eight inputs | 407.9 uW at ss_cold, code 1000 |
| Sequencer | OpenROAD flow, OpenSTA at tt_025C_1v80 | 36.8 uW | OpenSTA's default switching activity, not simulated activity |

The two are given apart because the sequencer's figure is an estimate of another kind.

## Layout

The copier quad is drawn by `layout/lescad_quad.py` and measures 117.38 x 118.78 um. It is DRC clean in KLayout and Magic, matches its schematic in netgen, and is simulated as extracted (capacitance) in every bench that includes it. The two members of each pair are mirror images about the quad's axis, the P held gates run over an n-well on vdda and the N held gates over the substrate, and each held net's extracted wiring equals its partner's within 0.01 %.

![Layout of the copier quad](lescad_quad_layout.png)

The sequencer is routed by the stock OpenROAD flow for sky130hd: 4177 um2 of cells on a 102.69 x 102.69 um die (44 % of the core), with no routing, antenna or DRC violation. Its control lines settle 1.5 to 2.3 ns after their clock edge at ss_n40C_1v60. The skew between lines is not yet bounded against the 0.5 ns that the switch drivers keep between classes. The slow Liberty corner is 1.60 V at -40 C, and the kit has no 125 C Liberty file for sky130_fd_sc_hd.

![Routed sequencer](flow_sequencer.png)

The bank, the input stage, the drivers and the comparator have no layout yet. When the bank is drawn, its P reference follower xf1, whose body sits on its source, needs an isolated p-well over a deep nwell on vdda.

## Open items

What the design does not yet meet, with its best figure, stands in `signoff/pending`: the copies' noise and through it SNDR, the bus excursion, the bias lines' ripple shares, unit mismatch (out of reach with mirror units), model agreement at ff_hot, the CI time, the skew of the sequencer's control lines, and the bank's layout with its deep nwell. After a supply step, the N copiers' dummy supply vquiet lags vdda by 55 to 65 mV 1 us after a +0.1 V step, which costs an estimated 0.2 LSB per N copy for a few microseconds. No row holds a supply step.
