# Crossing runs

CI judges Lescad at three corners: tt, ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors). Those corners pair slow devices with a low supply and the cold end, and fast devices with a high supply and the hot end. The specification's ranges also allow the other pairings, and the N and P copiers share the buses, so a skewed process moves the bus window in a way that neither CI corner shows. The crossing runs take each block's shortest bench once to these other pairings before the corners are counted as closed. They are not part of CI, and the crossings never enter `signoff/lescad.toml`.

The crossings are listed with the results below. Passives are typical unless the crossing names them, and the logic supply vddd equals vdda in every crossing.

## Running

You start every run with `make crossings`. The script `tools/crossings.py` writes `build/crossings/lescad.toml`, which is `signoff/lescad.toml` with the crossings added as corners, checks it with `signoff validate`, and then runs `signoff sim` on each bench at each crossing, two simulations at a time. Each result is saved in `build/crossings/results.json` as it arrives, and the Results section of this file is rewritten from it at the end. The whole set is 56 runs and took 67 minutes on two cores of a shared machine. Set `CROSSINGS_OUT` to keep the run folders elsewhere than `build/crossings/runs`.

| Bench | Block | Options | Rows that signoff judges |
|---|---|---|---|
| copy | lescad_quad | | copy_error, copy_error_stretch |
| stability | copier and input loops | | stability_copier_n, stability_copier_p, stability_input |
| units | lescad_bank | `--samples 0` (unit 0 selected, all six printed) | none |
| bank_loop | lescad_bank | | stability_bank |
| offset | lescad_comparator | `--samples 0` | none |
| noise | copiers and comparator | | none |
| convert | whole converter | `--at code_in=300`, `--at code_in=1000` | codes, model_agreement |

To rerun part of the set, for example after a fix, pass `--crossing NAME` and `--bench NAME` to `tools/crossings.py` (each may be repeated). The new results replace the old ones of the same runs in `results.json`, and `--doc-only` rewrites this file without simulating. The script exits non-zero when any run fails to run or misses a limit.

## How a run is judged

A row is met or missed as signoff prints it in `signoff sim`. The rows that the configuration limits to tt (codes_tt and power) are printed by signoff at a crossing but are not counted, and model_agreement is not measured until the model exists, as `signoff/pending` says. A run fails to run when signoff exits non-zero for any other reason, when a row that is not pending gives no figure, or when a figure that the table shows was not printed.

The units and offset rows are 3-sigma rows of a mismatch run at tt, which a run without samples leaves out. Their nominal figures are held to the same limits (0.1 % for each unit, 29 nA for the comparator) to show a systematic shift. The copy bench's two edge gaps (`s3_gap_ns` and `class3_gap_ns`) are held to the 0.5 ns that the timing rules keep between driver classes. The noise bench has no row, and its estimates from `.noise` are held to the noise budget of the design (7.5 nA rms input-referred, 2 nA rms for the comparator).

The convert bench also prints diagnostics without a limit: the largest excursion of the compared bus from its reset level while it integrates (`bus_excursion_mv`), the smallest overdrive of any gate switch while its gate is high (`min_overdrive_mv`, with the switch) and the deviation of v(iin) from vin_ref at the ends of c1 and c2.

## Results

These runs were made by `make crossings` on commit 06abcc234f88 (design last changed in 82d72d2), on 2026-12-23, with the schematic of every block. 56 runs were made, 5 missed a row or a nominal limit and 7 failed to run.

| Crossing | Process | vdda and vddd (V) | Temperature (C) | Resistors and capacitors | Stresses |
|---|---|---|---|---|---|
| ss_hot_1v62 | ss | 1.62 | 125 | typical | least switch overdrive with the most leakage |
| ff_hot_1v62 | ff | 1.62 | 125 | typical | lowest bus levels with the least supply |
| ff_cold_1v98 | ff | 1.98 | -40 | typical | fastest edges, so the least time between driver classes |
| sf_cold_1v62 | sf | 1.62 | -40 | typical | N and P windows on each bus pulled apart |
| fs_cold_1v62 | fs | 1.62 | -40 | typical | N and P windows on each bus pulled apart the other way |
| ss_cold_rc_low | ss | 1.62 | -40 | low | ss_cold with the passives of ff_hot |
| ff_hot_rc_high | ff | 1.98 | 125 | high | ff_hot with the passives of ss_cold |

