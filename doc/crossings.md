# Crossing runs

CI judges Lescad at three corners: tt, ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors). Those corners pair slow devices with a low supply and the cold end, and fast devices with a high supply and the hot end. The specification's ranges also allow the other pairings, and the N and P copiers share the buses, so a skewed process moves the bus window in a way that neither CI corner shows. The crossing runs take each block's shortest bench once to these other pairings before the corners are counted as closed. They are not part of CI, and the crossings never enter `signoff/lescad.toml`.

The crossing runs below were made before the input stage gained its zero-scale pedestal of 1.6 LSB (doc/attempts/overrange_code.md), and were not run again: with it every code reads about 1.6 LSB lower than the table shows. The crossings are listed with the results below. Passives are typical unless the crossing names them, and the logic supply vddd equals vdda in every crossing.

## Running

You start every run with `make crossings`. The script `tools/crossings.py` writes `build/crossings/lescad.toml`, which is `signoff/lescad.toml` with the crossings added as corners, checks it with `signoff validate`, and then runs `signoff sim` on each bench at each crossing, two simulations at a time unless `--jobs` says otherwise (up to four). Each result is saved in `build/crossings/results.json` as it arrives, and the Results section of this file is rewritten from it at the end. The whole set is 56 runs and about 100 minutes of simulation; for the results below, `--jobs 4` took 34 minutes on an 8-core machine, and the noise run at ff_cold_1v98 was made again after a fix to its bench. Set `CROSSINGS_OUT` to keep the run folders elsewhere than `build/crossings/runs`.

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

The units and offset rows are 3-sigma rows of a mismatch run at tt, which a run without samples leaves out. Their nominal figures are held to the same limits (0.1 % for each unit, 29 nA for the comparator) to show a systematic shift. The copy bench's two edge gaps (`s3_gap_ns` and `class3_gap_ns`) are held to the 0.5 ns that the timing rules keep between driver classes. The noise bench has no row, and its input-referred estimate from `.noise` is held to the design's noise budget of 7.5 nA rms. Its comparator estimate is printed without a limit, because a wrong decision near a threshold costs at most the distance to that threshold, so the comparator's noise is not input noise; the model draws it at every decision.

The convert bench also prints diagnostics without a limit: the largest excursion of the compared bus from its reset level while it integrates (`bus_excursion_mv`), the smallest overdrive of any gate switch while its gate is high (`min_overdrive_mv`, with the switch) and the deviation of v(iin) from vin_ref at the ends of c1 and c2.

## Results

