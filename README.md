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

The table is `spec/table.md` of the `.ci/run` of commit bb1d04e in a clean clone with an empty HOME on 2026-12-23, which ended SIGNOFF OPEN in 15.5 minutes on 8 cores (116 CPU minutes). Every figure comes from the schematic with junction areas and estimated wire loads; no block is drawn yet, so rows that the specification judges on the extracted core are met or missed on the schematic only. Rows that are missed or not measured stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Single-copy transfer error of the S2I cell at Iref, extracted | at most 0.1 | 0.03135 | % | ss_cold | 0.01165 | 0.03135 | met on the schematic |
| Single-copy transfer error at Iref, extracted (stretch) | at most 0.05 | 0.03135 | % | ss_cold | 0.01165 | 0.03135 | met on the schematic (stretch) |
| Code error for eight DC inputs, each in its own run, typical | at most 2 | 1 | LSB | tt code_in=700 | 0 | 1 | met on the schematic |
| Code error for eight DC inputs, each in its own run, every corner | at most 4 | 2 | LSB | ff_hot code_in=1000 | 0 | 2 | met on the schematic |
| Supply power at 200 kS/s, transistors | at most 1100 | 419.17 | uW | tt code_in=511 | 375.51 | 419.17 | met on the schematic |
| Code shift over four conversions with 50 mVpp at 1.1 MHz on VDDA, input at 0.4 of full scale, two ripple phases, extracted core | at most 1 | 2 | LSB | ss_cold code_in=409 ripple_phase=0 | 0 | 2 | missed on the schematic |
| Comparator input-referred offset, 3 sigma of a fixed-seed mismatch run, schematic | at least -29, at most 29 | 19.849 | nA | tt, 3sigma of 30 samples | -17.182 | 19.849 | met on the schematic |
| Phase margin of the NMOS copier's regulated-cascode loop, worst mode | at least 45 | 76.365 | deg | ff_hot | 76.365 | 77.113 | met |
| Phase margin of the PMOS copier's regulated-cascode loop, worst mode | at least 45 | 65.241 | deg | ff_hot | 65.241 | 76.1 | met |
| Phase margin of the input regulation loop, worst input current | at least 45 | 64.734 | deg | ff_hot | 64.734 | 69.665 | met |
| SNDR for a 9.7 kHz input, model with the parameters of each corner | at least 54 |  | dB |  |  |  | not measured |
| SNDR for a 9.7 kHz input, model (stretch) | at least 58 |  | dB |  |  |  | not measured (stretch) |
| Model against transistor codes on the eight DC inputs | at most 1 |  | LSB |  |  |  | not measured |
| Failures of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the sequencer in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Deviation of each reference unit from Iref/2, 3 sigma of a fixed-seed mismatch run, schematic | at least -0.1, at most 0.1 | -0.67461 | % | tt unit=4, 3sigma of 30 samples | -0.67461 | 0.60725 | missed on the schematic |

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
| `make convert` | Builds the sequencer and runs one conversion at the typical corner (code 409 unless `CODE_IN=` says otherwise), printing the code and the bench's figures. |
| `make layout` | Draws the copier quad from its schematics (`layout/lescad_quad.py`, gdstk with Magic's device generators) into `build/layout/lescad_quad.gds`. |
| `make test` | What CI runs: builds the sequencer and the quad's layout, runs the Python tests, then `signoff run` whole on `signoff/lescad_quad.toml` (the drawn quad) and on `signoff/lescad.toml` (the whole converter), keeps both tables in `build/tables/`, and prints `signoff/pending`. |
| `make crossings` | Runs each block's shortest bench once at the seven crossings of process, supply, temperature and passives outside the three sign-off corners, and writes `doc/crossings.md`. About 100 minutes of simulation, two runs at a time; not part of CI. |
| `make tables` | Rebuilds the gm/ID, switch and delay tables in `sizing/tables` from ngspice sweeps. |

`.ci/run` installs what it uses (a Python virtual environment with the packages of `requirements.txt`), stops with a clear message when a tool is missing, and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at every corner, checks the drawn quad (DRC in KLayout and Magic, LVS in netgen, extraction in Magic) and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`. |
| ngspice 45 with d_cosim and its Icarus shim (ivlng) | Every simulation. |
| Icarus Verilog | Builds the sequencer for d_cosim. |
| Magic, netgen, KLayout | Device generators for the layout; DRC, LVS and extraction through signoff. |
| Python 3 with NumPy and gdstk | Benches, measurements and the layout script. |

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
