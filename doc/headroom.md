# Headroom

The bus window is tightest at ss_cold: vdda = 1.62 V, -40 C, slow devices. It was worked out from the device tables in `sizing/tables` before the blocks were sized, and the sizes were then chosen to fit it. The tables are ngspice sweeps of the kit's models made by `tools/devtables.py` (`make tables`). The first section gives the window from the tables; the second gives the levels that the sized blocks reach in simulation.

## Gate switches set the ceiling

A gate switch (S3, S4) is an nfet_01v8_lvt with its gate driven to vdda. Its threshold grows with the level of the node it passes (body effect), so at ss_cold it stops conducting well below the supply. From `switch.csv`, 50 mV across the switch:

| Source level (V) | Vth with body effect (V) | Overdrive at 1.62 V (V) | On-resistance |
|---|---|---|---|
| 0.0 | 0.761 | 0.86 | 2.4 kohm |
| 0.3 | 0.804 | 0.52 | 3.4 kohm |
| 0.6 | 0.836 | 0.18 | 9.1 kohm |
| 0.9 | 0.860 | -0.14 | 5.3 Mohm |

Every node a gate switch touches must therefore stay at or below about 0.65 V at ss_cold, and at or above 0.5 V where it can, so that an off switch sees a strongly negative gate-source voltage. A standard pfet_01v8 switch needs its node above about 0.95 V to conduct at all (|Vth| 0.92 V at zero body bias), so a single-type pfet switch has no window on these nodes.

## Memories

The memory gate is the sampling node. It sits at the memory's Vgs, so the device type and its inversion level place it.

| Memory | Choice from the tables (gmid_ss_cold.csv) | Gate at ss_cold | Window |
|---|---|---|---|
| N (Mc, Mf) | nfet_01v8_lvt, L = 4, gm/ID 12 at 20 uA | 0.64 to 0.68 V | at the top of the switch window |
| N, landed first | nfet_01v8_lvt, L = 1, gm/ID 15 to 18 at 15 uA | 0.63 to 0.67 V | noisier: gm 1.4 times higher |
| N, rejected | nfet_01v8, L = 1, gm/ID 15 | 0.77 V | switch overdrive below zero |
| P (Mc, Mf) | pfet_01v8, L = 0.5, gm/ID 12 to 18 | vdda - 1.13 to 1.22 V = 0.40 to 0.49 V | 0.35 V of switch overdrive |
| P, rejected | pfet_01v8_lvt, L = 2, gm/ID 15 | vdda - 0.73 V = 0.89 V | switch off |

The high threshold of pfet_01v8 (about 1.08 V at L = 0.5) is what lets nfet gate switches serve the P copiers too.

## Regulated cascode

The N memory's drain node x must leave room for the cascode Mk below the cell node d, which equals the gate in sampling. A common-source amplifier would hold x at its own Vgs (0.59 to 0.61 V for an lvt device in weak inversion), which leaves nothing for Mk. The N copier therefore regulates x to vxn = 0.30 V with a small pfet-input amplifier. Mc's saturation voltage at gm/ID 12 is about 0.13 V, so it keeps 0.17 V of margin. For the P copier a plain pfet common-source amplifier (lvt, weak inversion) puts x at vdda - 0.74 V = 0.88 V, 0.4 V above the P gate.

## Bus window at ss_cold

| Node or compliance | Requirement | Level |
|---|---|---|
| bus_a, N sampling | gate level of the N memory | 0.61 to 0.67 V |
| bus_a, P delivering | d of the P copier at or below x_p - Vdsat(Mk) = 0.78 V | 0.08 to 0.17 V of margin |
| bus_a, sink units | cascoded nfet, mains at 0.30 V: bus at or above 0.4 V | 0.2 V of margin |
| bus_a, input stage | output cascode saturated up to 0.75 V at 20 uA | 0.08 V of margin |
| bus_b, P sampling | gate level of the P memory | 0.40 to 0.49 V |
| bus_b, N delivering | d of the N copier at or above vxn + Vdsat(Mk) = 0.40 V | 0.0 to 0.09 V of margin |
| bus_b, source units | cascoded pfet: bus at or below vdda - 0.7 V = 0.92 V | 0.4 V of margin |
| compare, bus_a and bus_b | vrst +- 0.1 V while clamped | inside both windows |

