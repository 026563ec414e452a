# Lescad

Lescad is a 10-bit switched-current algorithmic ADC on SKY130 (sky130A) for an industrial sensor hub. It converts a 0 to 20 uA sensor current at 200 kS/s from an 8 MHz clock, at 1.62 to 1.98 V and -40 to 125 C, untrimmed. Each held current is compared with 3U/2 before it is doubled (the three-phase reference-halving algorithm), and every copy is made by an S2I regulated-cascode current copier with a coarse step and a fine step. A 20 uA reference sets U = 10 uA, so one LSB is 19.53 nA.

```
 vdda --[sensor 0..20 uA || 10 Mohm || 1 pF]--> iin
 iref 20 uA --> [lescad_bank] -- biases, three sink and three source units of U, park loads
 iin --> [lescad_input] --> bus_a (or its dump)
          [lescad_quad]  N1 N2 sample on bus_a, deliver on bus_b
                         P1 P2 sample on bus_b, deliver on bus_a
          [lescad_comparator] bus_a or bus_b --> cmp
 clk 8 MHz, rst_n, cmp --> [lescad_seq] --> one control line per switch, code[9:0], valid
```

## Results

The tables are `build/tables/lescad_quad.md` and `build/tables/lescad.md` of the `.ci/run` of commit e36d155 in a clean clone with an empty HOME on 2026-12-24, the first run with the model, the logic bench and the flow. It took 37.7 minutes on 8 cores and 236 CPU minutes (`/usr/bin/time -v`), over the project's 30 minutes and 200 CPU minutes (see Simulation time). The drawn quad's configuration ended SIGNOFF PASS (zero DRC errors, LVS match, copy error and both planted faults caught). The whole converter's ended SIGNOFF FAIL on its faults check alone: the planted sndr fault cannot be caught while sndr misses without it, and signoff asked for it on `signoff/pending`, where it now stands with the model-agreement miss and the CI time. The datasheet (doc/datasheet.md) gives the figures with their conditions.

In both configurations the quad is simulated as extracted from its layout (layout key and parasitics = "c"), so every row whose bench includes the quad (copy error, codes, power, supply ripple, recovery, start-up, noise, bus excursion and the ripple paths) is judged on the extracted quad; the other blocks are simulated from their schematics. signoff's status column says "on the schematic" because the other blocks in these benches are schematics; the quad in them is the extracted one.

The noise figures are estimates from `.noise` (the `noise` bench), printed by CI at every corner: the input-referred total is 9.846 to 11.77 nA rms (11.77 nA at ff_hot), against the 7.5 nA of the noise_input_referred row, which stands in `signoff/pending` after three recorded attempts (doc/attempts/noise.md). The bench also prints the comparator's estimate (5.3 to 8.2 nA rms at the crossings, doc/crossings.md). It is not added to the input-referred total, because a wrong decision near a threshold costs at most the distance to that threshold; the model is to draw it at every decision.

