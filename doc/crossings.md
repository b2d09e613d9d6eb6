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
decoupling (Cd1, Cd2 or Cd3, with w and l divided by sqrt 2). R7 asks that S21 at tt moves by
less than 0.5 dB from the unchanged amplifier. lr1_double to lr3_double double one emitter
return (XLr1, XLr2 or XLr3). Both sets run at tt and fast_cold, and the unchanged amplifier is
run there too as the reference. The sparam bench repeats every run with all returns and all
signal wires at half and twice their estimate and prints the worst, so for the doubled returns
we also read the nominal run alone with `python3 -m orapa60.post sparam` in its run folder.

Every run is `signoff sim` on one core with no mismatch samples (--samples 0), so s21_mismatch
is not run here. Each verdict is signoff's own, against the specification's limit. pdc binds at
tt only and pae_peak at the slow corners, so their verdicts elsewhere are listed apart, as are
those of the stretch rows psat and pae_backoff. A run that fails, times out or prints no figure
is listed as failed, never as met, and `make crossings` then exits non-zero. A missed row is
listed here and not mended.

Once the core is drawn, the runs simulate its extracted layout. The decoupling edit is made in
the schematic, so a cd case whose simulated core netlist lacks the halved capacitor is listed as
failed until the edit reaches the layout as well.

## Results

The 38 runs below were made on revision 8bc8820 and took 65 s in all, at most 3 at once. The netlist simulated, as signoff names it, was Schematic of orapa60_core. No run failed, and bound rows were missed in 10 cases (cd1_half at fast_cold, cd2_half at fast_cold, cd3_half at fast_cold, fast_slow_high, fast_slow_low, lr1_double at fast_cold, lr2_double at fast_cold, lr2_double at tt, lr3_double at fast_cold, unchanged at fast_cold). Each run's printed output is kept in its run folder as printed.txt.

| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |
|---|---|---|---|---|---|---|---|
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Schematic of orapa60_core | s21_db 21.233, s11_max_db -11.326, s22_max_db -12.045, k_min 2.5706, delta_max 0.90018 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.sparam` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 41.57, pout_dbm -104.89, ic_input_ma 5.8272, ic_driver_ma 11.776, ic_output_ma 17.861 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.idle` |
| slow_cold | slow_cold | ss, hbt wcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Schematic of orapa60_core | op1db_dbm 7.8649, pae_peak_pct 21.566, ib_out_min_ua 17.656 | op1db met, pae_peak met, output_base_current met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner slow_cold --samples 0 -j 1 --out build/crossings/runs/slow_cold.slow_cold.compression` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Schematic of orapa60_core | s21_db 23.547, s11_max_db -7.4689, s22_max_db -10.778, k_min 1.7344, delta_max 0.90706 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.sparam` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Schematic of orapa60_core | pdc_mw 43.36, pout_dbm -112.91, ic_input_ma 6.0615, ic_driver_ma 12.293, ic_output_ma 18.681 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.idle` |
| fast_hot_low | fast_hot_low | ff, hbt bcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Schematic of orapa60_core | op1db_dbm 7.9089, pae_peak_pct 20.609, ib_out_min_ua 12.08 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_hot_low --samples 0 -j 1 --out build/crossings/runs/fast_hot_low.fast_hot_low.compression` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | sparam | Schematic of orapa60_core | s21_db 28.269, s11_max_db -7.7603, s22_max_db -6.7453, k_min 0.80813, delta_max 0.90404 | s21 met, s11 met, s22 missed, -6.745329 dB (at most -7), rollett_k missed, 0.8081263 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.745329 dB (at most -7), returns_k missed, 0.8081263 (at least 1), returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.sparam` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 44.263, pout_dbm -107.85, ic_input_ma 6.1527, ic_driver_ma 12.52, ic_output_ma 19.155 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.idle` |
| fast_slow_low | fast_slow_low | ff, hbt bcs, res wcs, cap wcs, 1.14 V, -20 C | compression | Schematic of orapa60_core | op1db_dbm 8.736, pae_peak_pct 23.446, ib_out_min_ua 5.9173 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff met | `signoff sim crossings/orapa60.toml compression --corner fast_slow_low --samples 0 -j 1 --out build/crossings/runs/fast_slow_low.fast_slow_low.compression` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 28.564, s11_max_db -7.62, s22_max_db -6.4567, k_min 0.764, delta_max 0.90386 | s21 met, s11 met, s22 missed, -6.456731 dB (at most -7), rollett_k missed, 0.7640008 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.456731 dB (at most -7), returns_k missed, 0.7640008 (at least 1), returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.sparam` |
| fast_slow_high | fast_slow_high | ff, hbt bcs, res wcs, cap wcs, 1.26 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 50.25, pout_dbm -107.08, ic_input_ma 6.3129, ic_driver_ma 12.854, ic_output_ma 19.714 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_slow_high --samples 0 -j 1 --out build/crossings/runs/fast_slow_high.fast_slow_high.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | sparam | Schematic of orapa60_core | s21_db 16.403, s11_max_db -9.6505, s22_max_db -13.99, k_min 4.9653, delta_max 0.90314 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.sparam` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | idle | Schematic of orapa60_core | pdc_mw 38.918, pout_dbm -111.31, ic_input_ma 5.4661, ic_driver_ma 11.027, ic_output_ma 16.646 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.idle` |
| slow_fast_low | slow_fast_low | ss, hbt wcs, res bcs, cap bcs, 1.14 V, 85 C | compression | Schematic of orapa60_core | op1db_dbm 6.0409, pae_peak_pct 16.228, ib_out_min_ua 34.319 | op1db met, output_base_current met; outside their corners: pae_peak met; stretch: psat met, pae_backoff missed, 2.425371 % (at least 3) | `signoff sim crossings/orapa60.toml compression --corner slow_fast_low --samples 0 -j 1 --out build/crossings/runs/slow_fast_low.slow_fast_low.compression` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | sparam | Schematic of orapa60_core | s21_db 16.736, s11_max_db -9.5717, s22_max_db -13.846, k_min 4.7781, delta_max 0.90289 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.sparam` |
| slow_fast_high | slow_fast_high | ss, hbt wcs, res bcs, cap bcs, 1.26 V, 85 C | idle | Schematic of orapa60_core | pdc_mw 43.417, pout_dbm -110.69, ic_input_ma 5.5165, ic_driver_ma 11.13, ic_output_ma 16.812 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner slow_fast_high --samples 0 -j 1 --out build/crossings/runs/slow_fast_high.slow_fast_high.idle` |
| unchanged | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 22.79, s11_max_db -9.3417, s22_max_db -11.629, k_min 2.1201, delta_max 0.90291 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.sparam` |
| unchanged | tt | tt, 1.2 V, 27 C | idle | Schematic of orapa60_core | pdc_mw 44.922, pout_dbm -108.46, ic_input_ma 5.9723, ic_driver_ma 12.094, ic_output_ma 18.369 | idle_output met, pdc met | `signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/crossings/runs/unchanged.tt.idle` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 26.051, s11_max_db -6.5445, s22_max_db -7.8839, k_min 1.0655, delta_max 0.9084 | s21 met, s11 missed, -6.544507 dB (at most -7), s22 met, rollett_k met, delta met, returns_s21 met, returns_match missed, -6.544507 dB (at most -7), returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.sparam` |
| unchanged | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 50.158, pout_dbm -112.92, ic_input_ma 6.3079, ic_driver_ma 12.856, ic_output_ma 19.644 | idle_output met; outside their corners: pdc met | `signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/crossings/runs/unchanged.fast_cold.idle` |
| cd1_half | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 22.522, s11_max_db -9.9439, s22_max_db -10.421, k_min 2.1024, delta_max 0.90313 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd1_half | tt | tt, 1.2 V, 27 C | idle | Schematic of orapa60_core | pdc_mw 44.922, pout_dbm -108.66, ic_input_ma 5.9723, ic_driver_ma 12.093, ic_output_ma 18.369 | idle_output met, pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 25.537, s11_max_db -7.8392, s22_max_db -6.7933, k_min 1.0197, delta_max 0.90858 | s21 met, s11 met, s22 missed, -6.793341 dB (at most -7), rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.793341 dB (at most -7), returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd1_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 50.158, pout_dbm -113.16, ic_input_ma 6.3079, ic_driver_ma 12.856, ic_output_ma 19.644 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd1_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd2_half | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 21.677, s11_max_db -8.4082, s22_max_db -9.0267, k_min 1.8356, delta_max 0.90291 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd2_half | tt | tt, 1.2 V, 27 C | idle | Schematic of orapa60_core | pdc_mw 44.922, pout_dbm -108.56, ic_input_ma 5.9723, ic_driver_ma 12.094, ic_output_ma 18.369 | idle_output met, pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 24.379, s11_max_db -5.9739, s22_max_db -7.9186, k_min 0.86724, delta_max 0.9084 | s21 met, s11 missed, -5.973943 dB (at most -7), s22 met, rollett_k missed, 0.867236 (at least 1), delta met, returns_s21 met, returns_match missed, -5.973943 dB (at most -7), returns_output_match met, returns_k missed, 0.867236 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd2_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 50.158, pout_dbm -113, ic_input_ma 6.3078, ic_driver_ma 12.856, ic_output_ma 19.644 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd2_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| cd3_half | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 22.591, s11_max_db -9.4221, s22_max_db -9.6233, k_min 2.0315, delta_max 0.90292 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| cd3_half | tt | tt, 1.2 V, 27 C | idle | Schematic of orapa60_core | pdc_mw 44.922, pout_dbm -108.48, ic_input_ma 5.9723, ic_driver_ma 12.094, ic_output_ma 18.369 | idle_output met, pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner tt --samples 0 -j 1 --out build/runs/tt.idle` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 25.674, s11_max_db -6.7249, s22_max_db -7.3941, k_min 1.0248, delta_max 0.9084 | s21 met, s11 missed, -6.724883 dB (at most -7), s22 met, rollett_k met, delta met, returns_s21 met, returns_match missed, -6.724883 dB (at most -7), returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| cd3_half | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | idle | Schematic of orapa60_core | pdc_mw 50.158, pout_dbm -112.95, ic_input_ma 6.3079, ic_driver_ma 12.856, ic_output_ma 19.644 | idle_output met; outside their corners: pdc met | `cd build/crossings/cd3_half && signoff sim crossings/orapa60.toml idle --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.idle` |
| lr1_double | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 22.649, s11_max_db -9.3822, s22_max_db -10.482, k_min 1.6855, delta_max 0.90285; nominal run: s21_db 23.03524, s11_max_db -10.32674, s22_max_db -16.73176, k_min 4.265282, delta_max 0.9027286 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr1_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 25.915, s11_max_db -7.0131, s22_max_db -6.4698, k_min 0.73663, delta_max 0.90832; nominal run: s21_db 26.42215, s11_max_db -7.910025, s22_max_db -16.90298, k_min 2.930879, delta_max 0.9081837 | s21 met, s11 met, s22 missed, -6.469787 dB (at most -7), rollett_k missed, 0.736629 (at least 1), delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.469787 dB (at most -7), returns_k missed, 0.736629 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr1_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr2_double | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 23.173, s11_max_db -9.5983, s22_max_db -6.8253, k_min 1.2867, delta_max 0.90291; nominal run: s21_db 23.47768, s11_max_db -10.2455, s22_max_db -13.42979, k_min 3.044634, delta_max 0.902854 | s21 met, s11 met, s22 missed, -6.825297 dB (at most -7), rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match missed, -6.825297 dB (at most -7), returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr2_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 26.992, s11_max_db -5.7749, s22_max_db -2.8173, k_min 0.30035, delta_max 0.9084; nominal run: s21_db 27.4503, s11_max_db -7.066025, s22_max_db -11.04726, k_min 1.9397, delta_max 0.9083332 | s21 met, s11 missed, -5.774922 dB (at most -7), s22 missed, -2.817313 dB (at most -7), rollett_k missed, 0.3003546 (at least 1), delta met, returns_s21 met, returns_match missed, -5.774922 dB (at most -7), returns_output_match missed, -2.817313 dB (at most -7), returns_k missed, 0.3003546 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr2_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |
| lr3_double | tt | tt, 1.2 V, 27 C | sparam | Schematic of orapa60_core | s21_db 22.254, s11_max_db -8.2491, s22_max_db -9.5788, k_min 1.5816, delta_max 0.90291; nominal run: s21_db 22.69078, s11_max_db -9.254986, s22_max_db -14.83181, k_min 4.016654, delta_max 0.9028568 | s21 met, s11 met, s22 met, rollett_k met, delta met, returns_s21 met, returns_match met, returns_output_match met, returns_k met, returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner tt --samples 0 -j 1 --out build/runs/tt.sparam` |
| lr3_double | fast_cold | ff, hbt bcs, res bcs, cap bcs, 1.26 V, -20 C | sparam | Schematic of orapa60_core | s21_db 25.56, s11_max_db -5.5634, s22_max_db -5.6592, k_min 0.59224, delta_max 0.9084; nominal run: s21_db 26.09281, s11_max_db -6.863673, s22_max_db -15.69979, k_min 2.6633, delta_max 0.9083374 | s21 met, s11 missed, -5.563389 dB (at most -7), s22 missed, -5.659179 dB (at most -7), rollett_k missed, 0.592243 (at least 1), delta met, returns_s21 met, returns_match missed, -5.563389 dB (at most -7), returns_output_match missed, -5.659179 dB (at most -7), returns_k missed, 0.592243 (at least 1), returns_delta met, wires_s21 met, wires_k met | `cd build/crossings/lr3_double && signoff sim crossings/orapa60.toml sparam --corner fast_cold --samples 0 -j 1 --out build/runs/fast_cold.sparam` |

## Missed rows

These bound rows were missed. They are recorded here and are not mended.

| Case | Corner | Bench | Row | Figure and limit | Netlist |
|---|---|---|---|---|---|
| fast_slow_low | fast_slow_low | sparam | s22 | -6.745329 dB (at most -7) | Schematic of orapa60_core |
| fast_slow_low | fast_slow_low | sparam | rollett_k | 0.8081263 (at least 1) | Schematic of orapa60_core |
| fast_slow_low | fast_slow_low | sparam | returns_output_match | -6.745329 dB (at most -7) | Schematic of orapa60_core |
| fast_slow_low | fast_slow_low | sparam | returns_k | 0.8081263 (at least 1) | Schematic of orapa60_core |
| fast_slow_high | fast_slow_high | sparam | s22 | -6.456731 dB (at most -7) | Schematic of orapa60_core |
| fast_slow_high | fast_slow_high | sparam | rollett_k | 0.7640008 (at least 1) | Schematic of orapa60_core |
| fast_slow_high | fast_slow_high | sparam | returns_output_match | -6.456731 dB (at most -7) | Schematic of orapa60_core |
| fast_slow_high | fast_slow_high | sparam | returns_k | 0.7640008 (at least 1) | Schematic of orapa60_core |
| unchanged | fast_cold | sparam | s11 | -6.544507 dB (at most -7) | Schematic of orapa60_core |
| unchanged | fast_cold | sparam | returns_match | -6.544507 dB (at most -7) | Schematic of orapa60_core |
| cd1_half | fast_cold | sparam | s22 | -6.793341 dB (at most -7) | Schematic of orapa60_core |
| cd1_half | fast_cold | sparam | returns_output_match | -6.793341 dB (at most -7) | Schematic of orapa60_core |
| cd2_half | fast_cold | sparam | s11 | -5.973943 dB (at most -7) | Schematic of orapa60_core |
| cd2_half | fast_cold | sparam | rollett_k | 0.867236 (at least 1) | Schematic of orapa60_core |
| cd2_half | fast_cold | sparam | returns_match | -5.973943 dB (at most -7) | Schematic of orapa60_core |
| cd2_half | fast_cold | sparam | returns_k | 0.867236 (at least 1) | Schematic of orapa60_core |
| cd3_half | fast_cold | sparam | s11 | -6.724883 dB (at most -7) | Schematic of orapa60_core |
| cd3_half | fast_cold | sparam | returns_match | -6.724883 dB (at most -7) | Schematic of orapa60_core |
| lr1_double | fast_cold | sparam | s22 | -6.469787 dB (at most -7) | Schematic of orapa60_core |
| lr1_double | fast_cold | sparam | rollett_k | 0.736629 (at least 1) | Schematic of orapa60_core |
| lr1_double | fast_cold | sparam | returns_output_match | -6.469787 dB (at most -7) | Schematic of orapa60_core |
| lr1_double | fast_cold | sparam | returns_k | 0.736629 (at least 1) | Schematic of orapa60_core |
| lr2_double | tt | sparam | s22 | -6.825297 dB (at most -7) | Schematic of orapa60_core |
| lr2_double | tt | sparam | returns_output_match | -6.825297 dB (at most -7) | Schematic of orapa60_core |
| lr2_double | fast_cold | sparam | s11 | -5.774922 dB (at most -7) | Schematic of orapa60_core |
| lr2_double | fast_cold | sparam | s22 | -2.817313 dB (at most -7) | Schematic of orapa60_core |
| lr2_double | fast_cold | sparam | rollett_k | 0.3003546 (at least 1) | Schematic of orapa60_core |
| lr2_double | fast_cold | sparam | returns_match | -5.774922 dB (at most -7) | Schematic of orapa60_core |
| lr2_double | fast_cold | sparam | returns_output_match | -2.817313 dB (at most -7) | Schematic of orapa60_core |
| lr2_double | fast_cold | sparam | returns_k | 0.3003546 (at least 1) | Schematic of orapa60_core |
| lr3_double | fast_cold | sparam | s11 | -5.563389 dB (at most -7) | Schematic of orapa60_core |
| lr3_double | fast_cold | sparam | s22 | -5.659179 dB (at most -7) | Schematic of orapa60_core |
| lr3_double | fast_cold | sparam | rollett_k | 0.592243 (at least 1) | Schematic of orapa60_core |
| lr3_double | fast_cold | sparam | returns_match | -5.563389 dB (at most -7) | Schematic of orapa60_core |
| lr3_double | fast_cold | sparam | returns_output_match | -5.659179 dB (at most -7) | Schematic of orapa60_core |
| lr3_double | fast_cold | sparam | returns_k | 0.592243 (at least 1) | Schematic of orapa60_core |

## Supply decoupling halved

S21 is the figure at 60 GHz, first from the nominal run and then the worst with the returns and wires varied, each with its move from the unchanged amplifier at the same corner. The last column takes the larger of the two moves.

| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) | Less than 0.5 dB at tt |
|---|---|---|---|---|---|---|---|
| cd1_half | `XCd1 VCC1 GND cap_cmim w=22.32u l=22.32u` | tt | 22.975 | -0.217 | 22.522 | -0.268 | yes |
| cd1_half | `XCd1 VCC1 GND cap_cmim w=22.32u l=22.32u` | fast_cold | 26.080 | -0.469 | 25.537 | -0.514 |  |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=22.32u l=22.32u` | tt | 22.156 | -1.036 | 21.677 | -1.113 | no |
| cd2_half | `XCd2 VCC2 E2 cap_cmim w=22.32u l=22.32u` | fast_cold | 24.920 | -1.629 | 24.379 | -1.672 |  |
| cd3_half | `XCd3 VCC E3 cap_cmim w=31.59u l=31.59u` | tt | 23.007 | -0.185 | 22.591 | -0.199 | yes |
| cd3_half | `XCd3 VCC E3 cap_cmim w=31.59u l=31.59u` | fast_cold | 26.185 | -0.364 | 25.674 | -0.377 |  |