The N deliverer on bus_b is the tightest point of the design: the P memory's gate sets the bus at ss_cold and the N cascode needs 0.40 V. At 20 uA the P gate reaches 0.43 V in simulation (next section), and at vrst_b - 0.1 V in a compare the N cascode sits at the edge of triode while x still holds within 0.3 mV.

## Levels in simulation

These are operating points of the first landed copiers (L = 1 memories, S5 to vf) at 20 uA in the coarse step, from the copier testbench at each corner. The present N memory (W = 20, L = 4) sits higher at 20 uA by 45 mV at tt, 31 mV at ss_cold and 59 mV at ff_hot, and bus_a at ss_cold reaches 0.73 V (0.82 V at 25 uA), against the input cascode's 0.75 V, measured in the review of that change.

| Level (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| N: bus_a / gc / vfn / x / gk | 0.578 / 0.552 / 0.526 / 0.297 / 0.935 | 0.673 / 0.610 / 0.589 / 0.297 / 0.994 | 0.506 / 0.485 / 0.451 / 0.296 / 0.868 |
| P: bus_b / gc / vfp / x / gk | 0.736 / 0.777 / 0.808 / 1.259 / 0.837 | 0.433 / 0.462 / 0.489 / 0.882 / 0.233 | 1.099 / 1.147 / 1.187 / 1.685 / 1.536 |
| d delivering, N / P | 0.74 / 0.58 | 0.44 / 0.66 | 1.11 / 0.50 |
| d parked, N / P | 0.93 / 0.66 | 0.67 / 0.76 | 1.22 / 0.59 |

Switch overdrive with body effect at ss_cold, from the same operating point (S5 has since gone):

| Switch | N copier | P copier |
|---|---|---|
| S3, S4, S5 (nfet) | 0.21, 0.18, 0.19 V | 0.32, 0.35, 0.31 V |
| S1 transmission gate | nfet 0.13 V | nfet 0.38 V |
| S2 transmission gate | nfet 0.35 V | nfet 0.19 V at a 0.60 V bus, lvt pfet adds about 0.1 V at 0.69 V |
| S6 | nfet about 0.1 V | nfet and pfet about 0.08 V each |

With the present N memory, S3 and S4 keep 105 to 114 mV of overdrive at 20 uA (85 mV at 25 uA) at fs and -40 C, 1.62 V, where the landed copier kept 139 to 169 mV.

The convert bench prints the smallest overdrive of any gate switch while its gate is high (`min_overdrive_mv`) for every input at every corner. It takes the overdrive from node voltages, with the lower of the two terminals as the source and the threshold at that source level read from replicas of the gate switches outside the quad, so it also runs on the extracted quad. Where a switch is settled this agrees with the device's own threshold within 1 mV.

## Compare excursion

The row `bus_excursion` holds the compared bus within 100 mV of its reset level. The limit is the room that the tightest device keeps in a compare: at ss_cold vrst_b sits at the P memory gate, about 0.53 V, and at vrst_b - 0.1 V the N deliverer's cascode is at the edge of triode (above). Note that bus_a has less room going down at ff_hot, where vrst_a sits near 0.48 V and the sink units need 0.40 V; there a unit near its compliance lowers its own current in a compare that it already decides, and the row does not hold that side to a tighter limit.

The bench measures each bus against its reset level averaged over the idle cycles c30 to c39, so a reset level that a compare pulls away counts as excursion. It judges each compare from 20 ns after its rising edge to the end of the cycle, because the clamp takes up to about 15 ns to turn on from idle at ss_cold. The turn-on peak from the edge is printed apart (`bus_peak_mv`), together with the largest change of any held gate across a compare (`held_gate_change_mv`).