Drawn quad (`signoff/lescad_quad.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Single-copy transfer error of the S2I cell at Iref, extracted quad | at most 0.1 | 0.08015 | % | ff_hot | 0.026 | 0.08015 | met |

Whole converter (`signoff/lescad.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Single-copy transfer error of the S2I cell at Iref, extracted | at most 0.1 | 0.08015 | % | ff_hot | 0.026 | 0.08015 | met on the schematic |
| Single-copy transfer error at Iref, extracted (stretch) | at most 0.05 | 0.08015 | % | ff_hot | 0.026 | 0.08015 | missed on the schematic (stretch) |
| Code error for eight DC inputs, each in its own run, typical | at most 2 | 1 | LSB | tt code_in=23 | 1 | 1 | met on the schematic |
| Code error for eight DC inputs, each in its own run, every corner | at most 4 | 3 | LSB | ss_cold code_in=511 | 0 | 3 | met on the schematic |
| Supply power at 200 kS/s, transistors | at most 1100 | 473.1 | uW | tt code_in=1000 | 431.83 | 473.1 | met on the schematic |
| Code shift over four conversions with 50 mVpp at 1.1 MHz on VDDA, input at 0.4 of full scale, two ripple phases, extracted core | at most 1 | 1 | LSB | tt code_in=409 ripple_phase=0 | 0 | 1 | met on the schematic |
| Comparator input-referred offset, 3 sigma of a fixed-seed mismatch run, schematic | at least -29, at most 29 | 17.185 | nA | tt, 3sigma of 30 samples | -16.118 | 17.185 | met on the schematic |
| Phase margin of the NMOS copier's regulated-cascode loop, worst mode | at least 45 | 86.404 | deg | ss_cold | 86.404 | 90.504 | met on the schematic |
| Phase margin of the PMOS copier's regulated-cascode loop, worst mode | at least 45 | 56.887 | deg | ff_hot | 56.887 | 75.564 | met on the schematic |
| Phase margin of the input regulation loop, worst input current | at least 45 | 64.515 | deg | ff_hot | 64.515 | 68.85 | met on the schematic |
| SNDR for a 9.7 kHz input, model with the parameters of each corner | at least 54 | 52.811 | dB | ff_hot | 52.811 | 54.072 | missed on the schematic |
| SNDR for a 9.7 kHz input, model (stretch) | at least 58 | 52.811 | dB | ff_hot | 52.811 | 54.072 | missed on the schematic (stretch) |
| Model against transistor codes on the eight DC inputs | at most 1 | 2 | LSB | ff_hot code_in=850 | 0 | 2 | missed on the schematic |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | at least 0 | 0.6512 | ns | tt | 0.6512 | 0.6512 | met |
| Worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | at least 0 | 0.2096 | ns | tt | 0.2096 | 0.2096 | met |
| Deviation of each reference unit from Iref/2, 3 sigma of a fixed-seed mismatch run, schematic | at least -0.1, at most 0.1 | -0.2752 | % | tt unit=2, 3sigma of 30 samples | -0.2752 | 0.25317 | missed on the schematic |
| Phase margin of the bank's P reference loop, follower gate opened, schematic | at least 45 | 59.447 | deg | ff_hot | 59.447 | 64.522 | met |
| Error of the first code counted after a vdda ramp with iref present (late_iref 0) and after iref arrives on a settled vdda (late_iref 1), transistors | at most 4 | 2 | LSB | ss_cold code_in=1000 late_iref=0 | 0 | 2 | met on the schematic |
| Largest deviation of the compared bus from its quiet reset level once the clamp has taken hold, 20 ns after the edge, in any compare of a conversion | at most 100 | 160.28 | mV | ss_cold code_in=1000 | 105.79 | 160.28 | missed on the schematic |
| Code error of a normal conversion after one that leaves the copiers out of range: 30 uA over-range, open sensor, 11 uA stepped to 9 uA after the b1 compare | at most 4 | 2 | LSB | ss_cold first_ua=30 | 0 | 2 | met on the schematic |
| First code of an over-range (30 uA) or open-sensor (0 A) input, against 1023 or 0 | at most 0 | 0 | LSB | tt first_ua=30 | 0 | 0 | met on the schematic |
| Input-referred sampled noise of one conversion, copies only, estimate from .noise | at most 7.5 | 11.77 | nA | ff_hot | 9.846 | 11.77 | missed on the schematic |
| Largest share of vdda ripple on an N held gate or N bias line (vbn, vcn, vxn, vrst_a), .ac at 1.1 MHz | at most 0.1 | 4.8241 | % | ss_cold | 1.6633 | 4.8241 | missed on the schematic |
| Largest deviation from vdda ripple of a P held gate or P bias line (vbp, vcp, vrst_b, vin_ref), .ac at 1.1 MHz | at most 0.2 | 4.9707 | % | ss_cold | 1.6334 | 4.9707 | missed on the schematic |
| Deviation of the input node from vdda ripple, .ac at 1.1 MHz | at most 2.3 | 0.7436 | % | ss_cold | 0.5213 | 0.7436 | met on the schematic |

Supply ripple is met at every corner and both phases on the extracted quad, by one code at most (doc/attempts/supply_ripple.md). The codes row reads 3 LSB at ss_cold for code 511 (2 LSB in the run of abe3a75). unit_mismatch is out of reach after three recorded attempts (doc/attempts/unit_mismatch/) and stays printed as unmet. The sequencer's power (36.8 uW at tt from the flow's OpenSTA estimate) is apart from the analog power in the table.