## Emitter returns doubled

Figures of the nominal run alone (returns and wires at their estimate, bar the doubled one), with the S21 move from the unchanged amplifier's nominal run.

| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) | K min | delta max |
|---|---|---|---|---|---|---|---|---|
| lr1_double | `XLr1 E1R GND coil l={ret_scale*20p} q=30` | tt | 23.03524 | -0.157 | -10.32674 | -16.73176 | 4.265282 | 0.9027286 |
| lr1_double | `XLr1 E1R GND coil l={ret_scale*20p} q=30` | fast_cold | 26.42215 | -0.127 | -7.910025 | -16.90298 | 2.930879 | 0.9081837 |
| lr2_double | `XLr2 E2 GND coil l={ret_scale*10p} q=30` | tt | 23.47768 | +0.286 | -10.2455 | -13.42979 | 3.044634 | 0.902854 |
| lr2_double | `XLr2 E2 GND coil l={ret_scale*10p} q=30` | fast_cold | 27.4503 | +0.901 | -7.066025 | -11.04726 | 1.9397 | 0.9083332 |
| lr3_double | `XLr3 E3 GND coil l={ret_scale*12p} q=30` | tt | 22.69078 | -0.501 | -9.254986 | -14.83181 | 4.016654 | 0.9028568 |
| lr3_double | `XLr3 E3 GND coil l={ret_scale*12p} q=30` | fast_cold | 26.09281 | -0.456 | -6.863673 | -15.69979 | 2.6633 | 0.9083374 |

## Failed runs

Every run ran and printed its figures.
