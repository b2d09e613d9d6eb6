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

The 38 runs below were made on revision abec107 and took 80 s in all, at most 3 at once. The netlist simulated, as signoff names it, was Configured netlists. No run failed, and bound rows were missed in 4 cases (cd1_half at fast_cold, cd3_half at fast_cold, lr2_double at fast_cold, lr3_double at fast_cold). Each run's printed output is kept in its run folder as printed.txt.

| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |
|---|---|---|---|---|---|---|---|
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 18.827, s11_max_db -16.515, s22_max_db -10.349, k_min 3.8184, delta_max 0.89498 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.sparam` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 40.643, pout_dbm -105.87, ic_input_ma 5.7236, ic_driver_ma 11.469, ic_output_ma 17.458 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.idle` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 6.609, pae_peak_pct 16.722, ib_out_min_ua 17.107 | op1db met, pae_peak met, output_base_current met; stretch: psat met, pae_backoff missed, 2.648057 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.compression` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 22.755, s11_max_db -16.771, s22_max_db -10.187, k_min 2.73, delta_max 0.89639 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.sparam` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 42.122, pout_dbm -110.43, ic_input_ma 5.9189, ic_driver_ma 11.883, ic_output_ma 18.147 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.idle` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 8.2663, pae_peak_pct 19.859, ib_out_min_ua 11.617 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.compression` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 25.913, s11_max_db -15.054, s22_max_db -8.9881, k_min 1.549, delta_max 0.89935 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.sparam` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 42.619, pout_dbm -106.33, ic_input_ma 5.9666, ic_driver_ma 11.983, ic_output_ma 18.435 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.idle` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 8.9685, pae_peak_pct 20.401, ib_out_min_ua 5.6098 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.compression` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.179, s11_max_db -15.005, s22_max_db -9.0065, k_min 1.5413, delta_max 0.89914 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.sparam` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.33, pout_dbm -105.55, ic_input_ma 6.117, ic_driver_ma 12.288, ic_output_ma 18.952 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 15.551, s11_max_db -17.571, s22_max_db -11.785, k_min 6.7948, delta_max 0.88983 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.sparam` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 38.286, pout_dbm -110.61, ic_input_ma 5.3949, ic_driver_ma 10.815, ic_output_ma 16.375 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 4.9421, pae_peak_pct 14.795, ib_out_min_ua 33.596 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff missed, 1.866862 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.compression` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | sparam | Configured netlists | s21_db 15.842, s11_max_db -17.618, s22_max_db -11.891, k_min 6.6884, delta_max 0.8895 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.sparam` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | idle | Configured netlists | pdc_mw 42.71, pout_dbm -109.91, ic_input_ma 5.4447, ic_driver_ma 10.914, ic_output_ma 16.537 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.idle` |
| unchanged | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.941, s11_max_db -16.58, s22_max_db -10.311, k_min 3.2534, delta_max 0.895 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.sparam` |
| unchanged | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.773, pout_dbm -107.96, ic_input_ma 5.8484, ic_driver_ma 11.732, ic_output_ma 17.897 | idle_output met, pdc met | `signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.idle` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.937, s11_max_db -15.273, s22_max_db -7.9273, k_min 1.6944, delta_max 0.89826 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.sparam` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.197, pout_dbm -109.65, ic_input_ma 6.104, ic_driver_ma 12.275, ic_output_ma 18.872 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.idle` |
| cd1_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.118, s11_max_db -16.557, s22_max_db -10.035, k_min 3.2512, delta_max 0.89535 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd1_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.772, pout_dbm -108.12, ic_input_ma 5.8484, ic_driver_ma 11.731, ic_output_ma 17.897 | idle_output met, pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.052, s11_max_db -15.251, s22_max_db -6.9288, k_min 2.0421, delta_max 0.89858 | s21 met, s11 met, s22 missed, -6.928753 dB (at most -7), rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.928753 dB (at most -7), returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.196, pout_dbm -109.81, ic_input_ma 6.104, ic_driver_ma 12.275, ic_output_ma 18.872 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd2_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.774, s11_max_db -16.45, s22_max_db -10.309, k_min 3.568, delta_max 0.89497 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd2_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.772, pout_dbm -108.15, ic_input_ma 5.8483, ic_driver_ma 11.732, ic_output_ma 17.896 | idle_output met, pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.676, s11_max_db -15.193, s22_max_db -7.758, k_min 1.853, delta_max 0.89824 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.197, pout_dbm -109.76, ic_input_ma 6.104, ic_driver_ma 12.275, ic_output_ma 18.872 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd3_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.865, s11_max_db -16.496, s22_max_db -10.32, k_min 1.7978, delta_max 0.89501 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd3_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 43.773, pout_dbm -107.98, ic_input_ma 5.8484, ic_driver_ma 11.732, ic_output_ma 17.897 | idle_output met, pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.842, s11_max_db -15.36, s22_max_db -7.8349, k_min 0.98588, delta_max 0.89826 | s21 met, s11 met, s22 met, rollett_k missed, 0.9858794 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k missed, 0.9858794 (at least 1) | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 48.197, pout_dbm -109.66, ic_input_ma 6.104, ic_driver_ma 12.275, ic_output_ma 18.872 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| lr1_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.393, s11_max_db -13.808, s22_max_db -10.389, k_min 3.8219, delta_max 0.89496; nominal run: s21_db 21.42954, s11_max_db -16.28871, s22_max_db -11.54906, k_min 6.150685, delta_max 0.8948942 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr1_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.269, s11_max_db -12.995, s22_max_db -8.1647, k_min 2.2133, delta_max 0.89821; nominal run: s21_db 26.21409, s11_max_db -15.52772, s22_max_db -9.499222, k_min 4.116764, delta_max 0.8981212 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr2_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.441, s11_max_db -17.128, s22_max_db -9.7385, k_min 2.7712, delta_max 0.895; nominal run: s21_db 21.14422, s11_max_db -18.03501, s22_max_db -10.60608, k_min 4.146114, delta_max 0.8949744 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr2_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.384, s11_max_db -15.531, s22_max_db -6.3966, k_min 0.46674, delta_max 0.89826; nominal run: s21_db 25.94933, s11_max_db -16.82161, s22_max_db -8.038297, k_min 2.301337, delta_max 0.8982275 | s21 met, s11 met, s22 missed, -6.396646 dB (at most -7), rollett_k missed, 0.4667424 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.396646 dB (at most -7), returns_k missed, 0.4667424 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr3_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.788, s11_max_db -17.112, s22_max_db -11.011, k_min 2.025, delta_max 0.895; nominal run: s21_db 21.44425, s11_max_db -17.83222, s22_max_db -11.93842, k_min 5.68233, delta_max 0.894968 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr3_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.816, s11_max_db -15.255, s22_max_db -8.4194, k_min 0.45325, delta_max 0.89826; nominal run: s21_db 26.402, s11_max_db -16.36469, s22_max_db -9.735393, k_min 3.418865, delta_max 0.89822 | s21 met, s11 met, s22 met, rollett_k missed, 0.4532528 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k missed, 0.4532528 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |

## Missed rows

These bound rows were missed. They are recorded here and are not mended.

| Case | Corner | Bench | Row | Figure and limit | Netlist |
|---|---|---|---|---|---|
| cd1_half | fast_cold | sparam | s22 | -6.928753 dB (at most -7) | Configured netlists |
| cd1_half | fast_cold | sparam | returns_output_match | -6.928753 dB (at most -7) | Configured netlists |
| cd3_half | fast_cold | sparam | rollett_k | 0.9858794 (at least 1) | Configured netlists |
| cd3_half | fast_cold | sparam | wires_k | 0.9858794 (at least 1) | Configured netlists |
| lr2_double | fast_cold | sparam | s22 | -6.396646 dB (at most -7) | Configured netlists |
| lr2_double | fast_cold | sparam | rollett_k | 0.4667424 (at least 1) | Configured netlists |
| lr2_double | fast_cold | sparam | returns_output_match | -6.396646 dB (at most -7) | Configured netlists |
| lr2_double | fast_cold | sparam | returns_k | 0.4667424 (at least 1) | Configured netlists |
| lr3_double | fast_cold | sparam | rollett_k | 0.4532528 (at least 1) | Configured netlists |
| lr3_double | fast_cold | sparam | returns_k | 0.4532528 (at least 1) | Configured netlists |

## Supply decoupling halved

S21 is the figure at 60 GHz, first from the nominal run and then the worst with the returns and wires varied, each with its move from the unchanged amplifier at the same corner. The last column takes the larger of the two moves.

| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) | Less than 0.5 dB at tt |
|---|---|---|---|---|---|---|---|
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | tt | 21.759 | +0.051 | 21.118 | +0.177 | yes |
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | fast_cold | 26.644 | +0.078 | 26.052 | +0.115 |  |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | tt | 21.648 | -0.060 | 20.774 | -0.167 | yes |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | fast_cold | 26.461 | -0.105 | 25.676 | -0.261 |  |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | tt | 21.736 | +0.028 | 20.865 | -0.076 | yes |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | fast_cold | 26.624 | +0.058 | 25.842 | -0.095 |  |

## Emitter returns doubled

Figures of the nominal run alone (returns and wires at their estimate, bar the doubled one), with the S21 move from the unchanged amplifier's nominal run.

| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) | K min | delta max |
|---|---|---|---|---|---|---|---|---|
| lr1_double | `.param ret_l1=11.8 ret_l2=4.4 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | tt | 21.42954 | -0.278 | -16.28871 | -11.54906 | 6.150685 | 0.8948942 |
| lr1_double | `.param ret_l1=11.8 ret_l2=4.4 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | fast_cold | 26.21409 | -0.352 | -15.52772 | -9.499222 | 4.116764 | 0.8981212 |
| lr2_double | `.param ret_l1=5.9 ret_l2=8.8 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | tt | 21.14422 | -0.564 | -18.03501 | -10.60608 | 4.146114 | 0.8949744 |
| lr2_double | `.param ret_l1=5.9 ret_l2=8.8 ret_l3=4.4 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | fast_cold | 25.94933 | -0.617 | -16.82161 | -8.038297 | 2.301337 | 0.8982275 |
| lr3_double | `.param ret_l1=5.9 ret_l2=4.4 ret_l3=8.8 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | tt | 21.44425 | -0.264 | -17.83222 | -11.93842 | 5.68233 | 0.894968 |
| lr3_double | `.param ret_l1=5.9 ret_l2=4.4 ret_l3=8.8 ret_r1=0.33 ret_r2=0.17 ret_r3=0.11` | fast_cold | 26.402 | -0.164 | -16.36469 | -9.735393 | 3.418865 | 0.89822 |

## Failed runs

Every run ran and printed its figures.