The crossing runs outside CI are in doc/crossings.md.

## Ports

| Port | Direction | Function |
|---|---|---|
| iin | in | sensor current, 0 to 20 uA into the pin, held at vdda - 0.1 V |
| iref | in | 20 uA reference current into the pin |
| clk | in | 8 MHz, 50 % duty |
| rst_n | in | asynchronous reset, active low |
| code[9:0], valid | out | result, loaded in cycle 28 of each frame of 40 cycles, valid for one cycle |
| vdda, vssa | supply | analog, 1.62 to 1.98 V |

The analog top `lescad_adc` takes one control line per switch from the sequencer and returns the comparator's decision `cmp`. In the idle cycles c29 to c38 of every frame the sequencer refreshes each copier with U (N1 and N2 twice each from a source unit, then P1 and P2 three times each from what N1 and N2 deliver), so every frame starts from held currents in range, even after an over-range input, an open sensor or an input that crossed U during sampling. Reset enters the frame at c28, so the cycles after reset run the same refresh and the first frame's code is valid, 5.2 us after reset.

The power-on reset must hold rst_n low for at least 10 us after vdda reaches its final value with iref present. If iref is applied to a running converter, codes are valid from the first frame that starts 15 us later.

## Commands

You need the tools listed below on the path and the kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make convert IIN_UA=11.7` | Builds the sequencer and runs one conversion on transistors at the typical corner, of a sensor current in uA (or of code 409, or `CODE_IN=`, placed at the middle of its code), and prints the code, the ideal code, the error, the model's code for the same current with the corner's block parameters (`code_diff_lsb`) and the bench's figures. About 3 CPU minutes. |
| `make model IIN_UA=11.7` | Converts a current on the real-number model in seconds, with the ideal parameters unless `MODEL_PARAMS=` names a parameter file; `SINE=1` converts the sndr bench's sine instead. |
| `make linearity` | INL and DNL of the model over a slow ramp (16 hits a code) at tt, ss_cold and ff_hot with each corner's block parameters, and over 30 fixed-seed unit mismatch draws at tt, into `build/linearity`; not part of CI. |
| `make logic` | The self-checking logic bench around the model (2,071 conversions and a reset in each cycle of a frame) and the reset test in Icarus. |
| `make flow` | Runs the sequencer through the stock OpenROAD flow for sky130hd into `build/flow`, times the routed block at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, and prints the violations and the worst slack at each corner (about 2 minutes). `make flow_image` draws `doc/flow_sequencer.png` from that run. |
| `make datasheet` | Writes the datasheet's plots into `doc/` from the last `make test` and `make linearity`. |
| `make layout` | Draws the copier quad from its schematics (`layout/lescad_quad.py`, gdstk with Magic's device generators) into `build/layout/lescad_quad.gds`. |
| `make test` | What CI runs: builds the sequencer and the quad's layout, runs the Python tests, then `signoff run` whole on `signoff/lescad_quad.toml` (the drawn quad) and on `signoff/lescad.toml` (the whole converter), keeps both tables in `build/tables/`, and prints `signoff/pending`. |
| `make crossings` | Runs each block's shortest bench once at the seven crossings of process, supply, temperature and passives outside the three sign-off corners, and writes `doc/crossings.md`. About 100 minutes of simulation, two runs at a time; not part of CI. |
| `make tables` | Rebuilds the gm/ID, switch and delay tables in `sizing/tables` from ngspice sweeps. |

`.ci/run` installs what it uses (a Python virtual environment with the packages of `requirements.txt`), stops with a clear message when a tool is missing, and calls `make test`.

## Simulation time

The `.ci/run` of commit e36d155, in a clean clone with an empty HOME on 2026-12-24 on 8 cores, took 37.7 minutes wall and 236 CPU minutes (13911 s user and 277 s system, `/usr/bin/time -v`), against the project's 30 minutes and 200 CPU minutes, so the CI time is on `signoff/pending`. The `.ci/run` of commit cc08499, the same design with the pending rows of that run, took 32.7 minutes and about 206 CPU minutes (12337 s user) and ended with exit status 0 (SIGNOFF PASS for the quad, SIGNOFF OPEN for the converter). Each simulation runs one ngspice thread, so a run's span from its first to its last file in the run folder is close to its CPU time. The spans of that run, by bench, with the run of commit f93e82f (before the model, the logic bench and the flow) beside them:

| Bench | Runs | Minutes, all runs | Longest run (minutes) | Minutes in the run of f93e82f |
|---|---|---|---|---|
| convert (now with the model's parameters and code) | 24 | 82.5 | 4.3 | 50.2 |
| ripple | 6 | 33.7 | 5.9 | 25.8 |
| recovery | 9 | 23.0 | 3.0 | 15.1 |
| startup | 6 | 21.8 | 5.4 | 15.2 |
| offset | 30 | 12.4 | 0.5 | 11.1 |
| faults (copy dummy in both configurations, layout, sndr, logic) | 5 | 15.3 | 4.8 | 3.5 |
| copy (whole converter, drawn quad) | 3 + 3 | 15.2 | 2.7 | 9.6 |
| noise | 3 | 7.6 | 2.6 | 5.7 |
| sndr | 3 | 6.8 | 2.3 | |
| units | 180 | 5.0 | 0.05 | 3.9 |
| psrr | 3 | 2.5 | 0.9 | 1.8 |
| flow | 1 | 2.1 | 2.1 | |
| stability, bank_loop, logic | 3, 3, 1 | 1.0 | 0.4 | 0.9 |

The benches that did not change ran 30 to 50 % longer than in the run of f93e82f (22.8 minutes, 145 CPU minutes), which was not traced. The model's parameters add about 1.3 minutes to each convert run. How each bench was brought to its time, with the A/B runs that kept its figures, is in doc/design_notes.md (Simulation time).

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner, checks the drawn quad (DRC in KLayout and Magic, LVS in netgen, extraction in Magic) and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`. |
| ngspice 45 with d_cosim and its Icarus shim (ivlng) | Every simulation. |
| Icarus Verilog | Builds the sequencer for d_cosim. |
| Magic, netgen, KLayout | Device generators for the layout; DRC, LVS and extraction through signoff. |
| Python 3 with NumPy and gdstk | Benches, measurements and the layout script. |
| OpenROAD-flow-scripts (sky130hd) with Yosys and OpenSTA | Synthesis, place and route and timing of the sequencer (`make flow`). |
| matplotlib | The datasheet's plots. |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One block a file: `lescad_input`, `lescad_bank`, `lescad_copier_n`, `lescad_copier_p`, `lescad_quad`, `lescad_quad_drivers`, `lescad_comparator`, the switch drivers and the analog top `lescad_adc`. |
| `rtl/` | The sequencer `lescad_seq.sv` and its d_cosim wrapper. |
| `layout/` | The gdstk script that draws the copier quad from its schematic, and the snapshot script. |
| `benches/` | ngspice decks and command benches that signoff runs. |
| `lescad/` | Measurement code (code error, INL and DNL, SNDR, bus excursions) and the readers of ngspice results. |
| `signoff/` | The two configurations, the locked limits and the pending list. |
| `sizing/` | Device tables written by `tools/devtables.py` (generated files). |
| `tools/` | Corner headers, the device tables and the crossing runs. |
| `doc/` | Headroom, design notes, the design review, the crossings, the attempts at missed rows and a snapshot of the layout. |
| `tests/` | Python tests, test cases and planted faults. |