These runs were made by `make crossings` on commit 4ebf00657822 (design last changed in 4ebf006), 6b1f05a51fc1 (design last changed in 6b1f05a), on 2026-12-23, with the quad as extracted from its layout and the schematic of every other block. 56 runs were made, 18 missed a row or a nominal limit and 0 failed to run.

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
| copy | ss_hot_1v62 | error_n_pct 0.04065, error_p_pct 0.0112, error_n_10u_pct 0.02255, error_p_10u_pct 0.02007, droop_na -7.44, s3_gap_ns 1.752, class3_gap_ns 2.124, release_gap_ns 5.288 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ss_hot_1v62`, 2026-12-23 |
| copy | ff_hot_1v62 | error_n_pct -0.0151, error_p_pct 0.01055, error_n_10u_pct 0.02785, error_p_10u_pct 0.02835, droop_na -7.347, s3_gap_ns 1.256, class3_gap_ns 1.456, release_gap_ns 3.662 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_hot_1v62`, 2026-12-23 |
| copy | ff_cold_1v98 | error_n_pct 0.0069, error_p_pct 0.0154, error_n_10u_pct -0.00475, error_p_10u_pct 0.01475, droop_na -2.413, s3_gap_ns 0.94, class3_gap_ns 0.837, release_gap_ns 2.151 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_cold_1v98`, 2026-12-23 |
| copy | sf_cold_1v62 | error_n_pct -0.069, error_p_pct -0.0483, error_n_10u_pct -0.0055, error_p_10u_pct -0.008, droop_na -14.4, s3_gap_ns 2.691, class3_gap_ns 0.729, release_gap_ns 4.258 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner sf_cold_1v62`, 2026-12-23 |
| copy | fs_cold_1v62 | error_n_pct -0.05295, error_p_pct -0.07675, error_n_10u_pct -0.01875, error_p_10u_pct -0.03065, droop_na -2.6, s3_gap_ns 1.815, class3_gap_ns 1.64, release_gap_ns 3.156 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner fs_cold_1v62`, 2026-12-23 |
| copy | ss_cold_rc_low | error_n_pct -0.06555, error_p_pct -0.07055, error_n_10u_pct -0.014, error_p_10u_pct -0.01765, droop_na 0.8133, s3_gap_ns 2.419, class3_gap_ns 1.326, release_gap_ns 4.167 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ss_cold_rc_low`, 2026-12-23 |
| copy | ff_hot_rc_high | error_n_pct 0.00185, error_p_pct 0.06375, error_n_10u_pct 0.04795, error_p_10u_pct 0.0642, droop_na -7.333, s3_gap_ns 0.8688, class3_gap_ns 0.924, release_gap_ns 3.426 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_hot_rc_high`, 2026-12-23 |
| stability | ss_hot_1v62 | pm_copier_n_deg 88.46, pm_copier_p_deg 64.13, pm_input_deg 68.11 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ss_hot_1v62`, 2026-12-23 |
| stability | ff_hot_1v62 | pm_copier_n_deg 91.04, pm_copier_p_deg 62.62, pm_input_deg 67.8 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_hot_1v62`, 2026-12-23 |
| stability | ff_cold_1v98 | pm_copier_n_deg 89.95, pm_copier_p_deg 67.67, pm_input_deg 63.8 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_cold_1v98`, 2026-12-23 |
| stability | sf_cold_1v62 | pm_copier_n_deg 90.12, pm_copier_p_deg 76.23, pm_input_deg 88.17 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner sf_cold_1v62`, 2026-12-23 |
| stability | fs_cold_1v62 | pm_copier_n_deg 86.8, pm_copier_p_deg 67.86, pm_input_deg 63.74 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner fs_cold_1v62`, 2026-12-23 |
| stability | ss_cold_rc_low | pm_copier_n_deg 87.29, pm_copier_p_deg 70.33, pm_input_deg 66.61 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ss_cold_rc_low`, 2026-12-23 |
| stability | ff_hot_rc_high | pm_copier_n_deg 92.25, pm_copier_p_deg 66.27, pm_input_deg 69.7 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_hot_rc_high`, 2026-12-23 |
| units | ss_hot_1v62 | error_u0_pct -0.01117, error_u1_pct -0.01118, error_u2_pct -0.01119, error_u3_pct 0.000542, error_u4_pct -0.0006423, error_u5_pct -0.0003312, gain_pct -0.005662 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ss_hot_1v62 --samples 0`, 2026-12-23 |
| units | ff_hot_1v62 | error_u0_pct -0.01141, error_u1_pct -0.01142, error_u2_pct -0.01142, error_u3_pct -0.0006021, error_u4_pct -0.0008229, error_u5_pct -0.0007225, gain_pct -0.006066 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ff_hot_1v62 --samples 0`, 2026-12-23 |
| units | ff_cold_1v98 | error_u0_pct -0.003362, error_u1_pct -0.003362, error_u2_pct -0.003362, error_u3_pct 0.01034, error_u4_pct 0.01022, error_u5_pct 0.01024, gain_pct 0.003451 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ff_cold_1v98 --samples 0`, 2026-12-23 |
| units | sf_cold_1v62 | error_u0_pct -0.003352, error_u1_pct -0.003382, error_u2_pct -0.003372, error_u3_pct 0.003061, error_u4_pct 0.0009334, error_u5_pct 0.001325, gain_pct -0.0007979 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner sf_cold_1v62 --samples 0`, 2026-12-23 |
| units | fs_cold_1v62 | error_u0_pct -0.004528, error_u1_pct -0.004538, error_u2_pct -0.004528, error_u3_pct 0.004066, error_u4_pct 0.003855, error_u5_pct 0.003905, gain_pct -0.0002945 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner fs_cold_1v62 --samples 0`, 2026-12-23 |
| units | ss_cold_rc_low | error_u0_pct -0.008312, error_u1_pct -0.008322, error_u2_pct -0.008322, error_u3_pct 0.009517, error_u4_pct 0.006254, error_u5_pct 0.007007, gain_pct -0.0003631 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ss_cold_rc_low --samples 0`, 2026-12-23 |
| units | ff_hot_rc_high | error_u0_pct -0.00853, error_u1_pct -0.00853, error_u2_pct -0.00854, error_u3_pct 0.005991, error_u4_pct 0.005971, error_u5_pct 0.006031, gain_pct -0.001268 | within -0.1 to 0.1 (unit_mismatch limit, nominal units) | `signoff sim build/crossings/lescad.toml units --corner ff_hot_rc_high --samples 0`, 2026-12-23 |
| bank_loop | ss_hot_1v62 | pm_bank_deg 65.52, ugf_bank_khz 262.4 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ss_hot_1v62`, 2026-12-23 |
| bank_loop | ff_hot_1v62 | pm_bank_deg 65.83, ugf_bank_khz 266.7 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ff_hot_1v62`, 2026-12-23 |
| bank_loop | ff_cold_1v98 | pm_bank_deg 64.86, ugf_bank_khz 365.1 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ff_cold_1v98`, 2026-12-23 |
| bank_loop | sf_cold_1v62 | pm_bank_deg 64.79, ugf_bank_khz 338.8 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner sf_cold_1v62`, 2026-12-23 |
| bank_loop | fs_cold_1v62 | pm_bank_deg 64.75, ugf_bank_khz 352.9 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner fs_cold_1v62`, 2026-12-23 |
| bank_loop | ss_cold_rc_low | pm_bank_deg 61.21, ugf_bank_khz 379 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ss_cold_rc_low`, 2026-12-23 |
| bank_loop | ff_hot_rc_high | pm_bank_deg 68.23, ugf_bank_khz 248.3 | met stability_bank | `signoff sim build/crossings/lescad.toml bank_loop --corner ff_hot_rc_high`, 2026-12-23 |
| offset | ss_hot_1v62 | offset_na 1, offset_b_na 3 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ss_hot_1v62 --samples 0`, 2026-12-23 |
| offset | ff_hot_1v62 | offset_na 5, offset_b_na 5 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ff_hot_1v62 --samples 0`, 2026-12-23 |
| offset | ff_cold_1v98 | offset_na 1, offset_b_na 1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ff_cold_1v98 --samples 0`, 2026-12-23 |
| offset | sf_cold_1v62 | offset_na -1, offset_b_na -1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner sf_cold_1v62 --samples 0`, 2026-12-23 |
| offset | fs_cold_1v62 | offset_na 1, offset_b_na -1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner fs_cold_1v62 --samples 0`, 2026-12-23 |
| offset | ss_cold_rc_low | offset_na 1, offset_b_na 1 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ss_cold_rc_low --samples 0`, 2026-12-23 |
| offset | ff_hot_rc_high | offset_na 13, offset_b_na 5 | within -29 to 29 (comparator_offset limit, nominal comparator) | `signoff sim build/crossings/lescad.toml offset --corner ff_hot_rc_high --samples 0`, 2026-12-23 |
| noise | ss_hot_1v62 | input_referred_na 10.62, comparator_na 7.572, input_referred_with_comparator_na 13.76 | **missed** noise_input_referred: 10.621 nA (at most 7.5) at ss_hot_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ss_hot_1v62`, 2026-12-23 |
| noise | ff_hot_1v62 | input_referred_na 11.34, comparator_na 7.924, input_referred_with_comparator_na 14.57 | **missed** noise_input_referred: 11.344 nA (at most 7.5) at ff_hot_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ff_hot_1v62`, 2026-12-23 |
| noise | ff_cold_1v98 | input_referred_na 12.38, comparator_na 6.237, input_referred_with_comparator_na 14.32 | **missed** noise_input_referred: 12.382 nA (at most 7.5) at ff_cold_1v98; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ff_cold_1v98`, 2026-12-23 |
| noise | sf_cold_1v62 | input_referred_na 11.4, comparator_na 6.024, input_referred_with_comparator_na 13.36 | **missed** noise_input_referred: 11.403 nA (at most 7.5) at sf_cold_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner sf_cold_1v62`, 2026-12-23 |
| noise | fs_cold_1v62 | input_referred_na 11.12, comparator_na 5.341, input_referred_with_comparator_na 12.72 | **missed** noise_input_referred: 11.123 nA (at most 7.5) at fs_cold_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner fs_cold_1v62`, 2026-12-23 |
| noise | ss_cold_rc_low | input_referred_na 10.76, comparator_na 5.37, input_referred_with_comparator_na 12.41 | **missed** noise_input_referred: 10.755 nA (at most 7.5) at ss_cold_rc_low; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ss_cold_rc_low`, 2026-12-23 |
| noise | ff_hot_rc_high | input_referred_na 10.89, comparator_na 8.224, input_referred_with_comparator_na 14.45 | **missed** noise_input_referred: 10.889 nA (at most 7.5) at ff_hot_rc_high; **outside** at most 7.5: input_referred_na (input-referred noise budget); **outside** at most 2: comparator_na (comparator noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ff_hot_rc_high`, 2026-12-23 |
| convert code_in=300 | ss_hot_1v62 | code 301, error_lsb 1, bus_excursion_mv 129.7, min_overdrive_mv 61.3 (P2 S3), iin_dev_c1_mv -0.0978, iin_dev_c2_mv 0.0695, power_uw 385.1 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 129.67 mV (at most 100) at ss_hot_1v62 code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner ss_hot_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ff_hot_1v62 | code 302, error_lsb 2, bus_excursion_mv 136.2, min_overdrive_mv 167.3 (P2 S3), iin_dev_c1_mv -0.4192, iin_dev_c2_mv -0.0679, power_uw 394.7 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 136.21 mV (at most 100) at ff_hot_1v62 code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ff_cold_1v98 | code 301, error_lsb 1, bus_excursion_mv 90.37, min_overdrive_mv 305.3 (P2 S3), iin_dev_c1_mv -0.306, iin_dev_c2_mv 0.0856, power_uw 477 | met codes; model_agreement not measured (pending); met bus_excursion | `signoff sim build/crossings/lescad.toml convert --corner ff_cold_1v98 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | sf_cold_1v62 | code 301, error_lsb 1, bus_excursion_mv 137.7, min_overdrive_mv 250.5 (N2 S3), iin_dev_c1_mv 7.459, iin_dev_c2_mv 7.554, power_uw 369.8 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 137.7 mV (at most 100) at sf_cold_1v62 code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner sf_cold_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | fs_cold_1v62 | code 300, error_lsb 0, bus_excursion_mv 95.88, min_overdrive_mv 53.7 (N2 S3), iin_dev_c1_mv 0.9357, iin_dev_c2_mv 0.9593, power_uw 374.2 | met codes; model_agreement not measured (pending); met bus_excursion | `signoff sim build/crossings/lescad.toml convert --corner fs_cold_1v62 --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ss_cold_rc_low | code 299, error_lsb 1, bus_excursion_mv 112, min_overdrive_mv 88.8 (N2 S3), iin_dev_c1_mv 1.341, iin_dev_c2_mv 1.351, power_uw 376.6 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 112 mV (at most 100) at ss_cold_rc_low code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner ss_cold_rc_low --at code_in=300`, 2026-12-23 |
| convert code_in=300 | ff_hot_rc_high | code 304, error_lsb 4, bus_excursion_mv 107.8, min_overdrive_mv 128.2 (P1 S3), iin_dev_c1_mv -1.69, iin_dev_c2_mv -0.9962, power_uw 491.6 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 107.79 mV (at most 100) at ff_hot_rc_high code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_rc_high --at code_in=300`, 2026-12-23 |
| convert code_in=1000 | ss_hot_1v62 | code 1001, error_lsb 1, bus_excursion_mv 158.6, min_overdrive_mv 62.7 (P2 S3), iin_dev_c1_mv 0.1787, iin_dev_c2_mv 0.1776, power_uw 407.3 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 158.61 mV (at most 100) at ss_hot_1v62 code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner ss_hot_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ff_hot_1v62 | code 1002, error_lsb 2, bus_excursion_mv 150.5, min_overdrive_mv 168.4 (P2 S3), iin_dev_c1_mv -0.0753, iin_dev_c2_mv 0.2279, power_uw 417.7 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 150.49 mV (at most 100) at ff_hot_1v62 code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ff_cold_1v98 | code 1000, error_lsb 0, bus_excursion_mv 97.67, min_overdrive_mv 305.3 (P2 S3), iin_dev_c1_mv -0.0967, iin_dev_c2_mv 0.2395, power_uw 504.3 | met codes; model_agreement not measured (pending); met bus_excursion | `signoff sim build/crossings/lescad.toml convert --corner ff_cold_1v98 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | sf_cold_1v62 | code 1000, error_lsb 0, bus_excursion_mv 143, min_overdrive_mv 245.1 (N2 S3), iin_dev_c1_mv 9.402, iin_dev_c2_mv 9.477, power_uw 393.2 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 142.97 mV (at most 100) at sf_cold_1v62 code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner sf_cold_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | fs_cold_1v62 | code 999, error_lsb 1, bus_excursion_mv 146.9, min_overdrive_mv 35 (N2 S3), iin_dev_c1_mv 1.154, iin_dev_c2_mv 1.145, power_uw 408.5 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 146.86 mV (at most 100) at fs_cold_1v62 code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner fs_cold_1v62 --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ss_cold_rc_low | code 999, error_lsb 1, bus_excursion_mv 125.2, min_overdrive_mv 68.2 (N2 S3), iin_dev_c1_mv 1.66, iin_dev_c2_mv 1.628, power_uw 401.4 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 125.18 mV (at most 100) at ss_cold_rc_low code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner ss_cold_rc_low --at code_in=1000`, 2026-12-23 |
| convert code_in=1000 | ff_hot_rc_high | code 1004, error_lsb 4, bus_excursion_mv 149.3, min_overdrive_mv 143.3 (P1 S3), iin_dev_c1_mv -1.36, iin_dev_c2_mv -0.7204, power_uw 526.9 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 149.34 mV (at most 100) at ff_hot_rc_high code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_rc_high --at code_in=1000`, 2026-12-23 |

## What the crossings show

These findings are read from the results above. Every feedback loop, every copy error, the reference units and the comparator hold their rows or nominal limits at every crossing. The least phase margin is 61.2 deg (bank loop, ss_cold_rc_low), and of the copier loops 62.6 deg (P deliverer at 10 uA, ff_hot_1v62). The largest copy error at 20 uA is 0.077 % (P, fs_cold_1v62); at fs_cold_1v62, ss_cold_rc_low and ff_hot_rc_high it is above the 0.05 % of the stretch row, which gates nothing. The nominal units lie within 0.012 % of Iref/2 and the nominal comparator offset within 13 nA. The supply power ranges from 370 to 527 uW.

**Codes reach the 4 LSB of the codes row at ff_hot_rc_high.** Code 300 reads 304 and code 1000 reads 1004 there, both on the limit, At ff_hot_1v62 they read 302 and 1002. The crossings of the design before the driver change (commit 82d72d2) read 1009 at ff_hot_rc_high and 1005 at ff_hot_1v62, and two conversions then put 8 LSB of that on the passives and about 1 LSB on the supply. The row is met at every crossing, with no margin at ff_hot_rc_high, and the cause, which lies with the high capacitors and resistors at 125 C, is not traced further.

**Two misses of the first set were mended.** In the first set of this design the copy bench read 0.22 % for N at ff_hot_1v62. The leak came from the bench's own external P sampler, which had never sampled and left its open delivery switch leaking 50 nA onto bus_a; it now preloads like P1 and P2 (doc/design_notes.md, "Copy bench read 0.22 % for N at ff, 1.62 V, 125 C"). The class-3 edges came 0.07 ns before the sampler's S1 opened at sf_cold_1v62, and 0.48 and 0.44 ns after it at ff_cold_1v98 and ss_cold_rc_low. The class-3 driver ramps are now longer (design notes, "Class 3 overtook class 2 at sf_cold_1v62"), and this set gives at least 0.73 ns between classes (sf_cold_1v62) and at least 2.15 ns from class 3 to the comparator's reset release (ff_cold_1v98).

**The bus leaves the window in compares.** The largest excursion of the compared bus reads 90 to 159 mV at the crossings, against the 100 mV of the bus_excursion row, which is also missed at the locked corners and stands in `signoff/pending`. Only ff_cold_1v98 meets it, with 90 and 98 mV.

**The sampled noise is above its budget at every crossing.** The input-referred estimate from `.noise` is 10.6 to 12.4 nA rms (12.4 nA at ff_cold_1v98) against the 7.5 nA of the noise_input_referred row, which stands in `signoff/pending`, and the comparator's estimate is 5.3 to 8.2 nA rms against its budget of 2 nA.

**The input loop holds v(iin) least well at sf_cold_1v62.** v(iin) sits 7.5 mV (code 300) and 9.4 mV (code 1000) from vin_ref at the end of c1, against at most 1.7 mV at the other crossings. The input loop's phase margin there is 88 deg, and the extra 1 nA through the sensor's 10 MOhm is 0.05 LSB, so no row moves.

**The gate switches have least overdrive at fs_cold_1v62.** The smallest overdrive of any gate switch while its gate is high is 35 mV there (N2 S3, code 1000), against 53.7 mV for code 300 at the same crossing and at least 61 mV elsewhere. This figure has no limit.

## Results after the quad's repair

These runs were made by `make crossings` on commits 9b482684653b (design last changed in 356db49), f93e82f48788 (design last changed in f93e82f), on 2026-12-24, with the quad as extracted from its layout and the schematic of every other block. 25 runs were made, 11 missed a row or a nominal limit and 0 failed to run.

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
| copy | ss_hot_1v62 | error_n1_pct -0.03585, error_n2_pct -0.00995, error_p1_pct 0.0057, error_p2_pct 0.01545, error_10u_pct 0.03728, droop_na -10.41, s3_gap_ns 1.753, class3_gap_ns 2.109, release_gap_ns 5.296 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ss_hot_1v62`, commit f93e82f, 2026-12-24 |
| copy | ff_hot_1v62 | error_n1_pct -0.0059, error_n2_pct 0.01105, error_p1_pct 0.0151, error_p2_pct 0.0253, error_10u_pct 0.05044, droop_na -7.027, s3_gap_ns 1.257, class3_gap_ns 1.45, release_gap_ns 3.659 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_hot_1v62`, commit f93e82f, 2026-12-24 |
| copy | ff_cold_1v98 | error_n1_pct 0.0086, error_n2_pct 0.0302, error_p1_pct 0.0198, error_p2_pct 0.0193, error_10u_pct 0.02199, droop_na -3.627, s3_gap_ns 0.9406, class3_gap_ns 0.827, release_gap_ns 2.148 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_cold_1v98`, commit f93e82f, 2026-12-24 |
| copy | sf_cold_1v62 | error_n1_pct -0.0143, error_n2_pct -0.00815, error_p1_pct -0.0384, error_p2_pct -0.03575, error_10u_pct 0.01112, droop_na -1.187, s3_gap_ns 2.694, class3_gap_ns 0.545, release_gap_ns 4.256 | met copy_error; met copy_error_stretch; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner sf_cold_1v62`, commit f93e82f, 2026-12-24 |
| copy | fs_cold_1v62 | error_n1_pct -0.05545, error_n2_pct -0.0389, error_p1_pct -0.0614, error_p2_pct -0.0601, error_10u_pct 0.01834, droop_na -3.867, s3_gap_ns 1.815, class3_gap_ns 1.405, release_gap_ns 3.155 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner fs_cold_1v62`, commit f93e82f, 2026-12-24 |
| copy | ss_cold_rc_low | error_n1_pct -0.0747, error_n2_pct -0.0714, error_p1_pct -0.06635, error_p2_pct -0.0652, error_10u_pct 0.01719, droop_na -1.32, s3_gap_ns 2.421, class3_gap_ns 1.136, release_gap_ns 4.136 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ss_cold_rc_low`, commit f93e82f, 2026-12-24 |
| copy | ff_hot_rc_high | error_n1_pct 0.0008, error_n2_pct 0.01395, error_p1_pct 0.0447, error_p2_pct 0.0711, error_10u_pct 0.07309, droop_na -6.653, s3_gap_ns 0.8693, class3_gap_ns 0.922, release_gap_ns 3.425 | met copy_error; stretch copy_error_stretch missed; within at least 0.5 (edge-class rule); within at least 2 (reset-release rule) | `signoff sim build/crossings/lescad.toml copy --corner ff_hot_rc_high`, commit f93e82f, 2026-12-24 |
| stability | ss_hot_1v62 | pm_copier_n_deg 87.48, pm_copier_p_deg 63.96, pm_input_deg 68.13 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ss_hot_1v62`, commit 9b48268, 2026-12-24 |
| stability | ff_hot_1v62 | pm_copier_n_deg 90.7, pm_copier_p_deg 62.6, pm_input_deg 67.83 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_hot_1v62`, commit 9b48268, 2026-12-24 |
| stability | ff_cold_1v98 | pm_copier_n_deg 89.38, pm_copier_p_deg 67.63, pm_input_deg 63.91 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_cold_1v98`, commit 9b48268, 2026-12-24 |
| stability | sf_cold_1v62 | pm_copier_n_deg 89.67, pm_copier_p_deg 76.14, pm_input_deg 88.16 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner sf_cold_1v62`, commit 9b48268, 2026-12-24 |
| stability | fs_cold_1v62 | pm_copier_n_deg 84.16, pm_copier_p_deg 67.67, pm_input_deg 63.83 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner fs_cold_1v62`, commit 9b48268, 2026-12-24 |
| stability | ss_cold_rc_low | pm_copier_n_deg 86.64, pm_copier_p_deg 70.15, pm_input_deg 66.67 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ss_cold_rc_low`, commit 9b48268, 2026-12-24 |
| stability | ff_hot_rc_high | pm_copier_n_deg 92.09, pm_copier_p_deg 66.25, pm_input_deg 69.74 | met stability_copier_n; met stability_copier_p; met stability_input | `signoff sim build/crossings/lescad.toml stability --corner ff_hot_rc_high`, commit 9b48268, 2026-12-24 |
| noise | ss_hot_1v62 | input_referred_na 10.56, comparator_na 7.57 | **missed** noise_input_referred: 10.558 nA (at most 7.5) at ss_hot_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ss_hot_1v62`, commit f93e82f, 2026-12-24 |
| noise | ff_hot_1v62 | input_referred_na 11.08, comparator_na 7.94 | **missed** noise_input_referred: 11.083 nA (at most 7.5) at ff_hot_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ff_hot_1v62`, commit f93e82f, 2026-12-24 |
| noise | ff_cold_1v98 | input_referred_na 12.13, comparator_na 6.25 | **missed** noise_input_referred: 12.135 nA (at most 7.5) at ff_cold_1v98; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ff_cold_1v98`, commit f93e82f, 2026-12-24 |
| noise | sf_cold_1v62 | input_referred_na 11.5, comparator_na 6.035 | **missed** noise_input_referred: 11.497 nA (at most 7.5) at sf_cold_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner sf_cold_1v62`, commit f93e82f, 2026-12-24 |
| noise | fs_cold_1v62 | input_referred_na 10.76, comparator_na 5.337 | **missed** noise_input_referred: 10.762 nA (at most 7.5) at fs_cold_1v62; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner fs_cold_1v62`, commit f93e82f, 2026-12-24 |
| noise | ss_cold_rc_low | input_referred_na 10.64, comparator_na 5.364 | **missed** noise_input_referred: 10.639 nA (at most 7.5) at ss_cold_rc_low; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ss_cold_rc_low`, commit f93e82f, 2026-12-24 |
| noise | ff_hot_rc_high | input_referred_na 10.69, comparator_na 8.242 | **missed** noise_input_referred: 10.689 nA (at most 7.5) at ff_hot_rc_high; **outside** at most 7.5: input_referred_na (input-referred noise budget) | `signoff sim build/crossings/lescad.toml noise --corner ff_hot_rc_high`, commit f93e82f, 2026-12-24 |
| convert code_in=300 | fs_cold_1v62 | code 298, error_lsb 2, bus_excursion_mv 115.9, min_overdrive_mv 51.1 (N2 S3), iin_dev_c1_mv 0.9333, iin_dev_c2_mv 0.9001, power_uw 387.9 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 115.92 mV (at most 100) at fs_cold_1v62 code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner fs_cold_1v62 --at code_in=300`, commit f93e82f, 2026-12-24 |
| convert code_in=300 | ff_hot_rc_high | code 302, error_lsb 2, bus_excursion_mv 139.5, min_overdrive_mv 136.7 (P2 S3), iin_dev_c1_mv -1.382, iin_dev_c2_mv -1.497, power_uw 513.9 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 139.5 mV (at most 100) at ff_hot_rc_high code_in=300.0 | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_rc_high --at code_in=300`, commit f93e82f, 2026-12-24 |
| convert code_in=1000 | fs_cold_1v62 | code 998, error_lsb 2, bus_excursion_mv 153.3, min_overdrive_mv 36.9 (N2 S3), iin_dev_c1_mv 1.14, iin_dev_c2_mv 1.101, power_uw 413 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 153.28 mV (at most 100) at fs_cold_1v62 code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner fs_cold_1v62 --at code_in=1000`, commit f93e82f, 2026-12-24 |
| convert code_in=1000 | ff_hot_rc_high | code 1002, error_lsb 2, bus_excursion_mv 149.3, min_overdrive_mv 139.9 (P1 S3), iin_dev_c1_mv -1.076, iin_dev_c2_mv -1.188, power_uw 542.7 | met codes; model_agreement not measured (pending); **missed** bus_excursion: 149.31 mV (at most 100) at ff_hot_rc_high code_in=1000.0 | `signoff sim build/crossings/lescad.toml convert --corner ff_hot_rc_high --at code_in=1000`, commit f93e82f, 2026-12-24 |

## What the runs after the repair show

Every copier meets copy_error at every crossing. The largest copy error is -0.0747 % (N1 at ss_cold_rc_low), and the stretch row of 0.05 % is missed at fs_cold_1v62, ss_cold_rc_low and ff_hot_rc_high. Every loop keeps at least 62.6 deg of phase margin (the P copier at ff_hot_1v62; stability ran on 9b48268, whose copiers are those of f93e82f).

The codes that read 4 LSB high at ff_hot_rc_high before the input stage's pedestal now read 2 LSB high (302 and 1002), and fs_cold_1v62 reads 2 LSB low (298 and 998), so the pedestal sits near the middle of the spread at these crossings. The smallest gate-switch overdrive is 36.9 mV (N2 S3, code 1000 at fs_cold_1v62), as before. bus_excursion is missed at both crossings (115.9 to 153.3 mV), as at the sign-off corners, and noise_input_referred at every crossing (10.56 to 12.13 nA, estimates from .noise).
