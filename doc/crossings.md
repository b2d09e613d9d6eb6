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

The 46 runs below were made on revision c87514c with uncommitted changes and took 226 s in all, at most 3 at once. The netlist simulated, as signoff names it, was Configured netlists. No run failed, and bound rows were missed in 0 cases. Each run's printed output is kept in its run folder as printed.txt.

| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |
|---|---|---|---|---|---|---|---|
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 18.981, s11_max_db -16.522, s22_max_db -11.058, k_min 9.2593, delta_max 0.89464 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.92749 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.sparam` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 49.587, pout_dbm -94.113, ic_input_ma 6.0112, ic_driver_ma 18.06, ic_output_ma 18.42 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.idle` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 7.2188, pae_peak_pct 15.647, ib_out_min_ua 18.342 | op1db met, pae_peak met, output_base_current met, collector_peak met, junction_rise met; stretch: psat met, pae_backoff missed, 2.553943 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.compression` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 22.348, s11_max_db -13.553, s22_max_db -10.772, k_min 7.5789, delta_max 0.89739 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.69084 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.sparam` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 50.543, pout_dbm -100.05, ic_input_ma 6.1051, ic_driver_ma 18.387, ic_output_ma 18.838 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.idle` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 8.3182, pae_peak_pct 18.368, ib_out_min_ua 12.189 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.compression` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Configured netlists | s21_db 25.882, s11_max_db -14.957, s22_max_db -8.8186, k_min 4.8249, delta_max 0.89923 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.47633 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.sparam` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Configured netlists | pdc_mw 50.884, pout_dbm -94.501, ic_input_ma 6.1255, ic_driver_ma 18.433, ic_output_ma 19.069 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 5.938151 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.idle` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Configured netlists | op1db_dbm 9.0338, pae_peak_pct 19.318, ib_out_min_ua 5.8614 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.compression` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 26.125, s11_max_db -14.882, s22_max_db -8.8443, k_min 4.7778, delta_max 0.89902 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.54951 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.sparam` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.637, pout_dbm -93.385, ic_input_ma 6.2716, ic_driver_ma 18.885, ic_output_ma 19.578 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 8.764992 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Configured netlists | s21_db 15.313, s11_max_db -15.189, s22_max_db -12.983, k_min 14.786, delta_max 0.89059 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.53478 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.sparam` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Configured netlists | pdc_mw 46.475, pout_dbm -99.939, ic_input_ma 5.6373, ic_driver_ma 16.95, ic_output_ma 17.177 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 6.044931 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Configured netlists | op1db_dbm 5.233, pae_peak_pct 13.205, ib_out_min_ua 35.683 | op1db met, output_base_current met, collector_peak met, junction_rise met; outside their corners: pae_peak met; stretch: psat met, pae_backoff missed, 1.694767 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.compression` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | sparam | Configured netlists | s21_db 15.569, s11_max_db -15.054, s22_max_db -13.162, k_min 14.592, delta_max 0.89034 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.6134 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.sparam` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | idle | Configured netlists | pdc_mw 51.661, pout_dbm -99.025, ic_input_ma 5.668, ic_driver_ma 17.047, ic_output_ma 17.281 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 5.534094 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.idle` |
| unchanged | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.872, s11_max_db -15.284, s22_max_db -10.841, k_min 8.447, delta_max 0.89519 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.40935 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.sparam` |
| unchanged | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.008, pout_dbm -96.634, ic_input_ma 6.0925, ic_driver_ma 18.329, ic_output_ma 18.746 | idle_output met, pdc met; stretch: mirror_ratio met | `signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.idle` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.433, s11_max_db -13.729, s22_max_db -8.8046, k_min 5.2524, delta_max 0.89921 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.sparam` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.136, pout_dbm -99.661, ic_input_ma 6.2143, ic_driver_ma 18.754, ic_output_ma 19.37 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.610908 % (at most 5) | `signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.idle` |
| cd1_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.533, s11_max_db -15.072, s22_max_db -10.826, k_min 7.8564, delta_max 0.89554 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -27.15513 dB (at most -30) | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd1_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.007, pout_dbm -96.763, ic_input_ma 6.0923, ic_driver_ma 18.329, ic_output_ma 18.745 | idle_output met, pdc met; stretch: mirror_ratio met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.117, s11_max_db -13.566, s22_max_db -8.751, k_min 1.1106, delta_max 0.89955 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -27.63412 dB (at most -30) | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.135, pout_dbm -99.587, ic_input_ma 6.2142, ic_driver_ma 18.754, ic_output_ma 19.37 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.61035 % (at most 5) | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd2_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.876, s11_max_db -15.296, s22_max_db -10.852, k_min 8.7229, delta_max 0.89511 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.38541 dB (at most -30) | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd2_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.007, pout_dbm -96.907, ic_input_ma 6.0923, ic_driver_ma 18.329, ic_output_ma 18.745 | idle_output met, pdc met; stretch: mirror_ratio met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.432, s11_max_db -13.74, s22_max_db -8.8228, k_min 5.1039, delta_max 0.89915 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.81024 dB (at most -30) | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.135, pout_dbm -99.872, ic_input_ma 6.2142, ic_driver_ma 18.754, ic_output_ma 19.37 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.609422 % (at most 5) | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd3_half | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.939, s11_max_db -15.377, s22_max_db -10.61, k_min 5.0276, delta_max 0.8952 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.20504 dB (at most -30) | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd3_half | tt | tt, 1.2 V, 27 C | idle | Configured netlists | pdc_mw 53.008, pout_dbm -96.657, ic_input_ma 6.0925, ic_driver_ma 18.329, ic_output_ma 18.746 | idle_output met, pdc met; stretch: mirror_ratio met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.588, s11_max_db -13.772, s22_max_db -8.6018, k_min 2.8035, delta_max 0.89922 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.56106 dB (at most -30) | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Configured netlists | pdc_mw 57.136, pout_dbm -99.682, ic_input_ma 6.2143, ic_driver_ma 18.754, ic_output_ma 19.37 | idle_output met; outside their corners: pdc met; stretch: mirror_ratio missed, 7.611625 % (at most 5) | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| lr1_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.701, s11_max_db -15.706, s22_max_db -10.817, k_min 9.0308, delta_max 0.89516; nominal run: s21_db 21.75924, s11_max_db -19.82384, s22_max_db -20.95212, k_min 14.46182, delta_max 0.895133 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.44389 dB (at most -30) | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr1_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.211, s11_max_db -14.093, s22_max_db -8.7796, k_min 5.436, delta_max 0.89918; nominal run: s21_db 26.428, s11_max_db -17.67364, s22_max_db -15.69063, k_min 9.534884, delta_max 0.8991477 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.86763 dB (at most -30) | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr2_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.625, s11_max_db -15.053, s22_max_db -10.862, k_min 8.1014, delta_max 0.89519; nominal run: s21_db 21.65379, s11_max_db -18.53516, s22_max_db -20.10992, k_min 13.20628, delta_max 0.8951632 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.40219 dB (at most -30) | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr2_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.168, s11_max_db -13.597, s22_max_db -8.8071, k_min 4.9803, delta_max 0.89922; nominal run: s21_db 26.31849, s11_max_db -16.55687, s22_max_db -15.05085, k_min 8.769916, delta_max 0.8991891 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.81159 dB (at most -30) | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr3_double | tt | tt, 1.2 V, 27 C | sparam | Configured netlists | s21_db 20.897, s11_max_db -15.256, s22_max_db -11.627, k_min 9.4042, delta_max 0.89519; nominal run: s21_db 21.90606, s11_max_db -19.32122, s22_max_db -22.7183, k_min 14.79731, delta_max 0.8951585 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.40898 dB (at most -30) | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr3_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.451, s11_max_db -13.613, s22_max_db -9.5794, k_min 5.4498, delta_max 0.89921; nominal run: s21_db 26.62985, s11_max_db -17.09516, s22_max_db -16.29801, k_min 9.502265, delta_max 0.8991819 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.85895 dB (at most -30) | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| returns_x2 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.433, s11_max_db -13.729, s22_max_db -8.8046, k_min 5.2524, delta_max 0.89921 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x2.fast_cold.sparam --at ret_scale=2.0` |
| returns_x3 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.433, s11_max_db -13.729, s22_max_db -8.8046, k_min 5.2524, delta_max 0.89921 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x3.fast_cold.sparam --at ret_scale=3.0` |
| returns_x4 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 25.17, s11_max_db -13.729, s22_max_db -8.8046, k_min 5.2524, delta_max 0.89921 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x4.fast_cold.sparam --at ret_scale=4.0` |
| returns_x6 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 24.358, s11_max_db -13.729, s22_max_db -8.8046, k_min 5.2524, delta_max 0.89921 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x6.fast_cold.sparam --at ret_scale=6.0` |
| returns_x8 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 23.627, s11_max_db -13.729, s22_max_db -8.8046, k_min 4.8018, delta_max 0.89921 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x8.fast_cold.sparam --at ret_scale=8.0` |
| returns_x12 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 21.84, s11_max_db -13.1, s22_max_db -6.6196, k_min 1.3612, delta_max 0.89921 | s21 met, s11 met, s22 missed, -6.619616 dB (at most -7), rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x12.fast_cold.sparam --at ret_scale=12.0` |
| returns_x16 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 19.526, s11_max_db -10.623, s22_max_db -5.4153, k_min -3.3214, delta_max 0.89921 | s21 met, s11 met, s22 missed, -5.415337 dB (at most -7), rollett_k missed, -3.321367 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x16.fast_cold.sparam --at ret_scale=16.0` |
| returns_x24 | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Configured netlists | s21_db 14.886, s11_max_db -8.2392, s22_max_db -5.1947, k_min -18.416, delta_max 1.6425 | s21 met, s11 met, s22 missed, -5.194745 dB (at most -7), rollett_k missed, -18.41601 (at least 1), delta missed, 1.642521 (at most 1), returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met, standby_isolation met; stretch: standby_isolation_goal missed, -26.83988 dB (at most -30) | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/returns_x24.fast_cold.sparam --at ret_scale=24.0` |