| Bench | Crossing | Figures | Met | Run |
|---|---|---|---|---|
| copy | ss_hot_1v62 | error_n_pct -0.01025, error_p_pct -0.00815, error_n_10u_pct -0.03385, error_p_10u_pct -0.01021, if0_ua 1.92, droop_na -4.627, s3_gap_ns 1.622, class3_gap_ns 2.069 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner ss_hot_1v62`, 2026-12-23 |
| copy | ff_hot_1v62 | error_n_pct 0.01865, error_p_pct 0.0003, error_n_10u_pct -0.00302, error_p_10u_pct -0.02076, if0_ua 1.935, droop_na -4.6, s3_gap_ns 1.156, class3_gap_ns 1.405 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_hot_1v62`, 2026-12-23 |
| copy | ff_cold_1v98 | error_n_pct -0.031, error_p_pct 0.0244, error_n_10u_pct -0.03119, error_p_10u_pct 0.028, if0_ua 1.863, droop_na -0.6533, s3_gap_ns 0.8129, class3_gap_ns 0.485 | met copy_error; met copy_error_stretch; **outside** at least 0.5: class3_gap_ns (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_cold_1v98`, 2026-12-23 |
| copy | sf_cold_1v62 | error_n_pct -0.00455, error_p_pct 0.02705, error_n_10u_pct 0.00258, error_p_10u_pct 0.03955, if0_ua 1.909, droop_na -0.6267, s3_gap_ns 2.244, class3_gap_ns -0.0178 | met copy_error; met copy_error_stretch; **outside** at least 0.5: class3_gap_ns (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner sf_cold_1v62`, 2026-12-23 |
| copy | fs_cold_1v62 | error_n_pct -0.02965, error_p_pct 0.0032, error_n_10u_pct -0.00532, error_p_10u_pct 0.01695, if0_ua 1.86, droop_na -0.7067, s3_gap_ns 1.546, class3_gap_ns 0.6955 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner fs_cold_1v62`, 2026-12-23 |
| copy | ss_cold_rc_low | error_n_pct -0.0452, error_p_pct 0.03845, error_n_10u_pct -0.01666, error_p_10u_pct 0.0535, if0_ua 1.908, droop_na -0.7733, s3_gap_ns 2.033, class3_gap_ns 0.4865 | met copy_error; met copy_error_stretch; **outside** at least 0.5: class3_gap_ns (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner ss_cold_rc_low`, 2026-12-23 |
| copy | ff_hot_rc_high | error_n_pct 0.00085, error_p_pct 0.02555, error_n_10u_pct -0.02599, error_p_10u_pct -0.01057, if0_ua 1.935, droop_na -4.12, s3_gap_ns 0.8193, class3_gap_ns 0.911 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_hot_rc_high`, 2026-12-23 |
| stability | ss_hot_1v62 | pm_copier_n_deg 77.78, pm_copier_p_deg 63.56, pm_input_deg 68.14 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ss_hot_1v62`, 2026-12-23 |
| stability | ff_hot_1v62 | pm_copier_n_deg 78.09, pm_copier_p_deg 68.54, pm_input_deg 67.71 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_hot_1v62`, 2026-12-23 |
| stability | ff_cold_1v98 | pm_copier_n_deg 75.13, pm_copier_p_deg 74.79, pm_input_deg 63.89 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_cold_1v98`, 2026-12-23 |
| stability | sf_cold_1v62 | pm_copier_n_deg 77.27, pm_copier_p_deg 77.07, pm_input_deg 88.67 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner sf_cold_1v62`, 2026-12-23 |
| stability | fs_cold_1v62 | pm_copier_n_deg 75.28, pm_copier_p_deg 71.28, pm_input_deg 63.91 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner fs_cold_1v62`, 2026-12-23 |
| stability | ss_cold_rc_low | pm_copier_n_deg 74.46, pm_copier_p_deg 73.58, pm_input_deg 64.94 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ss_cold_rc_low`, 2026-12-23 |
| stability | ff_hot_rc_high | pm_copier_n_deg 79.4, pm_copier_p_deg 69.46, pm_input_deg 69.43 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_hot_rc_high`, 2026-12-23 |
| units | ss_hot_1v62 | error_u0_pct -0.01768, error_u1_pct -0.01769, error_u2_pct -0.01769, error_u3_pct -0.0007828, error_u4_pct -0.0004416, error_u5_pct -0.0003914, gain_pct -0.009115 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ss_hot_1v62 --samples 0`, 2026-12-23 |
| units | ff_hot_1v62 | error_u0_pct -0.02662, error_u1_pct -0.02662, error_u2_pct -0.02663, error_u3_pct -0.001355, error_u4_pct -0.0008931, error_u5_pct -0.0008831, gain_pct -0.01383 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ff_hot_1v62 --samples 0`, 2026-12-23 |
| units | ff_cold_1v98 | error_u0_pct -0.004175, error_u1_pct -0.004175, error_u2_pct -0.004175, error_u3_pct 0.009826, error_u4_pct 0.0102, error_u5_pct 0.0102, gain_pct 0.002949 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ff_cold_1v98 --samples 0`, 2026-12-23 |
| units | sf_cold_1v62 | error_u0_pct -0.004175, error_u1_pct -0.004205, error_u2_pct -0.004205, error_u3_pct 0.001967, error_u4_pct 0.001405, error_u5_pct 0.001556, gain_pct -0.001276 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner sf_cold_1v62 --samples 0`, 2026-12-23 |
| units | fs_cold_1v62 | error_u0_pct -0.00525, error_u1_pct -0.00525, error_u2_pct -0.00525, error_u3_pct 0.003815, error_u4_pct 0.003865, error_u5_pct 0.003875, gain_pct -0.0006994 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner fs_cold_1v62 --samples 0`, 2026-12-23 |
| units | ss_cold_rc_low | error_u0_pct -0.009657, error_u1_pct -0.009667, error_u2_pct -0.009667, error_u3_pct 0.007569, error_u4_pct 0.007127, error_u5_pct 0.007308, gain_pct -0.001164 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ss_cold_rc_low --samples 0`, 2026-12-23 |
| units | ff_hot_rc_high | error_u0_pct -0.0366, error_u1_pct -0.03659, error_u2_pct -0.03659, error_u3_pct 0.005318, error_u4_pct 0.00579, error_u5_pct 0.00582, gain_pct -0.01547 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ff_hot_rc_high --samples 0`, 2026-12-23 |
| bank_loop | ss_hot_1v62 | pm_bank_deg 62.61, ugf_bank_khz 249.1 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ss_hot_1v62`, 2026-12-23 |
| bank_loop | ff_hot_1v62 | pm_bank_deg 63.23, ugf_bank_khz 252.7 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ff_hot_1v62`, 2026-12-23 |
| bank_loop | ff_cold_1v98 | pm_bank_deg 63.43, ugf_bank_khz 344.6 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ff_cold_1v98`, 2026-12-23 |
| bank_loop | sf_cold_1v62 | pm_bank_deg 63, ugf_bank_khz 319.8 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner sf_cold_1v62`, 2026-12-23 |
| bank_loop | fs_cold_1v62 | pm_bank_deg 63.05, ugf_bank_khz 332.6 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner fs_cold_1v62`, 2026-12-23 |
| bank_loop | ss_cold_rc_low | pm_bank_deg 59.22, ugf_bank_khz 355.5 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ss_cold_rc_low`, 2026-12-23 |
| bank_loop | ff_hot_rc_high | pm_bank_deg 65.91, ugf_bank_khz 236.3 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ff_hot_rc_high`, 2026-12-23 |
| offset | ss_hot_1v62 | offset_na 1, offset_b_na 1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ss_hot_1v62 --samples 0`, 2026-12-23 |
| offset | ff_hot_1v62 | offset_na 3, offset_b_na 5 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ff_hot_1v62 --samples 0`, 2026-12-23 |
| offset | ff_cold_1v98 | offset_na 1, offset_b_na 3 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ff_cold_1v98 --samples 0`, 2026-12-23 |
| offset | sf_cold_1v62 | offset_na -1, offset_b_na -1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner sf_cold_1v62 --samples 0`, 2026-12-23 |
| offset | fs_cold_1v62 | offset_na -1, offset_b_na 1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner fs_cold_1v62 --samples 0`, 2026-12-23 |
| offset | ss_cold_rc_low | offset_na -1, offset_b_na -1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ss_cold_rc_low --samples 0`, 2026-12-23 |
| offset | ff_hot_rc_high | offset_na 3, offset_b_na 5 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ff_hot_rc_high --samples 0`, 2026-12-23 |
| noise | ss_hot_1v62 |  | **failed to run**: signoff sim exited with 1: noise ss_hot_1v62: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by 156 mV | `signoff sim build/crossings/lescad.toml noise --corner ss_hot_1v62`, 2026-12-23 |
| noise | ff_hot_1v62 |  | **failed to run**: signoff sim exited with 1: noise ff_hot_1v62: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by -309 mV | `signoff sim build/crossings/lescad.toml noise --corner ff_hot_1v62`, 2026-12-23 |
| noise | ff_cold_1v98 |  | **failed to run**: signoff sim exited with 1: noise ff_cold_1v98: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by 194 mV | `signoff sim build/crossings/lescad.toml noise --corner ff_cold_1v98`, 2026-12-23 |
| noise | sf_cold_1v62 |  | **failed to run**: signoff sim exited with 1: noise sf_cold_1v62: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by 106 mV | `signoff sim build/crossings/lescad.toml noise --corner sf_cold_1v62`, 2026-12-23 |
| noise | fs_cold_1v62 |  | **failed to run**: signoff sim exited with 1: noise fs_cold_1v62: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by 85 mV | `signoff sim build/crossings/lescad.toml noise --corner fs_cold_1v62`, 2026-12-23 |
| noise | ss_cold_rc_low |  | **failed to run**: signoff sim exited with 1: noise ss_cold_rc_low: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by 72 mV | `signoff sim build/crossings/lescad.toml noise --corner ss_cold_rc_low`, 2026-12-23 |
| noise | ff_hot_rc_high |  | **failed to run**: signoff sim exited with 1: noise ff_hot_rc_high: the command of bench noise exited with 1: lescad.spicedata.SimulationError: n_from_p_20u: the fine step moved gf by -305 mV | `signoff sim build/crossings/lescad.toml noise --corner ff_hot_rc_high`, 2026-12-23 |
| convert code_in=300 | ss_hot_1v62 | code 300, error_lsb 0, bus_excursion_mv 153.8, min_overdrive_mv 96.4 (P1 S5), iin_dev_c1_mv -0.0924, iin_dev_c2_mv -0.8314, power_uw 385.3 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ss_hot_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ff_hot_1v62 | code 301, error_lsb 1, bus_excursion_mv 134.8, min_overdrive_mv 183.6 (P2 S3), iin_dev_c1_mv -0.2536, iin_dev_c2_mv -0.8917, power_uw 399 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ff_cold_1v98 | code 300, error_lsb 0, bus_excursion_mv 158.2, min_overdrive_mv 325 (P2 S3), iin_dev_c1_mv -0.2239, iin_dev_c2_mv -1.284, power_uw 476.4 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ff_cold_1v98 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | sf_cold_1v62 | code 301, error_lsb 1, bus_excursion_mv 163.7, min_overdrive_mv 266 (N2 S4), iin_dev_c1_mv 7.693, iin_dev_c2_mv 6.515, power_uw 382.4 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner sf_cold_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | fs_cold_1v62 | code 300, error_lsb 0, bus_excursion_mv 167.8, min_overdrive_mv 56.9 (P1 S4), iin_dev_c1_mv 0.3235, iin_dev_c2_mv 0.8623, power_uw 377.1 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner fs_cold_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ss_cold_rc_low | code 300, error_lsb 0, bus_excursion_mv 219.4, min_overdrive_mv 107 (N2 S4), iin_dev_c1_mv 1.181, iin_dev_c2_mv 0.4251, power_uw 374.5 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ss_cold_rc_low --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ff_hot_rc_high | code 302, error_lsb 2, bus_excursion_mv 181.2, min_overdrive_mv 153.8 (P1 S4), iin_dev_c1_mv -1.144, iin_dev_c2_mv -1.768, power_uw 513.1 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_rc_high --at code_in=300`, 2026-12-23 |
| convert code_in=1000 | ss_hot_1v62 | code 1001, error_lsb 1, bus_excursion_mv 230.8, min_overdrive_mv 96.9 (P1 S5), iin_dev_c1_mv -0.2152, iin_dev_c2_mv -0.7432, power_uw 420.8 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ss_hot_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ff_hot_1v62 | code 1005, error_lsb 5, bus_excursion_mv 209.9, min_overdrive_mv 186.3 (P2 S3), iin_dev_c1_mv 0.1698, iin_dev_c2_mv -0.5527, power_uw 429.3 | **missed** codes: 5 LSB (at most 4) at ff_hot_1v62 code_in=1000.0; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ff_cold_1v98 | code 1000, error_lsb 0, bus_excursion_mv 224.3, min_overdrive_mv 329.6 (P2 S3), iin_dev_c1_mv -0.1056, iin_dev_c2_mv -0.6468, power_uw 506.5 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ff_cold_1v98 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | sf_cold_1v62 | code 1001, error_lsb 1, bus_excursion_mv 285, min_overdrive_mv 240 (N2 S4), iin_dev_c1_mv 9.572, iin_dev_c2_mv 8.411, power_uw 405.5 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner sf_cold_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | fs_cold_1v62 | code 1000, error_lsb 0, bus_excursion_mv 278.6, min_overdrive_mv 43.8 (N2 S4), iin_dev_c1_mv 1.085, iin_dev_c2_mv 0.0715, power_uw 404.3 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner fs_cold_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ss_cold_rc_low | code 1000, error_lsb 0, bus_excursion_mv 336.7, min_overdrive_mv 92.1 (N2 S4), iin_dev_c1_mv 1.529, iin_dev_c2_mv 0.5173, power_uw 399.2 | met codes; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ss_cold_rc_low --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ff_hot_rc_high | code 1009, error_lsb 9, bus_excursion_mv 200.9, min_overdrive_mv 144.6 (P1 S4), iin_dev_c1_mv -0.6987, iin_dev_c2_mv -1.42, power_uw 533.8 | **missed** codes: 9 LSB (at most 4) at ff_hot_rc_high code_in=1000.0; model_agreement not measured (pending) | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_rc_high --at code_in=1000`, 2026-12-23 |

## What the crossings show

Every feedback loop, every copy error, the reference units and the comparator hold their rows or nominal limits at every crossing. The least phase margin is 59.2 deg (bank loop, ss_cold_rc_low), the largest copy error at 20 uA is 0.045 % (N, ss_cold_rc_low), the nominal units lie within 0.037 % of Iref/2 and the nominal comparator offset within 5 nA. Three things change at the crossings, and one bench cannot be judged.

**Codes move with the passives at ff and 125 C.** Code 1000 reads 1009 at ff_hot_rc_high and 1005 at ff_hot_1v62, against the 4 LSB of the codes row. Code 300 reads 302 and 301 there. Two more conversions separate the supply from the passives. They were run from `build/crossings/diag.toml`, which is `signoff/lescad.toml` with the two corners of the table added by hand, and the ff_hot run uses the project's own configuration.

| Process, temperature | vdda (V) | Resistors and capacitors | Code for 1000 | Run |
|---|---|---|---|---|
| ff, 125 C | 1.98 | low (ff_hot) | 1001 | `signoff sim signoff/lescad.toml convert --corner ff_hot --at code_in=1000` |
| ff, 125 C | 1.62 | low | 1002 | `signoff sim build/crossings/diag.toml convert --corner ff_hot_1v62_rc_low --at code_in=1000` |
| ff, 125 C | 1.98 | typical | 1004 | `signoff sim build/crossings/diag.toml convert --corner ff_hot_1v98_rc_typ --at code_in=1000` |
| ff, 125 C | 1.62 | typical (ff_hot_1v62) | 1005 | crossing run above |
| ff, 125 C | 1.98 | high (ff_hot_rc_high) | 1009 | crossing run above |

The passives account for 8 LSB and the supply for about 1 LSB. The copy bench, whose copiers carry the kit's capacitors at the same corner but take their biases from the bench, copies within 0.026 %. The units bench at ff_hot_rc_high (`signoff sim build/crossings/lescad.toml units --corner ff_hot_rc_high --samples 0 --at bus_a_v=0.35,0.40,0.45,0.5`, and the same with `--at bus_b_v=1.0,1.1,1.2,1.3`) keeps the sinks within 0.051 % at 0.44 V and above and the sources within 0.025 % up to 1.3 V. The error therefore comes from a part that neither bench covers, most likely a bias that the bank sets with a resistor (vxn, the unit main-drain levels, vin_ref) and that reaches the copiers only in the converter. A copy bench fed from the bank's own biases would tell which.

**The class-3 edge overtakes the sampler's S1 at sf_cold_1v62.** The copy bench prints `class3_gap_ns`, the time from the sampler's S1 opening to the first other change on its bus, which the timing rules keep at 0.5 ns or more. It is -0.018 ns at sf_cold_1v62, where the bus_a sink unit steers at 502.737 ns and N1's S1 opens at 502.755 ns, and the bus_b source unit steers at 1127.742 ns against P1's S1 at 1127.759 ns. It is 0.485 ns at ff_cold_1v98 and 0.487 ns at ss_cold_rc_low. On the same design the locked corners give 1.067 ns (tt), 0.625 ns (ss_cold) and 0.691 ns (ff_hot), from `signoff sim signoff/lescad.toml copy --corner NAME`. The copy error still meets its row at these crossings, so the early edge costs nothing that this bench resolves, but the unit's bus driver and the copier's S1 driver scale differently with N and P speed and with the kit's capacitors.

**The input loop loses gain at sf_cold_1v62.** Its DC loop gain falls to 26 to 30 dB, against 43 to 49 dB at every other crossing, and v(iin) sits 7.7 mV (code 300) and 9.6 mV (code 1000) from vin_ref at the end of c1, against at most 1.8 mV elsewhere. The phase margin is 88.7 deg, and the extra 1 nA through the sensor's 10 MOhm is 0.05 LSB, so no row moves.

**The gate switches have least overdrive at fs_cold_1v62.** The smallest overdrive of any gate switch is 43.8 mV (N2 S4, code 1000) and 56.9 mV (P1 S4, code 300) there, against 80.5 mV and 101.7 mV at ss_cold on the same design. This figure has no limit.

**The noise bench gives no figure.** It stops in its set-up at every crossing (`n_from_p_20u: the fine step moved gf by` 72 to 309 mV, against its own 50 mV check), and it stops the same way at tt (167 mV) and ff_hot (-312 mV) on the same design, from `signoff sim signoff/lescad.toml noise --corner tt`. The fault lies in the bench or in its match to the present copiers, not in the crossings, and the noise at the crossings is not known until the bench runs.

The compare excursion of the bus from its reset level lies between 135 and 337 mV at the crossings, the same range as the locked corners (125 to 325 mV at ss_cold and ff_hot on the same design), so the comparator's clamp behaves no differently. The supply power ranges from 374 to 534 uW. The power row is judged at tt only.
