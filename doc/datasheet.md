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

{{TABLE}}

## Noise

{{NOISE}}

## Linearity and spectrum (model)

{{LINEARITY}}

![INL and DNL of the model](datasheet_linearity.png)

![Spectrum of the model at tt](datasheet_spectrum.png)

## Copy error against held current

Each copier's error at 10 and 20 uA from the `copy` bench, extracted quad, in the CI run named above. The row holds the error at 20 uA (Iref) within 0.1 %.

![Copy error against held current](datasheet_copy_error.png)

## Crossings

{{CROSSINGS}}

## Power

{{POWER}}

## Layout

The copier quad is drawn by `layout/lescad_quad.py` and measures 117.38 x 118.78 um. It is DRC clean in KLayout and Magic, matches its schematic in netgen, and is simulated as extracted (capacitance) in every bench that includes it. The two members of each pair are mirror images about the quad's axis, the P held gates run over an n-well on vdda and the N held gates over the substrate, and each held net's extracted wiring equals its partner's within 0.01 %.

![Layout of the copier quad](lescad_quad_layout.png)

The sequencer is routed by the stock OpenROAD flow for sky130hd: {{SEQUENCER}}

![Routed sequencer](flow_sequencer.png)

The bank, the input stage, the drivers and the comparator have no layout yet. When the bank is drawn, its P reference follower xf1, whose body sits on its source, needs an isolated p-well over a deep nwell on vdda.

## Open items

{{OPEN}}