## Missed rows

No bound row was missed.

## Supply decoupling halved

S21 is the figure at 60 GHz, first from the nominal run and then the worst with the returns and wires varied, each with its move from the unchanged amplifier at the same corner. The last column takes the larger of the two moves.

| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) | Less than 0.5 dB at tt |
|---|---|---|---|---|---|---|---|
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | tt | 21.707 | -0.203 | 20.533 | -0.339 | yes |
| cd1_half | `XCd1 VCC1 GND cap_cmim w=30.02u l=16.60u; CD1 = (30.02, 16.60)` | fast_cold | 26.443 | -0.180 | 25.117 | -0.316 |  |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | tt | 21.906 | -0.004 | 20.876 | +0.004 | yes |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=43.91u l=22.72u; CD2 = (43.91, 22.72)` | fast_cold | 26.614 | -0.009 | 25.432 | -0.001 |  |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | tt | 21.937 | +0.027 | 20.939 | +0.067 | yes |
| cd3_half | `XCd3 VCC E3 cap_cmim w=43.91u l=22.72u; CD3 = (43.91, 22.72)` | fast_cold | 26.719 | +0.096 | 25.588 | +0.155 |  |

## Emitter returns doubled

Figures of the nominal run alone (returns and wires at their estimate, bar the doubled one), with the S21 move from the unchanged amplifier's nominal run.

| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) | K min | delta max |
|---|---|---|---|---|---|---|---|---|
| lr1_double | `.param ret_l1=4.48 ret_l2=1.12 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | tt | 21.75924 | -0.151 | -19.82384 | -20.95212 | 14.46182 | 0.895133 |
| lr1_double | `.param ret_l1=4.48 ret_l2=1.12 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | fast_cold | 26.428 | -0.195 | -17.67364 | -15.69063 | 9.534884 | 0.8991477 |
| lr2_double | `.param ret_l1=2.24 ret_l2=2.24 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | tt | 21.65379 | -0.256 | -18.53516 | -20.10992 | 13.20628 | 0.8951632 |
| lr2_double | `.param ret_l1=2.24 ret_l2=2.24 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | fast_cold | 26.31849 | -0.305 | -16.55687 | -15.05085 | 8.769916 | 0.8991891 |
| lr3_double | `.param ret_l1=2.24 ret_l2=1.12 ret_l3=2.02 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | tt | 21.90606 | -0.004 | -19.32122 | -22.7183 | 14.79731 | 0.8951585 |
| lr3_double | `.param ret_l1=2.24 ret_l2=1.12 ret_l3=2.02 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168` | fast_cold | 26.62985 | +0.007 | -17.09516 | -16.29801 | 9.502265 | 0.8991819 |

