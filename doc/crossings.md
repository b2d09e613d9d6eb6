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

The last set scales all three returns together at fast_cold with `--at ret_scale`, from 2 to
24 times the drawn figures, until K falls under 1. It measures the stability margin against
the return inductance, so rows are expected to be missed at the large scales, and those
misses are shown in the results table but not counted among the missed rows.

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

The 46 runs below were made on revision aed4417 with uncommitted changes and took 167 s in all, at most 3 at once. The netlist simulated, as signoff names it, was Configured netlists. No run failed, and bound rows were missed in 0 cases. Each run's printed output is kept in its run folder as printed.txt.

| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |
|---|---|---|---|---|---|---|---|
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 19.252, s11_max_db -19.222, s22_max_db -11.117, k_min 9.5392, delta_max 0.89381 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.sparam` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 49.88, pout_dbm -102.66, ic_input_ma 6.0427, ic_driver_ma 18.172, ic_output_ma 18.538 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.idle` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 7.3474, pae_peak_pct 15.756, ib_out_min_ua 18.539 | op1db met, pae_peak met, output_base_current met, collector_peak met, junction_rise met; stretch: psat met, pae_backoff missed, 2.603597 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.compression` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 22.763, s11_max_db -16.586, s22_max_db -11.006, k_min 8.7358, delta_max 0.89592 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.sparam` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 50.755, pout_dbm -108.06, ic_input_ma 6.1286, ic_driver_ma 18.468, ic_output_ma 18.926 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 5.142899 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.idle` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 8.52, pae_peak_pct 18.514, ib_out_min_ua 12.285 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.compression` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 26.148, s11_max_db -16.358, s22_max_db -8.7952, k_min 5.5879, delta_max 0.89833 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.sparam` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 50.909, pout_dbm -103.91, ic_input_ma 6.1241, ic_driver_ma 18.446, ic_output_ma 19.086 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 6.032691 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.idle` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 9.1076, pae_peak_pct 19.414, ib_out_min_ua 5.8813 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.compression` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.399, s11_max_db -16.274, s22_max_db -8.8168, k_min 5.5217, delta_max 0.89811 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.sparam` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.701, pout_dbm -103.14, ic_input_ma 6.2736, ic_driver_ma 18.911, ic_output_ma 19.609 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 8.937841 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 15.759, s11_max_db -18.498, s22_max_db -13.413, k_min 15.776, delta_max 0.88906 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.sparam` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 47.2, pout_dbm -107.7, ic_input_ma 5.7248, ic_driver_ma 17.221, ic_output_ma 17.457 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 5.636, pae_peak_pct 13.657, ib_out_min_ua 36.511 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff missed, 1.823543 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.compression` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | sparam | Configured netlists | s21_db 16.038, s11_max_db -18.347, s22_max_db -13.544, k_min 15.601, delta_max 0.88874 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.sparam` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | idle | Configured netlists | pdc_mw 52.598, pout_dbm -107.03, ic_input_ma 5.7704, ic_driver_ma 17.365, ic_output_ma 17.608 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.idle` |
| unchanged | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.209, s11_max_db -19.046, s22_max_db -11.026, k_min 9.4946, delta_max 0.89413 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.sparam` |
| unchanged | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.337, pout_dbm -105.38, ic_input_ma 6.1268, ic_driver_ma 18.448, ic_output_ma 18.872 | idle_output met, pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.idle` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.808, s11_max_db -17.085, s22_max_db -9.1135, k_min 6.0829, delta_max 0.8977 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.sparam` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.224, pout_dbm -107.61, ic_input_ma 6.2215, ic_driver_ma 18.786, ic_output_ma 19.408 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.821865 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.idle` |
| cd1_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.979, s11_max_db -18.607, s22_max_db -11.017, k_min 8.8773, delta_max 0.89452 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd1_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.336, pout_dbm -105.54, ic_input_ma 6.1268, ic_driver_ma 18.448, ic_output_ma 18.872 | idle_output met, pdc met; stretch: mirror_ratio met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.6, s11_max_db -16.735, s22_max_db -9.0205, k_min 1.9662, delta_max 0.89807 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.224, pout_dbm -101.32, ic_input_ma 6.2215, ic_driver_ma 18.786, ic_output_ma 19.408 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.821837 % (at most 5) | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd2_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.21, s11_max_db -19.063, s22_max_db -11.044, k_min 9.4855, delta_max 0.89407 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd2_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.337, pout_dbm -105.61, ic_input_ma 6.1267, ic_driver_ma 18.448, ic_output_ma 18.872 | idle_output met, pdc met; stretch: mirror_ratio met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.804, s11_max_db -17.1, s22_max_db -9.1418, k_min 6.1997, delta_max 0.89767 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.224, pout_dbm -107.69, ic_input_ma 6.2214, ic_driver_ma 18.787, ic_output_ma 19.408 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.821355 % (at most 5) | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd3_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.271, s11_max_db -19.216, s22_max_db -10.832, k_min 5.6749, delta_max 0.89414 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd3_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.337, pout_dbm -105.4, ic_input_ma 6.1268, ic_driver_ma 18.448, ic_output_ma 18.872 | idle_output met, pdc met; stretch: mirror_ratio met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.953, s11_max_db -17.189, s22_max_db -8.829, k_min 3.3872, delta_max 0.89771 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.224, pout_dbm -107.64, ic_input_ma 6.2215, ic_driver_ma 18.786, ic_output_ma 19.408 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.822658 % (at most 5) | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| lr1_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.05, s11_max_db -18.863, s22_max_db -10.996, k_min 9.6716, delta_max 0.89411; nominal run: s21_db 22.14387, s11_max_db -21.00466, s22_max_db -17.13156, k_min 12.5401, delta_max 0.8940882 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr1_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.603, s11_max_db -17.712, s22_max_db -9.0907, k_min 6.5733, delta_max 0.89769; nominal run: s21_db 26.83411, s11_max_db -18.41453, s22_max_db -15.28251, k_min 8.001126, delta_max 0.8976532 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr2_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.001, s11_max_db -18.57, s22_max_db -11.175, k_min 9.1773, delta_max 0.89413; nominal run: s21_db 22.05067, s11_max_db -19.55738, s22_max_db -17.06126, k_min 11.42444, delta_max 0.8941202 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr2_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.579, s11_max_db -16.663, s22_max_db -9.2183, k_min 5.7034, delta_max 0.89771; nominal run: s21_db 26.74512, s11_max_db -17.26884, s22_max_db -14.62878, k_min 7.530684, delta_max 0.8976951 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr3_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 21.234, s11_max_db -19.021, s22_max_db -11.715, k_min 9.9189, delta_max 0.89413; nominal run: s21_db 22.31177, s11_max_db -20.28786, s22_max_db -18.09718, k_min 12.83346, delta_max 0.8941159 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr3_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.831, s11_max_db -16.917, s22_max_db -9.8386, k_min 6.9258, delta_max 0.8977; nominal run: s21_db 27.05742, s11_max_db -17.61351, s22_max_db -16.05293, k_min 8.041424, delta_max 0.8976898 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| returns_x2 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.808, s11_max_db -17.085, s22_max_db -9.1135, k_min 6.0829, delta_max 0.8977 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x2.fast_cold.sparam --at ret_scale=2.0` |
| returns_x3 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.808, s11_max_db -17.085, s22_max_db -9.1135, k_min 6.0829, delta_max 0.8977 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x3.fast_cold.sparam --at ret_scale=3.0` |
| returns_x4 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.669, s11_max_db -17.085, s22_max_db -9.1135, k_min 6.0829, delta_max 0.8977 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x4.fast_cold.sparam --at ret_scale=4.0` |
| returns_x6 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 24.978, s11_max_db -17.085, s22_max_db -9.1135, k_min 6.0829, delta_max 0.8977 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x6.fast_cold.sparam --at ret_scale=6.0` |
| returns_x8 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 24.444, s11_max_db -17.025, s22_max_db -9.1135, k_min 4.7487, delta_max 0.8977 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x8.fast_cold.sparam --at ret_scale=8.0` |
| returns_x12 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 23.198, s11_max_db -13.705, s22_max_db -6.8403, k_min 1.5803, delta_max 0.8977 | s21 met, s11 met, s22 missed, -6.84026 dB (at most -7), rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x12.fast_cold.sparam --at ret_scale=12.0` |
| returns_x16 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 21.371, s11_max_db -11.374, s22_max_db -4.9557, k_min -2.2529, delta_max 0.8977 | s21 met, s11 met, s22 missed, -4.955701 dB (at most -7), rollett_k missed, -2.25287 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x16.fast_cold.sparam --at ret_scale=16.0` |
| returns_x24 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 17.167, s11_max_db -8.3399, s22_max_db -3.9966, k_min -14.661, delta_max 1.3898 | s21 met, s11 met, s22 missed, -3.996579 dB (at most -7), rollett_k missed, -14.66097 (at least 1), delta missed, 1.389844 (at most 1), returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x24.fast_cold.sparam --at ret_scale=24.0` |

