This file is written by crossings/run.py (`make crossings`), tables included, so edit the script
rather than this file.

# Crossing runs

The sign-off corners keep transistors, passives and supply at the same end of their ranges. The
specification's ranges also let them cross, so we run the amplifier's short benches once at the
crossings, outside CI, with the sign-off benches and rows unchanged. crossings/orapa60.toml
includes the sign-off configuration and adds one corner for each crossing:

- slow_cold, the locked corner, is slow and cold.
- fast_hot_low is fast and hot at the low supply.
- fast_slow_low and fast_slow_high put fast transistors (hbt bcs) against slow passives (res and
  cap wcs) at -20 C, where the gain is highest (design review, finding R18). S11 and S22 matter
  most here, because Cin and Csh are largest against the fastest devices.
- slow_fast_low and slow_fast_high are the reverse, at 85 C, where the gain is lowest.

sparam and idle run at every corner, and compression at the 1.14 V corners.

Two more sets follow the design review's findings on supply decoupling (R7) and emitter returns
(R10). Each of their cases is a copy of the project in build/crossings/CASE/ with one edit,
because the product has no switch for it. cd1_half to cd3_half halve one stage's feed
decoupling (Cd1, Cd2 or Cd3, with l halved), in the schematic and in the layout
script alike, and rebuild the layout in the copy, so the extracted core carries the smaller
capacitor. R7 asks that S21 at tt moves by less than 0.5 dB from the unchanged amplifier.
lr1_double to lr3_double double one emitter return (ret_l1, ret_l2 or ret_l3 in
spice/orapa60.spice). Both sets run at tt and fast_cold, and the unchanged amplifier is run
there too as the reference. Each run checks that the simulated netlist carries the edited value.
The sparam bench repeats every run with all returns and all signal wires at half and twice their
estimate and prints the worst, so a doubled return is doubled again in its ret_double run. The
rows that signoff judges for lr cases are therefore a harder case than the one asked for, and
the table of doubled returns gives the nominal run alone, read with `python3 -m orapa60.post
sparam` in its run folder.

Every run is `signoff sim` on one core with no mismatch samples (--samples 0), so s21_mismatch
is not run here. Each verdict is signoff's own, against the specification's limit. pdc binds at
tt only and pae_peak at the slow corners, so their verdicts elsewhere are listed apart, as are
those of the stretch rows psat and pae_backoff. A run that fails, times out or prints no figure
is listed as failed, never as met, and `make crossings` then exits non-zero. A missed row is
listed here and not mended.

The runs simulate the drawn core's C-only extraction, which signoff names "Configured
netlists" (the layout key of signoff/orapa60.toml), with the coils, lines and returns of
spice/orapa60.spice. A run on the schematic would be named "Schematic of orapa60_core".

## Results

The 38 runs below were made on revision 6b04053 and took 77 s in all, at most 3 at once. The netlist simulated, as signoff names it, was Configured netlists. No run failed, and bound rows were missed in 6 cases (cd1_half at fast_cold, cd3_half at fast_cold, fast_slow_high, fast_slow_low, lr2_double at fast_cold, lr3_double at fast_cold). Each run's printed output is kept in its run folder as printed.txt.

| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |
|---|---|---|---|---|---|---|---|
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 18.868, s11_max_db -16.463, s22_max_db -10.453, k_min 3.0876, delta_max 0.89444 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.sparam` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 40.65, pout_dbm -101.86, ic_input_ma 5.7252, ic_driver_ma 11.471, ic_output_ma 17.461 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.idle` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 6.6174, pae_peak_pct 16.755, ib_out_min_ua 17.107 | op1db met, pae_peak met, output_base_current met; stretch: psat met, pae_backoff missed, 2.653565 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.compression` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 22.872, s11_max_db -16.62, s22_max_db -10.31, k_min 2.1759, delta_max 0.89591 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.sparam` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 42.125, pout_dbm -108.89, ic_input_ma 5.9199, ic_driver_ma 11.884, ic_output_ma 18.148 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.idle` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 8.2682, pae_peak_pct 19.888, ib_out_min_ua 11.617 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.compression` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 25.959, s11_max_db -15.01, s22_max_db -9.1469, k_min 0.9827, delta_max 0.89953 | s21 met, s11 met, s22 met, rollett_k missed, 0.9827003 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k missed, 0.9827003 (at least 1), returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.sparam` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 42.623, pout_dbm -103.77, ic_input_ma 5.9676, ic_driver_ma 11.984, ic_output_ma 18.437 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.idle` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 8.9701, pae_peak_pct 20.419, ib_out_min_ua 5.6099 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.compression` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.226, s11_max_db -14.955, s22_max_db -9.1694, k_min 0.97111, delta_max 0.89932 | s21 met, s11 met, s22 met, rollett_k missed, 0.9711138 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k missed, 0.9711138 (at least 1), returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.sparam` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.334, pout_dbm -102.98, ic_input_ma 6.1182, ic_driver_ma 12.289, ic_output_ma 18.953 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 15.641, s11_max_db -17.488, s22_max_db -11.914, k_min 5.7161, delta_max 0.88869 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.sparam` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 38.291, pout_dbm -107.8, ic_input_ma 5.3961, ic_driver_ma 10.816, ic_output_ma 16.376 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 4.9635, pae_peak_pct 14.89, ib_out_min_ua 33.596 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff missed, 1.877185 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.compression` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | sparam | Configured netlists | s21_db 15.934, s11_max_db -17.533, s22_max_db -12.024, k_min 5.6112, delta_max 0.88837 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.sparam` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | idle | Configured netlists | pdc_mw 42.715, pout_dbm -107.11, ic_input_ma 5.446, ic_driver_ma 10.916, ic_output_ma 16.539 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.idle` |
| unchanged | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.009, s11_max_db -16.493, s22_max_db -10.456, k_min 2.59, delta_max 0.89446 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.sparam` |
| unchanged | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.777, pout_dbm -105.43, ic_input_ma 5.8497, ic_driver_ma 11.733, ic_output_ma 17.898 | idle_output met, pdc met | `signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.idle` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.066, s11_max_db -15.174, s22_max_db -8.0089, k_min 1.2417, delta_max 0.89819 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.sparam` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.199, pout_dbm -108.7, ic_input_ma 6.1049, ic_driver_ma 12.275, ic_output_ma 18.873 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.idle` |
| cd1_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.407, s11_max_db -16.277, s22_max_db -10.234, k_min 2.8562, delta_max 0.89479 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd1_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.777, pout_dbm -105.59, ic_input_ma 5.8497, ic_driver_ma 11.733, ic_output_ma 17.898 | idle_output met, pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.388, s11_max_db -14.92, s22_max_db -6.2086, k_min 0.038951, delta_max 1.1284 | s21 met, s11 met, s22 missed, -6.208609 dB (at most -7), rollett_k missed, 0.03895083 (at least 1), delta missed, 1.128375 (at most 1), returns_s21 met, returns_match met, returns_output_match missed, -6.208609 dB (at most -7), returns_k missed, 0.03895083 (at least 1), returns_delta missed, 1.12061 (at most 1), wires_s21 met, wires_k missed, 0.07062904 (at least 1) | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.199, pout_dbm -75.449, ic_input_ma 6.1048, ic_driver_ma 12.275, ic_output_ma 18.873 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd2_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.84, s11_max_db -16.363, s22_max_db -10.449, k_min 2.9083, delta_max 0.89443 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd2_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.777, pout_dbm -105.69, ic_input_ma 5.8496, ic_driver_ma 11.733, ic_output_ma 17.898 | idle_output met, pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.805, s11_max_db -15.087, s22_max_db -7.8676, k_min 1.4149, delta_max 0.89817 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.199, pout_dbm -108.84, ic_input_ma 6.1048, ic_driver_ma 12.275, ic_output_ma 18.873 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd3_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.934, s11_max_db -16.407, s22_max_db -10.428, k_min 1.1168, delta_max 0.89447 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd3_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.778, pout_dbm -105.45, ic_input_ma 5.8497, ic_driver_ma 11.733, ic_output_ma 17.898 | idle_output met, pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.973, s11_max_db -15.175, s22_max_db -7.8593, k_min 0.39318, delta_max 0.8982 | s21 met, s11 met, s22 met, rollett_k missed, 0.3931816 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k missed, 0.5633582 (at least 1), returns_delta met, wires_s21 met, wires_k missed, 0.3931816 (at least 1) | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.199, pout_dbm -108.72, ic_input_ma 6.1049, ic_driver_ma 12.275, ic_output_ma 18.873 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| lr1_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.466, s11_max_db -13.741, s22_max_db -10.536, k_min 3.0638, delta_max 0.89443; nominal run: s21_db 21.50271, s11_max_db -16.23293, s22_max_db -11.66723, k_min 4.861245, delta_max 0.894361 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr1_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.414, s11_max_db -12.851, s22_max_db -8.201, k_min 1.6712, delta_max 0.89815; nominal run: s21_db 26.32755, s11_max_db -15.41862, s22_max_db -9.493895, k_min 3.09085, delta_max 0.89806 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr2_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.507, s11_max_db -17.05, s22_max_db -9.859, k_min 2.1864, delta_max 0.89447; nominal run: s21_db 21.21442, s11_max_db -17.96439, s22_max_db -10.69682, k_min 2.895663, delta_max 0.8944383 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr2_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.495, s11_max_db -15.439, s22_max_db -6.3272, k_min -0.45717, delta_max 0.8982; nominal run: s21_db 26.05379, s11_max_db -16.69326, s22_max_db -8.024642, k_min 1.340112, delta_max 0.898164 | s21 met, s11 met, s22 missed, -6.327219 dB (at most -7), rollett_k missed, -0.457174 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.327219 dB (at most -7), returns_k missed, -0.457174 (at least 1), returns_delta met, wires_s21 met, wires_k missed, 0.8066572 (at least 1) | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr3_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.807, s11_max_db -17.051, s22_max_db -11.221, k_min 1.1355, delta_max 0.89446; nominal run: s21_db 21.50796, s11_max_db -17.73438, s22_max_db -12.12899, k_min 4.438174, delta_max 0.8944331 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr3_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.951, s11_max_db -15.127, s22_max_db -8.8488, k_min -0.31787, delta_max 0.89819; nominal run: s21_db 26.52036, s11_max_db -16.17139, s22_max_db -10.00044, k_min 1.892366, delta_max 0.8981569 | s21 met, s11 met, s22 met, rollett_k missed, -0.3178699 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k missed, -0.3178699 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |

## Missed rows

These bound rows were missed. They are recorded here and are not mended.

| Case | Corner | Bench | Row | Figure and limit | Netlist |
|---|---|---|---|---|---|
| fast_slow_low | fast_slow_low | sparam | rollett_k | 0.9827003 (at least 1) | Configured netlists |
| fast_slow_low | fast_slow_low | sparam | returns_k | 0.9827003 (at least 1) | Configured netlists |
| fast_slow_high | fast_slow_high | sparam | rollett_k | 0.9711138 (at least 1) | Configured netlists |
| fast_slow_high | fast_slow_high | sparam | returns_k | 0.9711138 (at least 1) | Configured netlists |
| cd1_half | fast_cold | sparam | s22 | -6.208609 dB (at most -7) | Configured netlists |
| cd1_half | fast_cold | sparam | rollett_k | 0.03895083 (at least 1) | Configured netlists |
| cd1_half | fast_cold | sparam | delta | 1.128375 (at most 1) | Configured netlists |
| cd1_half | fast_cold | sparam | returns_output_match | -6.208609 dB (at most -7) | Configured netlists |
| cd1_half | fast_cold | sparam | returns_k | 0.03895083 (at least 1) | Configured netlists |
| cd1_half | fast_cold | sparam | returns_delta | 1.12061 (at most 1) | Configured netlists |
| cd1_half | fast_cold | sparam | wires_k | 0.07062904 (at least 1) | Configured netlists |
| cd3_half | fast_cold | sparam | rollett_k | 0.3931816 (at least 1) | Configured netlists |
| cd3_half | fast_cold | sparam | returns_k | 0.5633582 (at least 1) | Configured netlists |
| cd3_half | fast_cold | sparam | wires_k | 0.3931816 (at least 1) | Configured netlists |
| lr2_double | fast_cold | sparam | s22 | -6.327219 dB (at most -7) | Configured netlists |
| lr2_double | fast_cold | sparam | rollett_k | -0.457174 (at least 1) | Configured netlists |
| lr2_double | fast_cold | sparam | returns_output_match | -6.327219 dB (at most -7) | Configured netlists |
| lr2_double | fast_cold | sparam | returns_k | -0.457174 (at least 1) | Configured netlists |
| lr2_double | fast_cold | sparam | wires_k | 0.8066572 (at least 1) | Configured netlists |
| lr3_double | fast_cold | sparam | rollett_k | -0.3178699 (at least 1) | Configured netlists |
| lr3_double | fast_cold | sparam | returns_k | -0.3178699 (at least 1) | Configured netlists |

## Supply decoupling halved

S21 is the figure at 60 GHz, first from the nominal run and then the worst with the returns and wires varied, each with its move from the unchanged amplifier at the same corner. The last column takes the larger of the two moves.

| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) | Less than 0.5 dB at tt |
|---|---|---|---|---|---|---|---|
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | tt | 21.987 | +0.208 | 21.407 | +0.398 | yes |
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | fast_cold | 26.979 | +0.306 | 26.388 | +0.322 |  |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | tt | 21.718 | -0.061 | 20.840 | -0.169 | yes |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | fast_cold | 26.567 | -0.106 | 25.805 | -0.261 |  |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | tt | 21.800 | +0.021 | 20.934 | -0.075 | yes |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | fast_cold | 26.717 | +0.044 | 25.973 | -0.093 |  |

## Emitter returns doubled

Figures of the nominal run alone (returns and wires at their estimate, bar the doubled one), with the S21 move from the unchanged amplifier's nominal run.

| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) | K min | delta max |
|---|---|---|---|---|---|---|---|---|
| lr1_double | `.param ret_l1=11.8 ret_l2=4.4 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | tt | 21.50271 | -0.276 | -16.23293 | -11.66723 | 4.861245 | 0.894361 |
| lr1_double | `.param ret_l1=11.8 ret_l2=4.4 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | fast_cold | 26.32755 | -0.345 | -15.41862 | -9.493895 | 3.09085 | 0.89806 |
| lr2_double | `.param ret_l1=5.9 ret_l2=8.8 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | tt | 21.21442 | -0.565 | -17.96439 | -10.69682 | 2.895663 | 0.8944383 |
| lr2_double | `.param ret_l1=5.9 ret_l2=8.8 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | fast_cold | 26.05379 | -0.619 | -16.69326 | -8.024642 | 1.340112 | 0.898164 |
| lr3_double | `.param ret_l1=5.9 ret_l2=4.4 ret_l3=8.8 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | tt | 21.50796 | -0.271 | -17.73438 | -12.12899 | 4.438174 | 0.8944331 |
| lr3_double | `.param ret_l1=5.9 ret_l2=4.4 ret_l3=8.8 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | fast_cold | 26.52036 | -0.153 | -16.17139 | -10.00044 | 1.892366 | 0.8981569 |

## Failed runs

Every run ran and printed its figures.