## Emitter returns scaled together

All three returns at once times the scale, at fast_cold, where K is least. The figures are those of the nominal run, with the wires at their estimate. This is the stability margin against the return inductance.

| Scale | L1, L2, L3 (pH) | S21 (dB) | K min | at (GHz) | delta max |
|---|---|---|---|---|---|
| 1 | 2.2, 1.1, 1.0 | 26.623 | 9.1849 | 31.5 | 0.89918 |
| 2 | 4.5, 2.2, 2.0 | 26.147 | 9.8371 | 11.5 | 0.89916 |
| 3 | 6.7, 3.4, 3.0 | 25.645 | 10.391 | 11.5 | 0.89913 |
| 4 | 9.0, 4.5, 4.0 | 25.17 | 10.961 | 61 | 0.89911 |
| 6 | 13.4, 6.7, 6.1 | 24.358 | 7.0223 | 58.5 | 0.89906 |
| 8 | 17.9, 9.0, 8.1 | 23.627 | 4.8018 | 54.5 | 0.89901 |
| 12 | 26.9, 13.4, 12.1 | 21.84 | 1.3612 | 45.5 | 0.89892 |
| 16 | 35.8, 17.9, 16.2 | 19.526 | -3.3214 | 40 | 0.89883 |
| 24 | 53.8, 26.9, 24.2 | 14.886 | -18.416 | 35 | 1.6425 |

K first reaches 1 at about 12.3 times the drawn returns (linear between the two scales that bracket it).

## Failed runs

Every run ran and printed its figures.