## Missed rows

No bound row was missed.

## Supply decoupling halved

S21 is the figure at 60 GHz, first from the nominal run and then the worst with the returns and wires varied, each with its move from the unchanged amplifier at the same corner. The last column takes the larger of the two moves.

| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) | Less than 0.5 dB at tt |
|---|---|---|---|---|---|---|---|
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | tt | 22.099 | -0.199 | 20.979 | -0.230 | yes |
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | fast_cold | 26.861 | -0.172 | 25.600 | -0.208 |  |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | tt | 22.294 | -0.004 | 21.210 | +0.001 | yes |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | fast_cold | 27.022 | -0.011 | 25.804 | -0.004 |  |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | tt | 22.350 | +0.052 | 21.271 | +0.062 | yes |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | fast_cold | 27.178 | +0.145 | 25.953 | +0.145 |  |

## Emitter returns doubled

Figures of the nominal run alone (returns and wires at their estimate, bar the doubled one), with the S21 move from the unchanged amplifier's nominal run.

| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) | K min | delta max |
|---|---|---|---|---|---|---|---|---|
| lr1_double | `.param ret_l1=4.48 ret_l2=1.12 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | tt | 22.14387 | -0.154 | -21.00466 | -17.13156 | 12.5401 | 0.8940882 |
| lr1_double | `.param ret_l1=4.48 ret_l2=1.12 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | fast_cold | 26.83411 | -0.199 | -18.41453 | -15.28251 | 8.001126 | 0.8976532 |
| lr2_double | `.param ret_l1=2.24 ret_l2=2.24 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | tt | 22.05067 | -0.247 | -19.55738 | -17.06126 | 11.42444 | 0.8941202 |
| lr2_double | `.param ret_l1=2.24 ret_l2=2.24 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | fast_cold | 26.74512 | -0.288 | -17.26884 | -14.62878 | 7.530684 | 0.8976951 |
| lr3_double | `.param ret_l1=2.24 ret_l2=1.12 ret_l3=2.02 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | tt | 22.31177 | +0.014 | -20.28786 | -18.09718 | 12.83346 | 0.8941159 |
| lr3_double | `.param ret_l1=2.24 ret_l2=1.12 ret_l3=2.02 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | fast_cold | 27.05742 | +0.024 | -17.61351 | -16.05293 | 8.041424 | 0.8976898 |

