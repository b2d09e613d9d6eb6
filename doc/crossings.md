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
spice/orapa60_top.spice). Both sets run at tt and fast_cold, and the unchanged amplifier is run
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
spice/orapa60_top.spice. A run on the schematic would be named "Schematic of orapa60_core".

## Results

The 38 runs below were made on revision e66466c and took 88 s in all, at most 3 at once. The netlist simulated, as signoff names it, was Configured netlists. No run failed, and bound rows were missed in 0 cases. Each run's printed output is kept in its run folder as printed.txt.

| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |
|---|---|---|---|---|---|---|---|
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 18.68, s11_max_db -20.045, s22_max_db -8.5636, k_min 9.2905, delta_max 0.89433 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.sparam` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 46.688, pout_dbm -102.74, ic_input_ma 5.664, ic_driver_ma 17.017, ic_output_ma 17.272 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.idle` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 6.9269, pae_peak_pct 15.032, ib_out_min_ua 16.865 | op1db met, pae_peak met, output_base_current met, collector_peak met, junction_rise met; stretch: psat met, pae_backoff missed, 2.490231 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.compression` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 22.491, s11_max_db -16.153, s22_max_db -9.6749, k_min 6.7293, delta_max 0.8958 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.sparam` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 48.521, pout_dbm -108.33, ic_input_ma 5.8748, ic_driver_ma 17.68, ic_output_ma 18.008 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.idle` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 8.3589, pae_peak_pct 17.792, ib_out_min_ua 11.5 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.compression` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 25.823, s11_max_db -17.755, s22_max_db -8.0158, k_min 4.3258, delta_max 0.89863 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.sparam` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 49.229, pout_dbm -102.57, ic_input_ma 5.9448, ic_driver_ma 17.876, ic_output_ma 18.362 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.idle` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 8.953, pae_peak_pct 18.409, ib_out_min_ua 5.5814 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.compression` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.082, s11_max_db -17.639, s22_max_db -8.0728, k_min 4.2114, delta_max 0.89842 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.sparam` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 55.823, pout_dbm -101.78, ic_input_ma 6.0936, ic_driver_ma 18.337, ic_output_ma 18.872 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 15.319, s11_max_db -17.895, s22_max_db -10.108, k_min 14.688, delta_max 0.88946 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.sparam` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 43.555, pout_dbm -108.71, ic_input_ma 5.2844, ic_driver_ma 15.885, ic_output_ma 16.036 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 5.298, pae_peak_pct 13.187, ib_out_min_ua 32.69 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff missed, 1.792153 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.compression` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | sparam | Configured netlists | s21_db 15.603, s11_max_db -17.757, s22_max_db -10.165, k_min 14.446, delta_max 0.88915 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.sparam` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | idle | Configured netlists | pdc_mw 48.575, pout_dbm -108.03, ic_input_ma 5.331, ic_driver_ma 16.031, ic_output_ma 16.189 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.idle` |
| unchanged | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.854, s11_max_db -18.432, s22_max_db -9.0652, k_min 7.9774, delta_max 0.89435 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.sparam` |
| unchanged | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 50.334, pout_dbm -105.54, ic_input_ma 5.7938, ic_driver_ma 17.426, ic_output_ma 17.725 | idle_output met, pdc met | `signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.idle` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.579, s11_max_db -16.711, s22_max_db -8.9673, k_min 3.9492, delta_max 0.8976 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.sparam` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 55.685, pout_dbm -107.47, ic_input_ma 6.0794, ic_driver_ma 18.323, ic_output_ma 18.792 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.idle` |
| cd1_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.685, s11_max_db -17.64, s22_max_db -9.3377, k_min 9.8834, delta_max 0.89471 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd1_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 50.333, pout_dbm -105.71, ic_input_ma 5.7937, ic_driver_ma 17.426, ic_output_ma 17.725 | idle_output met, pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.381, s11_max_db -15.928, s22_max_db -7.2312, k_min 2.386, delta_max 0.89793 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 55.685, pout_dbm -100.19, ic_input_ma 6.0793, ic_driver_ma 18.323, ic_output_ma 18.792 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd2_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.699, s11_max_db -18.335, s22_max_db -8.9672, k_min 7.8864, delta_max 0.8943 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd2_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 50.334, pout_dbm -105.8, ic_input_ma 5.7937, ic_driver_ma 17.426, ic_output_ma 17.725 | idle_output met, pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.478, s11_max_db -16.54, s22_max_db -8.7813, k_min 3.9495, delta_max 0.89757 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 55.685, pout_dbm -107.59, ic_input_ma 6.0793, ic_driver_ma 18.323, ic_output_ma 18.792 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd3_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.749, s11_max_db -18.475, s22_max_db -8.7397, k_min 6.0188, delta_max 0.89436 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd3_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 50.334, pout_dbm -105.56, ic_input_ma 5.7938, ic_driver_ma 17.426, ic_output_ma 17.725 | idle_output met, pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.619, s11_max_db -16.922, s22_max_db -8.2204, k_min 3.6522, delta_max 0.89761 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 55.685, pout_dbm -107.45, ic_input_ma 6.0793, ic_driver_ma 18.323, ic_output_ma 18.792 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| lr1_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.097, s11_max_db -16.653, s22_max_db -9.041, k_min 8.2151, delta_max 0.89432; nominal run: s21_db 21.39683, s11_max_db -20.60178, s22_max_db -11.02911, k_min 16.83313, delta_max 0.8942537 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr1_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.041, s11_max_db -15.558, s22_max_db -9.0356, k_min 4.0938, delta_max 0.89755; nominal run: s21_db 26.14755, s11_max_db -18.46728, s22_max_db -10.66885, k_min 9.652661, delta_max 0.8974737 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr2_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.106, s11_max_db -17.212, s22_max_db -10.32, k_min 6.4141, delta_max 0.89436; nominal run: s21_db 21.08377, s11_max_db -18.13874, s22_max_db -12.05592, k_min 13.04915, delta_max 0.8943403 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr2_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 24.758, s11_max_db -15.549, s22_max_db -7.4803, k_min 2.4393, delta_max 0.89761; nominal run: s21_db 25.87353, s11_max_db -16.16006, s22_max_db -9.384147, k_min 8.117721, delta_max 0.89759 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr3_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.459, s11_max_db -19.098, s22_max_db -8.9577, k_min 4.3889, delta_max 0.89435; nominal run: s21_db 21.57856, s11_max_db -21.38018, s22_max_db -10.68193, k_min 10.22924, delta_max 0.8943257 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr3_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.631, s11_max_db -16.881, s22_max_db -9.6055, k_min 1.0909, delta_max 0.8976; nominal run: s21_db 26.7176, s11_max_db -19.1967, s22_max_db -11.49719, k_min 5.781915, delta_max 0.897571 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |

## Missed rows

No bound row was missed.

## Supply decoupling halved

S21 is the figure at 60 GHz, first from the nominal run and then the worst with the returns and wires varied, each with its move from the unchanged amplifier at the same corner. The last column takes the larger of the two moves.

| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) | Less than 0.5 dB at tt |
|---|---|---|---|---|---|---|---|
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | tt | 21.707 | -0.099 | 20.685 | -0.169 | yes |
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | fast_cold | 26.570 | -0.104 | 25.381 | -0.198 |  |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | tt | 21.736 | -0.070 | 20.699 | -0.155 | yes |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | fast_cold | 26.546 | -0.128 | 25.478 | -0.101 |  |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | tt | 21.803 | -0.003 | 20.749 | -0.105 | yes |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | fast_cold | 26.686 | +0.012 | 25.619 | +0.040 |  |

## Emitter returns doubled

Figures of the nominal run alone (returns and wires at their estimate, bar the doubled one), with the S21 move from the unchanged amplifier's nominal run.

| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) | K min | delta max |
|---|---|---|---|---|---|---|---|---|
| lr1_double | `.param ret_l1=11.8 ret_l2=4.4 ret_l3=4.4 ret_r1=0.33 ret_r2=0.11 ret_r3=0.11` | tt | 21.39683 | -0.409 | -20.60178 | -11.02911 | 16.83313 | 0.8942537 |
| lr1_double | `.param ret_l1=11.8 ret_l2=4.4 ret_l3=4.4 ret_r1=0.33 ret_r2=0.11 ret_r3=0.11` | fast_cold | 26.14755 | -0.526 | -18.46728 | -10.66885 | 9.652661 | 0.8974737 |
| lr2_double | `.param ret_l1=5.9 ret_l2=8.8 ret_l3=4.4 ret_r1=0.33 ret_r2=0.11 ret_r3=0.11` | tt | 21.08377 | -0.722 | -18.13874 | -12.05592 | 13.04915 | 0.8943403 |
| lr2_double | `.param ret_l1=5.9 ret_l2=8.8 ret_l3=4.4 ret_r1=0.33 ret_r2=0.11 ret_r3=0.11` | fast_cold | 25.87353 | -0.800 | -16.16006 | -9.384147 | 8.117721 | 0.89759 |
| lr3_double | `.param ret_l1=5.9 ret_l2=4.4 ret_l3=8.8 ret_r1=0.33 ret_r2=0.11 ret_r3=0.11` | tt | 21.57856 | -0.227 | -21.38018 | -10.68193 | 10.22924 | 0.8943257 |
| lr3_double | `.param ret_l1=5.9 ret_l2=4.4 ret_l3=8.8 ret_r1=0.33 ret_r2=0.11 ret_r3=0.11` | fast_cold | 26.7176 | +0.044 | -19.1967 | -11.49719 | 5.781915 | 0.897571 |

## Failed runs

Every run ran and printed its figures.