## Emitter returns scaled together

All three returns at once times the scale, at fast_cold, where K is least. The figures are those of the nominal run, with the wires at their estimate. This is the stability margin against the return inductance.

| Scale | L1, L2, L3 (pH) | S21 (dB) | K min | at (GHz) | delta max |
|---|---|---|---|---|---|
| 1 | 2.2, 1.1, 1.0 | 27.033 | 7.7989 | 12.5 | 0.89769 |
| 2 | 4.5, 2.2, 2.0 | 26.583 | 8.2922 | 12.5 | 0.89766 |
| 3 | 6.7, 3.4, 3.0 | 26.108 | 8.8312 | 12.5 | 0.89763 |
| 4 | 9.0, 4.5, 4.0 | 25.669 | 9.42 | 12.5 | 0.8976 |
| 6 | 13.4, 6.7, 6.1 | 24.978 | 6.9193 | 59.5 | 0.89755 |
| 8 | 17.9, 9.0, 8.1 | 24.444 | 4.7487 | 55.5 | 0.89749 |
| 12 | 26.9, 13.4, 12.1 | 23.198 | 1.5803 | 47.5 | 0.89738 |
| 16 | 35.8, 17.9, 16.2 | 21.371 | -2.2529 | 42.5 | 0.89727 |
| 24 | 53.8, 26.9, 24.2 | 17.167 | -14.661 | 36.5 | 1.3898 |

K first reaches 1 at about 12.6 times the drawn returns (linear between the two scales that bracket it).

## Failed runs

Every run ran and printed its figures.
