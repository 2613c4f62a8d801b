# Crossed corners

Written by `tools/crossed_table.py` from the runs of `make -j4 crossed CROSSED="gauro.idac gauro.eye gauro.slicer gauro.demux" and make -j4 crossed CROSSED="ring.ring gauro.ring" (the first started before the ring bench of that commit was committed, and none of its inputs differ)` on 8227e4e, 2026-12-21 01:53 UTC. Each run is `signoff sim crossed/CONFIG.toml BENCH --corner CROSSING -j 1`, and CPU is the user and system time of that whole command. A row with mismatch samples is judged by signoff only with its samples, so in a run with `--samples 0` its limit is applied here to the nominal figure.

| Crossing | MOS | res, cap, hbt | Supply | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 V | -40 °C |
| fast_hot | ff | bcs | 1.26 V | 105 °C |
| fast_hot_low | ff | bcs | 1.14 V | 105 °C |
| slow_cold_bcs | ss | bcs | 1.14 V | -40 °C |
| fast_cold_wcs | ff | wcs | 1.26 V | -40 °C |

## ring (ring)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | ring_band_coverage met: 100 % (at least 100) at slow_cold<br>ring_600 met: 693.904 MHz (at least 600) at slow_cold (stretch) | coverage_pct=100, f_max_mhz=693.9, f_min_mhz=362.93, half_band_step_pct=1.32, code_step_max_ppm=311.02, code_step_max_band=5, code_step_max_code=1, band_step_max_pct=5.3425, band_step_min_pct=1.061, slope_min=0.77792, slope_max=0.80071, band_0_low_mhz=362.93, band_0_mid_mhz=418.31, band_0_high_mhz=469.95, slope_band_0=0.80071, band_1_low_mhz=366.78, band_1_mid_mhz=422.75, band_1_high_mhz=474.89, slope_band_1=0.80039, band_2_low_mhz=375.86, band_2_mid_mhz=433.21, band_2_high_mhz=486.54, slope_band_2=0.79958, band_3_low_mhz=381.56, band_3_mid_mhz=439.77, band_3_high_mhz=493.84, slope_band_3=0.79904, band_4_low_mhz=395.05, band_4_mid_mhz=455.29, band_4_high_mhz=511.1, slope_band_4=0.797664, band_5_low_mhz=399.83, band_5_mid_mhz=460.783, band_5_high_mhz=517.202, slope_band_5=0.79715, band_6_low_mhz=412.802, band_6_mid_mhz=475.664, band_6_high_mhz=533.746, slope_band_6=0.795689, band_7_low_mhz=419.417, band_7_mid_mhz=483.242, band_7_high_mhz=542.169, slope_band_7=0.794909, band_8_low_mhz=442, band_8_mid_mhz=509.059, band_8_high_mhz=570.856, slope_band_8=0.792089, band_9_low_mhz=448.955, band_9_mid_mhz=516.995, band_9_high_mhz=579.67, slope_band_9=0.791176, band_10_low_mhz=463.586, band_10_mid_mhz=533.664, band_10_high_mhz=598.182, slope_band_10=0.789198, band_11_low_mhz=473.543, band_11_mid_mhz=544.988, band_11_high_mhz=610.754, slope_band_11=0.78781, band_12_low_mhz=495.639, band_12_mid_mhz=570.066, band_12_high_mhz=638.588, slope_band_12=0.784625, band_13_low_mhz=504.959, band_13_mid_mhz=580.622, band_13_high_mhz=650.3, slope_band_13=0.783243, band_14_low_mhz=526.799, band_14_mid_mhz=605.306, band_14_high_mhz=677.68, slope_band_14=0.77993, band_15_low_mhz=539.773, band_15_mid_mhz=619.936, band_15_high_mhz=693.904, slope_band_15=0.777918, i_mid_ua=130.196, dac_span_low_pct=15.9721, dac_span_high_pct=15.9363, coverage_kept_pct=100, range_0_mhz=195.031, range_1_mhz=237.125, range_2_mhz=290.471, range_3_mhz=354.57, range_4_mhz=424.831, range_5_mhz=508.904, range_6_mhz=603.158, range_7_mhz=696.88, range_kept=5, range_probes=4, f_search_max_mhz=693.904, f_mid_mhz=509.398, spacing_error_ps=1.81277, power_mw=2.10841, ranges_low=5, ranges_high=5, cpu_range_probes_s=40.2643, cpu_idac_s=8.60923, cpu_reference_s=27.9458, cpu_sweep_512_s=40.9593, cpu_sweep_0_s=22.7058, cpu_sweep_1023_s=15.0005, cpu_s=155.485 |   | 160 |
| fast_hot | holds | ring_band_coverage met: 100 % (at least 100) at fast_hot<br>ring_600 met: 674.263 MHz (at least 600) at fast_hot (stretch) | coverage_pct=100, f_max_mhz=674.26, f_min_mhz=355.11, half_band_step_pct=1.081, code_step_max_ppm=396.43, code_step_max_band=12, code_step_max_code=1, band_step_max_pct=5.3808, band_step_min_pct=0.38254, slope_min=0.9782, slope_max=0.99922, band_0_low_mhz=355.11, band_0_mid_mhz=421.7, band_0_high_mhz=486.94, slope_band_0=0.9782, band_1_low_mhz=356.44, band_1_mid_mhz=423.31, band_1_high_mhz=488.79, slope_band_1=0.97833, band_2_low_mhz=364.4, band_2_mid_mhz=432.95, band_2_high_mhz=499.88, slope_band_2=0.97919, band_3_low_mhz=367.44, band_3_mid_mhz=436.63, band_3_high_mhz=504.11, slope_band_3=0.97953, band_4_low_mhz=380.15, band_4_mid_mhz=452.02, band_4_high_mhz=521.86, slope_band_4=0.981079, band_5_low_mhz=381.736, band_5_mid_mhz=453.929, band_5_high_mhz=524.072, slope_band_5=0.981283, band_6_low_mhz=392.504, band_6_mid_mhz=466.944, band_6_high_mhz=539.134, slope_band_6=0.982736, band_7_low_mhz=396.821, band_7_mid_mhz=472.156, band_7_high_mhz=545.178, slope_band_7=0.983347, band_8_low_mhz=417.881, band_8_mid_mhz=497.562, band_8_high_mhz=574.725, slope_band_8=0.986546, band_9_low_mhz=420.992, band_9_mid_mhz=501.31, band_9_high_mhz=579.097, slope_band_9=0.987046, band_10_low_mhz=432.374, band_10_mid_mhz=515.015, band_10_high_mhz=595.11, slope_band_10=0.988931, band_11_low_mhz=438.92, band_11_mid_mhz=522.891, band_11_high_mhz=604.331, slope_band_11=0.990051, band_12_low_mhz=457.679, band_12_mid_mhz=545.432, band_12_high_mhz=630.803, slope_band_12=0.993393, band_13_low_mhz=462.464, band_13_mid_mhz=551.175, band_13_high_mhz=637.566, slope_band_13=0.994274, band_14_low_mhz=480.554, band_14_mid_mhz=572.864, band_14_high_mhz=663.176, slope_band_14=0.997698, band_15_low_mhz=488.372, band_15_mid_mhz=582.226, band_15_high_mhz=674.263, slope_band_15=0.99922, i_mid_ua=102.272, dac_span_low_pct=15.996, dac_span_high_pct=15.9611, coverage_kept_pct=100, range_0_mhz=204.966, range_1_mhz=251.886, range_2_mhz=317.078, range_3_mhz=399.993, range_4_mhz=496.368, range_5_mhz=617.114, range_6_mhz=758.713, range_7_mhz=906.47, range_kept=4, range_probes=4, f_search_max_mhz=758.713, f_mid_mhz=497.293, spacing_error_ps=1.86377, power_mw=2.62435, ranges_low=4, ranges_high=4, cpu_range_probes_s=41.7354, cpu_idac_s=12.4659, cpu_reference_s=36.2883, cpu_sweep_512_s=53.3119, cpu_sweep_0_s=18.1857, cpu_sweep_1023_s=21.2058, cpu_s=183.193 |   | 188 |
| fast_hot_low | holds | ring_band_coverage met: 100 % (at least 100) at fast_hot_low<br>ring_600 met: 718.572 MHz (at least 600) at fast_hot_low (stretch) | coverage_pct=100, f_max_mhz=718.57, f_min_mhz=384.82, half_band_step_pct=1.1008, code_step_max_ppm=373.9, code_step_max_band=9, code_step_max_code=1, band_step_max_pct=5.3514, band_step_min_pct=0.46658, slope_min=0.91183, slope_max=0.91957, band_0_low_mhz=384.82, band_0_mid_mhz=452.37, band_0_high_mhz=516.67, slope_band_0=0.91183, band_1_low_mhz=386.58, band_1_mid_mhz=454.49, band_1_high_mhz=519.06, slope_band_1=0.91188, band_2_low_mhz=395.27, band_2_mid_mhz=464.86, band_2_high_mhz=530.81, slope_band_2=0.91215, band_3_low_mhz=398.91, band_3_mid_mhz=469.2, band_3_high_mhz=535.73, slope_band_3=0.91227, band_4_low_mhz=412.66, band_4_mid_mhz=485.58, band_4_high_mhz=554.34, slope_band_4=0.912788, band_5_low_mhz=414.982, band_5_mid_mhz=488.348, band_5_high_mhz=557.484, slope_band_5=0.912882, band_6_low_mhz=426.646, band_6_mid_mhz=502.204, band_6_high_mhz=573.27, slope_band_6=0.913381, band_7_low_mhz=431.542, band_7_mid_mhz=508.011, band_7_high_mhz=579.898, slope_band_7=0.913604, band_8_low_mhz=454.521, band_8_mid_mhz=535.197, band_8_high_mhz=611.009, slope_band_8=0.914743, band_9_low_mhz=458.493, band_9_mid_mhz=539.885, band_9_high_mhz=616.388, slope_band_9=0.914954, band_10_low_mhz=471.36, band_10_mid_mhz=555.046, band_10_high_mhz=633.814, slope_band_10=0.915664, band_11_low_mhz=478.703, band_11_mid_mhz=563.683, band_11_high_mhz=643.76, slope_band_11=0.916086, band_12_low_mhz=499.268, band_12_mid_mhz=587.811, band_12_high_mhz=671.623, slope_band_12=0.917324, band_13_low_mhz=505.209, band_13_mid_mhz=594.764, band_13_high_mhz=679.674, slope_band_13=0.917696, band_14_low_mhz=525.31, band_14_mid_mhz=618.236, band_14_high_mhz=706.917, slope_band_14=0.918996, band_15_low_mhz=533.908, band_15_mid_mhz=628.25, band_15_high_mhz=718.572, slope_band_15=0.91957, i_mid_ua=101.154, dac_span_low_pct=15.9946, dac_span_high_pct=15.9593, coverage_kept_pct=100, range_0_mhz=226.371, range_1_mhz=277.848, range_2_mhz=348.39, range_3_mhz=435.998, range_4_mhz=534.031, range_5_mhz=651.54, range_6_mhz=782.577, range_7_mhz=911.825, range_kept=4, range_probes=3, f_search_max_mhz=718.572, f_mid_mhz=534.878, spacing_error_ps=2.01264, power_mw=2.21713, ranges_low=4, ranges_high=4, cpu_range_probes_s=35.2829, cpu_idac_s=12.7268, cpu_reference_s=34.0361, cpu_sweep_512_s=52.4406, cpu_sweep_0_s=16.9767, cpu_sweep_1023_s=14.4275, cpu_s=165.89 |   | 170 |
| slow_cold_bcs | holds | ring_band_coverage met: 100 % (at least 100) at slow_cold_bcs<br>ring_600 met: 710.042 MHz (at least 600) at slow_cold_bcs (stretch) | coverage_pct=100, f_max_mhz=710.04, f_min_mhz=397.02, half_band_step_pct=1.1053, code_step_max_ppm=307.67, code_step_max_band=5, code_step_max_code=1, band_step_max_pct=4.8632, band_step_min_pct=0.79461, slope_min=0.7702, slope_max=0.79119, band_0_low_mhz=397.02, band_0_mid_mhz=456.87, band_0_high_mhz=512.49, slope_band_0=0.79119, band_1_low_mhz=400.17, band_1_mid_mhz=460.5, band_1_high_mhz=516.53, slope_band_1=0.79106, band_2_low_mhz=408.59, band_2_mid_mhz=470.21, band_2_high_mhz=527.35, slope_band_2=0.79062, band_3_low_mhz=413.4, band_3_mid_mhz=475.75, band_3_high_mhz=533.52, slope_band_3=0.79032, band_4_low_mhz=426.63, band_4_mid_mhz=490.95, band_4_high_mhz=550.43, slope_band_4=0.789312, band_5_low_mhz=430.151, band_5_mid_mhz=494.991, band_5_high_mhz=554.918, slope_band_5=0.789002, band_6_low_mhz=442.417, band_6_mid_mhz=509.05, band_6_high_mhz=570.534, slope_band_6=0.787795, band_7_low_mhz=447.751, band_7_mid_mhz=515.156, band_7_high_mhz=577.31, slope_band_7=0.787212, band_8_low_mhz=469.686, band_8_mid_mhz=540.209, band_8_high_mhz=605.081, slope_band_8=0.784479, band_9_low_mhz=475.152, band_9_mid_mhz=546.437, band_9_high_mhz=611.977, slope_band_9=0.783721, band_10_low_mhz=488.756, band_10_mid_mhz=561.919, band_10_high_mhz=629.101, slope_band_10=0.781714, band_11_low_mhz=496.603, band_11_mid_mhz=570.833, band_11_high_mhz=638.953, slope_band_11=0.780484, band_12_low_mhz=516.786, band_12_mid_mhz=593.713, band_12_high_mhz=664.205, slope_band_12=0.777097, band_13_low_mhz=524.089, band_13_mid_mhz=601.975, band_13_high_mhz=673.313, slope_band_13=0.775799, band_14_low_mhz=543.248, band_14_mid_mhz=623.604, band_14_high_mhz=697.128, slope_band_14=0.772232, band_15_low_mhz=553.673, band_15_mid_mhz=635.346, band_15_high_mhz=710.042, slope_band_15=0.7702, i_mid_ua=133.551, dac_span_low_pct=15.9679, dac_span_high_pct=15.9302, coverage_kept_pct=100, range_0_mhz=254.063, range_1_mhz=308.037, range_2_mhz=375.235, range_3_mhz=454.653, range_4_mhz=540.065, range_5_mhz=638.761, range_6_mhz=742.969, range_7_mhz=839.15, range_kept=4, range_probes=3, f_search_max_mhz=710.042, f_mid_mhz=540.47, spacing_error_ps=2.22513, power_mw=2.19341, ranges_low=4, ranges_high=4, cpu_range_probes_s=34.2913, cpu_idac_s=11.9804, cpu_reference_s=33.9123, cpu_sweep_512_s=48.0477, cpu_sweep_0_s=17.4857, cpu_sweep_1023_s=17.6133, cpu_s=163.331 |   | 168 |
| fast_cold_wcs | holds | ring_band_coverage met: 100 % (at least 100) at fast_cold_wcs<br>ring_600 met: 695.186 MHz (at least 600) at fast_cold_wcs (stretch) | coverage_pct=100, f_max_mhz=695.19, f_min_mhz=346.28, half_band_step_pct=1.3153, code_step_max_ppm=360.06, code_step_max_band=10, code_step_max_code=1, band_step_max_pct=5.7345, band_step_min_pct=0.85244, slope_min=0.94338, slope_max=0.94722, band_0_low_mhz=346.28, band_0_mid_mhz=408.63, band_0_high_mhz=469.47, slope_band_0=0.94338, band_1_low_mhz=349.22, band_1_mid_mhz=412.11, band_1_high_mhz=473.47, slope_band_1=0.94343, band_2_low_mhz=357.81, band_2_mid_mhz=422.31, band_2_high_mhz=485.15, slope_band_2=0.94358, band_3_low_mhz=362.66, band_3_mid_mhz=428.06, band_3_high_mhz=491.74, slope_band_3=0.94366, band_4_low_mhz=376.26, band_4_mid_mhz=444.18, band_4_high_mhz=510.25, slope_band_4=0.943926, band_5_low_mhz=379.455, band_5_mid_mhz=447.97, band_5_high_mhz=514.592, slope_band_5=0.94399, band_6_low_mhz=392.061, band_6_mid_mhz=462.907, band_6_high_mhz=531.743, slope_band_6=0.944251, band_7_low_mhz=398.128, band_7_mid_mhz=470.093, band_7_high_mhz=539.998, slope_band_7=0.944381, band_8_low_mhz=420.904, band_8_mid_mhz=497.05, band_8_high_mhz=570.99, slope_band_8=0.944894, band_9_low_mhz=426.407, band_9_mid_mhz=503.56, band_9_high_mhz=578.479, slope_band_9=0.945024, band_10_low_mhz=439.991, band_10_mid_mhz=519.621, band_10_high_mhz=596.967, slope_band_10=0.94535, band_11_low_mhz=449.237, band_11_mid_mhz=530.549, band_11_high_mhz=609.553, slope_band_11=0.945577, band_12_low_mhz=471.378, band_12_mid_mhz=556.698, band_12_high_mhz=639.696, slope_band_12=0.946137, band_13_low_mhz=478.817, band_13_mid_mhz=565.477, band_13_high_mhz=649.823, slope_band_13=0.94633, band_14_low_mhz=500.207, band_14_mid_mhz=590.708, band_14_high_mhz=678.951, slope_band_14=0.946895, band_15_low_mhz=512.128, band_15_mid_mhz=604.759, band_15_high_mhz=695.186, slope_band_15=0.947215, i_mid_ua=108.47, dac_span_low_pct=15.9912, dac_span_high_pct=15.9589, coverage_kept_pct=100, range_0_mhz=170.08, range_1_mhz=209.103, range_2_mhz=260.802, range_3_mhz=325.962, range_4_mhz=401.394, range_5_mhz=496.942, range_6_mhz=611.898, range_7_mhz=737.555, range_kept=5, range_probes=3, f_search_max_mhz=695.186, f_mid_mhz=497.382, spacing_error_ps=1.84107, power_mw=2.54495, ranges_low=5, ranges_high=5, cpu_range_probes_s=38.6414, cpu_idac_s=8.78401, cpu_reference_s=41.0956, cpu_sweep_512_s=92.9792, cpu_sweep_0_s=24.8097, cpu_sweep_1023_s=26.2308, cpu_s=232.541 |   | 237 |

## ring (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at slow_cold<br>ring_600 met on the schematic: 693.904 MHz (at least 600) at slow_cold (stretch)<br>ring_drift_temp met on the schematic: 5.42553 % (at most 6) at slow_cold<br>ring_supply missed on the schematic: 532.367 ppm/mV (at most 200) at slow_cold | coverage_pct=100, f_max_mhz=693.9, f_min_mhz=362.93, half_band_step_pct=1.32, code_step_max_ppm=311.02, code_step_max_band=5, code_step_max_code=1, band_step_max_pct=5.3425, band_step_min_pct=1.061, slope_min=0.77792, slope_max=0.80071, band_0_low_mhz=362.93, band_0_mid_mhz=418.31, band_0_high_mhz=469.95, slope_band_0=0.80071, band_1_low_mhz=366.78, band_1_mid_mhz=422.75, band_1_high_mhz=474.89, slope_band_1=0.80039, band_2_low_mhz=375.86, band_2_mid_mhz=433.21, band_2_high_mhz=486.54, slope_band_2=0.79958, band_3_low_mhz=381.56, band_3_mid_mhz=439.77, band_3_high_mhz=493.84, slope_band_3=0.79904, band_4_low_mhz=395.05, band_4_mid_mhz=455.29, band_4_high_mhz=511.1, slope_band_4=0.797664, band_5_low_mhz=399.83, band_5_mid_mhz=460.783, band_5_high_mhz=517.202, slope_band_5=0.79715, band_6_low_mhz=412.802, band_6_mid_mhz=475.664, band_6_high_mhz=533.746, slope_band_6=0.795689, band_7_low_mhz=419.417, band_7_mid_mhz=483.242, band_7_high_mhz=542.169, slope_band_7=0.794909, band_8_low_mhz=442, band_8_mid_mhz=509.059, band_8_high_mhz=570.856, slope_band_8=0.792089, band_9_low_mhz=448.955, band_9_mid_mhz=516.995, band_9_high_mhz=579.67, slope_band_9=0.791176, band_10_low_mhz=463.586, band_10_mid_mhz=533.664, band_10_high_mhz=598.182, slope_band_10=0.789198, band_11_low_mhz=473.543, band_11_mid_mhz=544.988, band_11_high_mhz=610.754, slope_band_11=0.78781, band_12_low_mhz=495.639, band_12_mid_mhz=570.066, band_12_high_mhz=638.588, slope_band_12=0.784625, band_13_low_mhz=504.959, band_13_mid_mhz=580.622, band_13_high_mhz=650.3, slope_band_13=0.783243, band_14_low_mhz=526.799, band_14_mid_mhz=605.306, band_14_high_mhz=677.68, slope_band_14=0.77993, band_15_low_mhz=539.773, band_15_mid_mhz=619.936, band_15_high_mhz=693.904, slope_band_15=0.777918, i_mid_ua=130.196, dac_span_low_pct=15.9721, dac_span_high_pct=15.9363, coverage_kept_pct=100, range_0_mhz=195.031, range_1_mhz=237.125, range_2_mhz=290.471, range_3_mhz=354.57, range_4_mhz=424.831, range_5_mhz=508.904, range_6_mhz=603.158, range_7_mhz=696.88, range_kept=5, range_probes=4, f_search_max_mhz=693.904, f_mid_mhz=509.398, spacing_error_ps=1.81277, power_mw=2.10841, ranges_low=5, ranges_high=5, step_f_before_mhz=509.298, step_f_after_mhz=516.944, step_settled_4ns_pct=64.5974, step_settled_pct=97.4847, step_settle_ns=6.3383, step_tau_ns=2.06388, step_slope=0.754752, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=8.01635, restart_settle_ns=12.5578, drift_temp_pct=5.42553, f_m40c_mhz=509.143, drift_m40c_pct=-3.78617, f_27c_mhz=529.179, f_105c_mhz=537.854, drift_105c_pct=1.63936, supply_slope_ppm_per_mv=532.367, supply_ppm_per_mv=532.367, cpu_range_probes_s=37.7009, cpu_idac_s=12.1918, cpu_reference_s=28.2805, cpu_sweep_512_s=46.2904, cpu_sweep_0_s=15.446, cpu_sweep_1023_s=14.537, cpu_step_s=27.1438, cpu_restart_s=25.6569, cpu_drift_s=61.9559, cpu_s=269.203 |   | 274 |
| fast_hot | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_hot<br>ring_600 met on the schematic: 674.263 MHz (at least 600) at fast_hot (stretch)<br>ring_drift_temp missed on the schematic: 6.57052 % (at most 6) at fast_hot<br>ring_supply missed on the schematic: 702.852 ppm/mV (at most 200) at fast_hot | coverage_pct=100, f_max_mhz=674.26, f_min_mhz=355.11, half_band_step_pct=1.081, code_step_max_ppm=396.43, code_step_max_band=12, code_step_max_code=1, band_step_max_pct=5.3808, band_step_min_pct=0.38254, slope_min=0.9782, slope_max=0.99922, band_0_low_mhz=355.11, band_0_mid_mhz=421.7, band_0_high_mhz=486.94, slope_band_0=0.9782, band_1_low_mhz=356.44, band_1_mid_mhz=423.31, band_1_high_mhz=488.79, slope_band_1=0.97833, band_2_low_mhz=364.4, band_2_mid_mhz=432.95, band_2_high_mhz=499.88, slope_band_2=0.97919, band_3_low_mhz=367.44, band_3_mid_mhz=436.63, band_3_high_mhz=504.11, slope_band_3=0.97953, band_4_low_mhz=380.15, band_4_mid_mhz=452.02, band_4_high_mhz=521.86, slope_band_4=0.981079, band_5_low_mhz=381.736, band_5_mid_mhz=453.929, band_5_high_mhz=524.072, slope_band_5=0.981283, band_6_low_mhz=392.504, band_6_mid_mhz=466.944, band_6_high_mhz=539.134, slope_band_6=0.982736, band_7_low_mhz=396.821, band_7_mid_mhz=472.156, band_7_high_mhz=545.178, slope_band_7=0.983347, band_8_low_mhz=417.881, band_8_mid_mhz=497.562, band_8_high_mhz=574.725, slope_band_8=0.986546, band_9_low_mhz=420.992, band_9_mid_mhz=501.31, band_9_high_mhz=579.097, slope_band_9=0.987046, band_10_low_mhz=432.374, band_10_mid_mhz=515.015, band_10_high_mhz=595.11, slope_band_10=0.988931, band_11_low_mhz=438.92, band_11_mid_mhz=522.891, band_11_high_mhz=604.331, slope_band_11=0.990051, band_12_low_mhz=457.679, band_12_mid_mhz=545.432, band_12_high_mhz=630.803, slope_band_12=0.993393, band_13_low_mhz=462.464, band_13_mid_mhz=551.175, band_13_high_mhz=637.566, slope_band_13=0.994274, band_14_low_mhz=480.554, band_14_mid_mhz=572.864, band_14_high_mhz=663.176, slope_band_14=0.997698, band_15_low_mhz=488.372, band_15_mid_mhz=582.226, band_15_high_mhz=674.263, slope_band_15=0.99922, i_mid_ua=102.272, dac_span_low_pct=15.996, dac_span_high_pct=15.9611, coverage_kept_pct=100, range_0_mhz=204.966, range_1_mhz=251.886, range_2_mhz=317.078, range_3_mhz=399.993, range_4_mhz=496.368, range_5_mhz=617.114, range_6_mhz=758.713, range_7_mhz=906.47, range_kept=4, range_probes=4, f_search_max_mhz=758.713, f_mid_mhz=497.293, spacing_error_ps=1.86377, power_mw=2.62435, ranges_low=4, ranges_high=4, step_f_before_mhz=497.304, step_f_after_mhz=506.942, step_settled_4ns_pct=42.5806, step_settled_pct=88.9925, step_settle_ns=8.19735, step_tau_ns=2.66282, step_slope=0.976678, latched_at_start=1, kick_only_runs=0, restart_ok=0, drift_temp_pct=6.57052, f_m40c_mhz=533.952, drift_m40c_pct=0.0784042, f_27c_mhz=533.534, f_105c_mhz=498.896, drift_105c_pct=-6.49212, supply_slope_ppm_per_mv=-702.852, supply_ppm_per_mv=702.852, cpu_range_probes_s=39.8956, cpu_idac_s=8.67882, cpu_reference_s=37.0684, cpu_sweep_512_s=54.4994, cpu_sweep_0_s=19.0936, cpu_sweep_1023_s=19.0526, cpu_step_s=33.2017, cpu_restart_s=27.0495, cpu_drift_s=62.8796, cpu_s=301.419 |   | 307 |
| fast_hot_low | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_hot_low<br>ring_600 met on the schematic: 718.572 MHz (at least 600) at fast_hot_low (stretch)<br>ring_drift_temp met on the schematic: 4.64283 % (at most 6) at fast_hot_low<br>ring_supply missed on the schematic: 479.961 ppm/mV (at most 200) at fast_hot_low | coverage_pct=100, f_max_mhz=718.57, f_min_mhz=384.82, half_band_step_pct=1.1008, code_step_max_ppm=373.9, code_step_max_band=9, code_step_max_code=1, band_step_max_pct=5.3514, band_step_min_pct=0.46658, slope_min=0.91183, slope_max=0.91957, band_0_low_mhz=384.82, band_0_mid_mhz=452.37, band_0_high_mhz=516.67, slope_band_0=0.91183, band_1_low_mhz=386.58, band_1_mid_mhz=454.49, band_1_high_mhz=519.06, slope_band_1=0.91188, band_2_low_mhz=395.27, band_2_mid_mhz=464.86, band_2_high_mhz=530.81, slope_band_2=0.91215, band_3_low_mhz=398.91, band_3_mid_mhz=469.2, band_3_high_mhz=535.73, slope_band_3=0.91227, band_4_low_mhz=412.66, band_4_mid_mhz=485.58, band_4_high_mhz=554.34, slope_band_4=0.912788, band_5_low_mhz=414.982, band_5_mid_mhz=488.348, band_5_high_mhz=557.484, slope_band_5=0.912882, band_6_low_mhz=426.646, band_6_mid_mhz=502.204, band_6_high_mhz=573.27, slope_band_6=0.913381, band_7_low_mhz=431.542, band_7_mid_mhz=508.011, band_7_high_mhz=579.898, slope_band_7=0.913604, band_8_low_mhz=454.521, band_8_mid_mhz=535.197, band_8_high_mhz=611.009, slope_band_8=0.914743, band_9_low_mhz=458.493, band_9_mid_mhz=539.885, band_9_high_mhz=616.388, slope_band_9=0.914954, band_10_low_mhz=471.36, band_10_mid_mhz=555.046, band_10_high_mhz=633.814, slope_band_10=0.915664, band_11_low_mhz=478.703, band_11_mid_mhz=563.683, band_11_high_mhz=643.76, slope_band_11=0.916086, band_12_low_mhz=499.268, band_12_mid_mhz=587.811, band_12_high_mhz=671.623, slope_band_12=0.917324, band_13_low_mhz=505.209, band_13_mid_mhz=594.764, band_13_high_mhz=679.674, slope_band_13=0.917696, band_14_low_mhz=525.31, band_14_mid_mhz=618.236, band_14_high_mhz=706.917, slope_band_14=0.918996, band_15_low_mhz=533.908, band_15_mid_mhz=628.25, band_15_high_mhz=718.572, slope_band_15=0.91957, i_mid_ua=101.154, dac_span_low_pct=15.9946, dac_span_high_pct=15.9593, coverage_kept_pct=100, range_0_mhz=226.371, range_1_mhz=277.848, range_2_mhz=348.39, range_3_mhz=435.998, range_4_mhz=534.031, range_5_mhz=651.54, range_6_mhz=782.577, range_7_mhz=911.825, range_kept=4, range_probes=3, f_search_max_mhz=718.572, f_mid_mhz=534.878, spacing_error_ps=2.01264, power_mw=2.21713, ranges_low=4, ranges_high=4, step_f_before_mhz=534.91, step_f_after_mhz=544.685, step_settled_4ns_pct=43.0163, step_settled_pct=87.556, step_settle_ns=8.15277, step_tau_ns=2.65854, step_slope=0.921884, latched_at_start=1, kick_only_runs=0, restart_ok=0, drift_temp_pct=4.64283, f_m40c_mhz=553.87, drift_m40c_pct=-1.54754, f_27c_mhz=562.576, f_105c_mhz=536.457, drift_105c_pct=-4.64283, supply_slope_ppm_per_mv=-479.961, supply_ppm_per_mv=479.961, cpu_range_probes_s=37.5951, cpu_idac_s=13.5153, cpu_reference_s=32.4753, cpu_sweep_512_s=47.8368, cpu_sweep_0_s=17.4144, cpu_sweep_1023_s=15.5369, cpu_step_s=29.4055, cpu_restart_s=21.0564, cpu_drift_s=69.0461, cpu_s=283.882 |   | 289 |
| slow_cold_bcs | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at slow_cold_bcs<br>ring_600 met on the schematic: 710.042 MHz (at least 600) at slow_cold_bcs (stretch)<br>ring_drift_temp missed on the schematic: 6.9936 % (at most 6) at slow_cold_bcs<br>ring_supply missed on the schematic: 1308.2 ppm/mV (at most 200) at slow_cold_bcs | coverage_pct=100, f_max_mhz=710.04, f_min_mhz=397.02, half_band_step_pct=1.1053, code_step_max_ppm=307.67, code_step_max_band=5, code_step_max_code=1, band_step_max_pct=4.8632, band_step_min_pct=0.79461, slope_min=0.7702, slope_max=0.79119, band_0_low_mhz=397.02, band_0_mid_mhz=456.87, band_0_high_mhz=512.49, slope_band_0=0.79119, band_1_low_mhz=400.17, band_1_mid_mhz=460.5, band_1_high_mhz=516.53, slope_band_1=0.79106, band_2_low_mhz=408.59, band_2_mid_mhz=470.21, band_2_high_mhz=527.35, slope_band_2=0.79062, band_3_low_mhz=413.4, band_3_mid_mhz=475.75, band_3_high_mhz=533.52, slope_band_3=0.79032, band_4_low_mhz=426.63, band_4_mid_mhz=490.95, band_4_high_mhz=550.43, slope_band_4=0.789312, band_5_low_mhz=430.151, band_5_mid_mhz=494.991, band_5_high_mhz=554.918, slope_band_5=0.789002, band_6_low_mhz=442.417, band_6_mid_mhz=509.05, band_6_high_mhz=570.534, slope_band_6=0.787795, band_7_low_mhz=447.751, band_7_mid_mhz=515.156, band_7_high_mhz=577.31, slope_band_7=0.787212, band_8_low_mhz=469.686, band_8_mid_mhz=540.209, band_8_high_mhz=605.081, slope_band_8=0.784479, band_9_low_mhz=475.152, band_9_mid_mhz=546.437, band_9_high_mhz=611.977, slope_band_9=0.783721, band_10_low_mhz=488.756, band_10_mid_mhz=561.919, band_10_high_mhz=629.101, slope_band_10=0.781714, band_11_low_mhz=496.603, band_11_mid_mhz=570.833, band_11_high_mhz=638.953, slope_band_11=0.780484, band_12_low_mhz=516.786, band_12_mid_mhz=593.713, band_12_high_mhz=664.205, slope_band_12=0.777097, band_13_low_mhz=524.089, band_13_mid_mhz=601.975, band_13_high_mhz=673.313, slope_band_13=0.775799, band_14_low_mhz=543.248, band_14_mid_mhz=623.604, band_14_high_mhz=697.128, slope_band_14=0.772232, band_15_low_mhz=553.673, band_15_mid_mhz=635.346, band_15_high_mhz=710.042, slope_band_15=0.7702, i_mid_ua=133.551, dac_span_low_pct=15.9679, dac_span_high_pct=15.9302, coverage_kept_pct=100, range_0_mhz=254.063, range_1_mhz=308.037, range_2_mhz=375.235, range_3_mhz=454.653, range_4_mhz=540.065, range_5_mhz=638.761, range_6_mhz=742.969, range_7_mhz=839.15, range_kept=4, range_probes=3, f_search_max_mhz=710.042, f_mid_mhz=540.47, spacing_error_ps=2.22513, power_mw=2.19341, ranges_low=4, ranges_high=4, step_f_before_mhz=540.319, step_f_after_mhz=548.625, step_settled_4ns_pct=65.6919, step_settled_pct=97.3203, step_settle_ns=6.26479, step_tau_ns=2.0211, step_slope=0.772815, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.85293, restart_settle_ns=14.1039, drift_temp_pct=6.9936, f_m40c_mhz=540.34, drift_m40c_pct=-4.50902, f_27c_mhz=565.854, f_105c_mhz=579.914, drift_105c_pct=2.48458, supply_slope_ppm_per_mv=1308.2, supply_ppm_per_mv=1308.2, cpu_range_probes_s=29.4629, cpu_idac_s=10.0001, cpu_reference_s=28.6963, cpu_sweep_512_s=49.718, cpu_sweep_0_s=21.3048, cpu_sweep_1023_s=19.1017, cpu_step_s=37.8389, cpu_restart_s=24.2363, cpu_drift_s=60.5595, cpu_s=280.919 |   | 286 |
| fast_cold_wcs | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_cold_wcs<br>ring_600 met on the schematic: 695.186 MHz (at least 600) at fast_cold_wcs (stretch)<br>ring_drift_temp missed on the schematic: 10.3956 % (at most 6) at fast_cold_wcs<br>ring_supply missed on the schematic: 461.34 ppm/mV (at most 200) at fast_cold_wcs | coverage_pct=100, f_max_mhz=695.19, f_min_mhz=346.28, half_band_step_pct=1.3153, code_step_max_ppm=360.06, code_step_max_band=10, code_step_max_code=1, band_step_max_pct=5.7345, band_step_min_pct=0.85244, slope_min=0.94338, slope_max=0.94722, band_0_low_mhz=346.28, band_0_mid_mhz=408.63, band_0_high_mhz=469.47, slope_band_0=0.94338, band_1_low_mhz=349.22, band_1_mid_mhz=412.11, band_1_high_mhz=473.47, slope_band_1=0.94343, band_2_low_mhz=357.81, band_2_mid_mhz=422.31, band_2_high_mhz=485.15, slope_band_2=0.94358, band_3_low_mhz=362.66, band_3_mid_mhz=428.06, band_3_high_mhz=491.74, slope_band_3=0.94366, band_4_low_mhz=376.26, band_4_mid_mhz=444.18, band_4_high_mhz=510.25, slope_band_4=0.943926, band_5_low_mhz=379.455, band_5_mid_mhz=447.97, band_5_high_mhz=514.592, slope_band_5=0.94399, band_6_low_mhz=392.061, band_6_mid_mhz=462.907, band_6_high_mhz=531.743, slope_band_6=0.944251, band_7_low_mhz=398.128, band_7_mid_mhz=470.093, band_7_high_mhz=539.998, slope_band_7=0.944381, band_8_low_mhz=420.904, band_8_mid_mhz=497.05, band_8_high_mhz=570.99, slope_band_8=0.944894, band_9_low_mhz=426.407, band_9_mid_mhz=503.56, band_9_high_mhz=578.479, slope_band_9=0.945024, band_10_low_mhz=439.991, band_10_mid_mhz=519.621, band_10_high_mhz=596.967, slope_band_10=0.94535, band_11_low_mhz=449.237, band_11_mid_mhz=530.549, band_11_high_mhz=609.553, slope_band_11=0.945577, band_12_low_mhz=471.378, band_12_mid_mhz=556.698, band_12_high_mhz=639.696, slope_band_12=0.946137, band_13_low_mhz=478.817, band_13_mid_mhz=565.477, band_13_high_mhz=649.823, slope_band_13=0.94633, band_14_low_mhz=500.207, band_14_mid_mhz=590.708, band_14_high_mhz=678.951, slope_band_14=0.946895, band_15_low_mhz=512.128, band_15_mid_mhz=604.759, band_15_high_mhz=695.186, slope_band_15=0.947215, i_mid_ua=108.47, dac_span_low_pct=15.9912, dac_span_high_pct=15.9589, coverage_kept_pct=100, range_0_mhz=170.08, range_1_mhz=209.103, range_2_mhz=260.802, range_3_mhz=325.962, range_4_mhz=401.394, range_5_mhz=496.942, range_6_mhz=611.898, range_7_mhz=737.555, range_kept=5, range_probes=3, f_search_max_mhz=695.186, f_mid_mhz=497.382, spacing_error_ps=1.84107, power_mw=2.54495, ranges_low=5, ranges_high=5, step_f_before_mhz=497.033, step_f_after_mhz=506.32, step_settled_4ns_pct=58.8337, step_settled_pct=95.0873, step_settle_ns=6.56151, step_tau_ns=2.06161, step_slope=0.936146, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.66672, restart_settle_ns=14.6838, drift_temp_pct=10.3956, f_m40c_mhz=497.342, drift_m40c_pct=1.37086, f_27c_mhz=490.616, f_105c_mhz=446.339, drift_105c_pct=-9.02476, supply_slope_ppm_per_mv=-461.34, supply_ppm_per_mv=461.34, cpu_range_probes_s=44.8318, cpu_idac_s=13.7209, cpu_reference_s=49.4183, cpu_sweep_512_s=84.6087, cpu_sweep_0_s=22.4187, cpu_sweep_1023_s=23.811, cpu_step_s=32.828, cpu_restart_s=25.0022, cpu_drift_s=69.3838, cpu_s=366.024 |   | 372 |

## idac (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | idac_dnl_min met on the schematic: -0.206026 LSB (at least -0.5) at slow_cold sample 1; 6 values from -0.20603 to -0.12018<br>idac_dnl_max met on the schematic: 0.198261 LSB (at most 1) at slow_cold sample 2; 6 values from 0.14072 to 0.19826 | iout_per_iref_r0=0.81922..0.82995(sigma 0.00436), iout_per_iref_r1=1.0176..1.0318(sigma 0.00507), iout_per_iref_r2=1.2754..1.292(sigma 0.00625), iout_per_iref_r3=1.6097..1.6245(sigma 0.00549), iout_per_iref_r4=1.9859..2.0034(sigma 0.00723), iout_per_iref_r5=2.4736..2.5037(sigma 0.0113), iout_per_iref_r6=3.0882..3.1314(sigma 0.0169), iout_per_iref_r7=3.8072..3.8613(sigma 0.0192), range_ratio_min=1.2253..1.2329(sigma 0.00287), range_ratio_max=1.2542..1.263(sigma 0.00312), iout_per_iref=1.9859..2.0034(sigma 0.00723), iout_per_iref_ppm_per_mv=-1.8329..3.1087(sigma 1.69), ranges_judged_low=2..3(sigma 0.408), ranges_judged_high=5, headroom_reference_mv=7.838..30.757(sigma 8.01), headroom_reference_cascode_mv=254.22..279.85(sigma 8.83), headroom_offset_mv=15.356..39.984(sigma 8.5), headroom_offset_cascode_mv=289.66..315.21(sigma 8.87), headroom_keep_mv=13.419..37.77(sigma 8.34), headroom_keep_cascode_mv=-4.8401..65.228(sigma 24.9), headroom_segment_mv=10.933..35.492(sigma 8.4), headroom_cascode_mv=-21.134..47.276(sigma 24.6), headroom_segout_stage_mv=149.53..209.71(sigma 21.7), headroom_finout_stage_mv=10.643..46.419(sigma 13.2), headroom_finger_mv=26.042..60.954(sigma 12.9), headroom_lsb_mv=20.832..53.09(sigma 11), headroom_bias_mv=116.41..153.66(sigma 13.9), reference_switch_mv=7.4919..8.1938(sigma 0.278), glitch_447_448_lsb=142.6 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=144.9 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=229.3 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=43.23 (1 of 6 runs), settle_512_514_ns=2.052 (1 of 6 runs), glitch_514_512_lsb=30.23 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=184.6 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r2=-0.206026..-0.122807 (5 of 6 runs), dnl_min_code_r2=15..1012 (5 of 6 runs), dnl_max_r2=0.140725..0.182702 (5 of 6 runs), dnl_max_code_r2=132..841 (5 of 6 runs), inl_max_r2=3.26456..8.42502 (5 of 6 runs), lsb_ppm_r2=311.738..316.574 (5 of 6 runs), span_low_pct_r2=-16.2568..-16.0134 (5 of 6 runs), span_high_pct_r2=15.8453..16.1287 (5 of 6 runs), mid_ua_r2=65.5994..68.4471 (5 of 6 runs), dnl_min_r3=-0.201335..-0.120178, dnl_min_code_r3=15..1012, dnl_max_r3=0.137771..0.198261, dnl_max_code_r3=132..841, inl_max_r3=3.01275..7.88781, lsb_ppm_r3=311.661..316.142, span_low_pct_r3=-16.2346..-16.004, span_high_pct_r3=15.8486..16.1067, mid_ua_r3=81.152..86.3169, dnl_min_r4=-0.196759..-0.116363, dnl_min_code_r4=15..1012, dnl_max_r4=0.135024..0.192035, dnl_max_code_r4=132..841, inl_max_r4=2.77863..7.37861, lsb_ppm_r4=311.569..315.71, span_low_pct_r4=-16.2132..-15.9946, span_high_pct_r4=15.851..16.084, mid_ua_r4=100.348..106.401, dnl_min_r5=-0.192144..-0.113463, dnl_min_code_r5=15..1012, dnl_max_r5=0.132057..0.185398, dnl_max_code_r5=175..841, inl_max_r5=2.63451..6.86388, lsb_ppm_r5=311.408..315.082, span_low_pct_r5=-16.1848..-15.9824, span_high_pct_r5=15.8519..16.0481, mid_ua_r5=125.215..132.511, dnl_min=-0.206026..-0.120178, dnl_min_range=2..3, dnl_max=0.140725..0.198261, dnl_max_range=2..3, power_uw=344.756..363.659, cell_core_lsb=1.3437e-05..4.05023e-05, settle_ns=2.25 (1 of 6 runs), glitch_lsb=229.337 (1 of 6 runs), sweep_cpu_s=42.84..65.1, cpu_s=65.85..125.6 |   | 538 |
| fast_hot | misses | idac_dnl_min missed on the schematic: -0.54106 LSB (at least -0.5) at fast_hot sample 6; 6 values from -0.54106 to -0.15037, 1 outside<br>idac_dnl_max met on the schematic: 0.358785 LSB (at most 1) at fast_hot sample 1; 6 values from 0.092897 to 0.35879 | iout_per_iref_r0=0.82027..0.82794(sigma 0.00328), iout_per_iref_r1=1.0179..1.0299(sigma 0.00401), iout_per_iref_r2=1.2762..1.2906(sigma 0.00479), iout_per_iref_r3=1.6105..1.6232(sigma 0.00464), iout_per_iref_r4=1.9942..2.0036(sigma 0.00375), iout_per_iref_r5=2.4865..2.5036(sigma 0.00633), iout_per_iref_r6=3.1069..3.1266(sigma 0.00829), iout_per_iref_r7=3.8328..3.8535(sigma 0.00754), range_ratio_min=1.2274..1.2348(sigma 0.00269), range_ratio_max=1.2543..1.2617(sigma 0.00258), iout_per_iref=1.9942..2.0036(sigma 0.00375), iout_per_iref_ppm_per_mv=-22.139..-20.348(sigma 0.807), ranges_judged_low=2..3(sigma 0.548), ranges_judged_high=5, headroom_reference_mv=21.045..41.694(sigma 7.29), headroom_reference_cascode_mv=-33.234..-9.742(sigma 8.18), headroom_offset_mv=29.311..52.945(sigma 8.15), headroom_offset_cascode_mv=424.41..447.9(sigma 8.23), headroom_keep_mv=29.091..52.299(sigma 7.96), headroom_keep_cascode_mv=246.38..306.52(sigma 20.9), headroom_segment_mv=26.876..50.427(sigma 8.17), headroom_cascode_mv=212.57..267.26(sigma 19), headroom_segout_stage_mv=-6.097..41.33(sigma 17.3), headroom_finout_stage_mv=-86.721..-62.421(sigma 8.76), headroom_finger_mv=-63.003..-35.364(sigma 10.4), headroom_lsb_mv=-80.059..-58.259(sigma 7.38), headroom_bias_mv=-6.396..-1.99(sigma 1.51), reference_switch_mv=5.1265..5.5369(sigma 0.163), glitch_447_448_lsb=197.7 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=158.6 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=288.2 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=39.77 (1 of 6 runs), settle_512_514_ns=1.685 (1 of 6 runs), glitch_514_512_lsb=38.55 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=204.8 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.405853..-0.108906, dnl_min_code_r3=48..996, dnl_max_r3=0.0891863..0.186061, dnl_max_code_r3=162..1022, inl_max_r3=2.12303..5.85245, lsb_ppm_r3=311.77..315.223, span_low_pct_r3=-16.1893..-15.9866, span_high_pct_r3=15.8807..16.058, mid_ua_r3=80.1458..84.5084, dnl_min_r4=-0.463001..-0.126216, dnl_min_code_r4=48..996, dnl_max_r4=0.0878485..0.254657, dnl_max_code_r4=443..1023, inl_max_r4=1.99314..5.58294, lsb_ppm_r4=311.75..315.027, span_low_pct_r4=-16.1792..-15.9829, span_high_pct_r4=15.8824..16.048, mid_ua_r4=99.2413..104.352, dnl_min_r5=-0.54106..-0.150368, dnl_min_code_r5=48..916, dnl_max_r5=0.0928975..0.358785, dnl_max_code_r5=880..1023, inl_max_r5=1.93799..5.31538, lsb_ppm_r5=311.723..314.813, span_low_pct_r5=-16.1683..-15.9788, span_high_pct_r5=15.8835..16.0371, mid_ua_r5=123.91..130.088, dnl_min=-0.54106..-0.150368, dnl_min_range=5, dnl_max=0.0928975..0.358785, dnl_max_range=5, power_uw=376.623..394.14, cell_core_lsb=0.000254949..0.000393146, settle_ns=2.25 (1 of 6 runs), glitch_lsb=288.237 (1 of 6 runs), sweep_cpu_s=30.11..46.01, cpu_s=48.64..85.46, dnl_min_r2=-0.354209..-0.0962502 (3 of 6 runs), dnl_min_code_r2=48..176 (3 of 6 runs), dnl_max_r2=0.0906177..0.144171 (3 of 6 runs), dnl_max_code_r2=244..831 (3 of 6 runs), inl_max_r2=2.26343..4.03557 (3 of 6 runs), lsb_ppm_r2=311.787..315.428 (3 of 6 runs), span_low_pct_r2=-16.2..-15.9903 (3 of 6 runs), span_high_pct_r2=15.9055..16.0683 (3 of 6 runs), mid_ua_r2=65.1792..67.0508 (3 of 6 runs) |   | 387 |
| fast_hot_low | misses | idac_dnl_min missed on the schematic: -0.557927 LSB (at least -0.5) at fast_hot_low sample 6; 6 values from -0.55793 to -0.15769, 1 outside<br>idac_dnl_max met on the schematic: 0.368673 LSB (at most 1) at fast_hot_low sample 1; 6 values from 0.09372 to 0.36867 | iout_per_iref_r0=0.8204..0.82807(sigma 0.00324), iout_per_iref_r1=1.0181..1.03(sigma 0.00398), iout_per_iref_r2=1.2764..1.2907(sigma 0.00476), iout_per_iref_r3=1.6106..1.6233(sigma 0.00464), iout_per_iref_r4=1.9942..2.0038(sigma 0.0038), iout_per_iref_r5=2.4862..2.5035(sigma 0.00638), iout_per_iref_r6=3.1062..3.126(sigma 0.00835), iout_per_iref_r7=3.8312..3.8521(sigma 0.00759), range_ratio_min=1.2271..1.2347(sigma 0.00272), range_ratio_max=1.2542..1.2616(sigma 0.00256), iout_per_iref=1.9942..2.0038(sigma 0.0038), iout_per_iref_ppm_per_mv=-23.214..-21.163(sigma 0.875), ranges_judged_low=2..3(sigma 0.408), ranges_judged_high=5, headroom_reference_mv=13.35..33.77(sigma 7.21), headroom_reference_cascode_mv=-26.08..-2.777(sigma 8.11), headroom_offset_mv=21.707..44.942(sigma 8.01), headroom_offset_cascode_mv=314.42..337.37(sigma 8.08), headroom_keep_mv=21.361..44.164(sigma 7.83), headroom_keep_cascode_mv=138.45..197.79(sigma 20.7), headroom_segment_mv=19.132..42.272(sigma 8.02), headroom_cascode_mv=105.67..159.85(sigma 18.9), headroom_segout_stage_mv=-7.812..39.284(sigma 17.1), headroom_finout_stage_mv=-87.106..-63.046(sigma 8.66), headroom_finger_mv=-63.94..-36.606(sigma 10.3), headroom_lsb_mv=-80.599..-59.072(sigma 7.28), headroom_bias_mv=-7.056..-2.578(sigma 1.54), reference_switch_mv=5.9027..6.3809(sigma 0.197), glitch_447_448_lsb=168.8 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=133.8 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=242 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=34.75 (1 of 6 runs), settle_512_514_ns=1.675 (1 of 6 runs), glitch_514_512_lsb=30.2 (1 of 6 runs), settle_514_512_ns=2.045 (1 of 6 runs), glitch_512_511_lsb=171.1 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.417887..-0.113501, dnl_min_code_r3=48..996, dnl_max_r3=0.089315..0.190424, dnl_max_code_r3=162..1022, inl_max_r3=2.11934..5.85694, lsb_ppm_r3=311.751..315.195, span_low_pct_r3=-16.188..-15.9858, span_high_pct_r3=15.8793..16.0565, mid_ua_r3=79.2603..83.6273, dnl_min_r4=-0.476896..-0.131935, dnl_min_code_r4=48..996, dnl_max_r4=0.0881167..0.261122, dnl_max_code_r4=879..1023, inl_max_r4=1.99176..5.58891, lsb_ppm_r4=311.726..314.994, span_low_pct_r4=-16.1776..-15.9819, span_high_pct_r4=15.8808..16.0462, mid_ua_r4=98.1361..103.255, dnl_min_r5=-0.557927..-0.157688, dnl_min_code_r5=48..916, dnl_max_r5=0.0937199..0.368673, dnl_max_code_r5=880..1023, inl_max_r5=1.94499..5.32353, lsb_ppm_r5=311.692..314.772, span_low_pct_r5=-16.1664..-15.9775, span_high_pct_r5=15.8816..16.0347, mid_ua_r5=122.515..128.705, dnl_min=-0.557927..-0.157688, dnl_min_range=5, dnl_max=0.0937199..0.368673, dnl_max_range=5, power_uw=336.646..352.537, cell_core_lsb=0.000239062..0.000338722, settle_ns=2.25 (1 of 6 runs), glitch_lsb=242.037 (1 of 6 runs), sweep_cpu_s=31.67..40.31, cpu_s=48.77..77.03, dnl_min_r2=-0.0999195 (1 of 6 runs), dnl_min_code_r2=48 (1 of 6 runs), dnl_max_r2=0.0907221 (1 of 6 runs), dnl_max_code_r2=443 (1 of 6 runs), inl_max_r2=2.25912 (1 of 6 runs), lsb_ppm_r2=315.404 (1 of 6 runs), span_low_pct_r2=-16.1988 (1 of 6 runs), span_high_pct_r2=16.0669 (1 of 6 runs), mid_ua_r2=66.3582 (1 of 6 runs) |   | 353 |
| slow_cold_bcs | holds | idac_dnl_min met on the schematic: -0.254034 LSB (at least -0.5) at slow_cold_bcs sample 3; 6 values from -0.25403 to -0.12271<br>idac_dnl_max met on the schematic: 0.204416 LSB (at most 1) at slow_cold_bcs sample 2; 6 values from 0.14724 to 0.20442 | iout_per_iref_r0=0.82012..0.83019(sigma 0.00404), iout_per_iref_r1=1.0187..1.0321(sigma 0.00472), iout_per_iref_r2=1.2769..1.2925(sigma 0.00578), iout_per_iref_r3=1.6111..1.6249(sigma 0.00512), iout_per_iref_r4=1.9882..2.0046(sigma 0.00652), iout_per_iref_r5=2.4746..2.5042(sigma 0.0107), iout_per_iref_r6=3.0812..3.1278(sigma 0.0178), iout_per_iref_r7=3.7818..3.8498(sigma 0.0232), range_ratio_min=1.2236..1.2306(sigma 0.00253), range_ratio_max=1.2539..1.2624(sigma 0.00299), iout_per_iref=1.9882..2.0046(sigma 0.00652), iout_per_iref_ppm_per_mv=-1.1648..20.446(sigma 8.1), ranges_judged_low=1, ranges_judged_high=4, headroom_reference_mv=5.788..30.775(sigma 8.58), headroom_reference_cascode_mv=253.88..279.59(sigma 8.85), headroom_offset_mv=15.879..40.619(sigma 8.54), headroom_offset_cascode_mv=284.63..310.74(sigma 8.99), headroom_keep_mv=13.65..38.045(sigma 8.36), headroom_keep_cascode_mv=-19.845..46.811(sigma 23.7), headroom_segment_mv=11.13..35.703(sigma 8.39), headroom_cascode_mv=-35.63..29.314(sigma 23.3), headroom_segout_stage_mv=163.32..220.43(sigma 20.6), headroom_finout_stage_mv=17.467..51.502(sigma 12.4), headroom_finger_mv=33.443..66.441(sigma 12.3), headroom_lsb_mv=28.199..58.593(sigma 10.3), headroom_bias_mv=99.782..144.56(sigma 16), reference_switch_mv=9.5755..10.184(sigma 0.253), glitch_447_448_lsb=140.2 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=142.4 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=224.7 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=42.28 (1 of 6 runs), settle_512_514_ns=2.049 (1 of 6 runs), glitch_514_512_lsb=29.44 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=182.4 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r1=-0.20535..-0.122709, dnl_min_code_r1=15..1012, dnl_max_r1=0.14048..0.204416, dnl_max_code_r1=132..841, inl_max_r1=3.23466..8.3709, lsb_ppm_r1=311.693..316.475, span_low_pct_r1=-16.252..-16.0106, span_high_pct_r1=15.844..16.1234, mid_ua_r1=66.1425..70.0126, dnl_min_r2=-0.200561..-0.119948, dnl_min_code_r2=15..1012, dnl_max_r2=0.13762..0.197865, dnl_max_code_r2=132..841, inl_max_r2=2.98882..7.8362, lsb_ppm_r2=311.608..316.047, span_low_pct_r2=-16.2303..-16.001, span_high_pct_r2=15.847..16.1013, mid_ua_r2=83.1929..87.5333, dnl_min_r3=-0.195724..-0.115877, dnl_min_code_r3=15..1012, dnl_max_r3=0.134576..0.191218, dnl_max_code_r3=132..841, inl_max_r3=2.70993..7.30358, lsb_ppm_r3=311.481..315.484, span_low_pct_r3=-16.2036..-15.9898, span_high_pct_r3=15.8489..16.0705, mid_ua_r3=104.284..110.344, dnl_min_r4=-0.254034..-0.111985, dnl_min_code_r4=99..1012, dnl_max_r4=0.140003..0.184831, dnl_max_code_r4=128..841, inl_max_r4=2.79298..6.81004, lsb_ppm_r4=311.255..314.638, span_low_pct_r4=-16.1681..-15.9758, span_high_pct_r4=15.8483..16.0193, mid_ua_r4=128.976..136.042, dnl_min=-0.254034..-0.122709, dnl_min_range=1..4, dnl_max=0.147237..0.204416, dnl_max_range=1..4, power_uw=370.583..389.582, cell_core_lsb=6.06717e-06..6.83371e-05, settle_ns=2.25 (1 of 6 runs), glitch_lsb=224.656 (1 of 6 runs), sweep_cpu_s=45.1..62.87, cpu_s=64.75..110 |   | 515 |
| fast_cold_wcs | holds | idac_dnl_min met on the schematic: -0.203675 LSB (at least -0.5) at fast_cold_wcs sample 1; 6 values from -0.20367 to -0.12001<br>idac_dnl_max met on the schematic: 0.200882 LSB (at most 1) at fast_cold_wcs sample 2; 6 values from 0.13832 to 0.20088 | iout_per_iref_r0=0.81777..0.82907(sigma 0.00481), iout_per_iref_r1=1.0157..1.0309(sigma 0.00544), iout_per_iref_r2=1.2732..1.2911(sigma 0.00674), iout_per_iref_r3=1.6081..1.624(sigma 0.00591), iout_per_iref_r4=1.9834..2.0021(sigma 0.00803), iout_per_iref_r5=2.4714..2.5042(sigma 0.0127), iout_per_iref_r6=3.0897..3.1367(sigma 0.0187), iout_per_iref_r7=3.8206..3.8733(sigma 0.02), range_ratio_min=1.2263..1.2347(sigma 0.00283), range_ratio_max=1.2558..1.264(sigma 0.00302), iout_per_iref=1.9834..2.0021(sigma 0.00803), iout_per_iref_ppm_per_mv=-0.34105..0.2809(sigma 0.21), ranges_judged_low=3, ranges_judged_high=6, headroom_reference_mv=25.881..52.197(sigma 9.06), headroom_reference_cascode_mv=142.13..170.02(sigma 9.57), headroom_offset_mv=31.539..58.518(sigma 9.27), headroom_offset_cascode_mv=493.79..522.28(sigma 9.76), headroom_keep_mv=30.695..57.486(sigma 9.14), headroom_keep_cascode_mv=219.94..296.14(sigma 26.7), headroom_segment_mv=28.325..55.38(sigma 9.3), headroom_cascode_mv=203.83..277.71(sigma 26), headroom_segout_stage_mv=123.96..187.15(sigma 22.9), headroom_finout_stage_mv=-8.421..28.532(sigma 13.7), headroom_finger_mv=17.785..55.194(sigma 13.6), headroom_lsb_mv=2.9124..36.77(sigma 11.7), headroom_bias_mv=105.84..143.89(sigma 14.3), reference_switch_mv=3.3658..3.8733(sigma 0.191), glitch_447_448_lsb=225.2 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=199.7 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=363.3 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=57.02 (1 of 6 runs), settle_512_514_ns=2.039 (1 of 6 runs), glitch_514_512_lsb=48.19 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=258.6 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.203675..-0.120015, dnl_min_code_r3=15..1012, dnl_max_r3=0.138318..0.200882, dnl_max_code_r3=132..841, inl_max_r3=3.28932..8.43967, lsb_ppm_r3=311.927..316.846, span_low_pct_r3=-16.2696..-16.0236, span_high_pct_r3=15.8545..16.1438, mid_ua_r3=67.2855..71.9654, dnl_min_r4=-0.199556..-0.118156, dnl_min_code_r4=15..1012, dnl_max_r4=0.135626..0.194681, dnl_max_code_r4=132..841, inl_max_r4=3.07048..7.93343, lsb_ppm_r4=311.899..316.523, span_low_pct_r4=-16.2526..-16.017, span_high_pct_r4=15.8589..16.1277, mid_ua_r4=83.2022..88.7, dnl_min_r5=-0.195541..-0.115385, dnl_min_code_r5=15..1012, dnl_max_r5=0.132649..0.187967, dnl_max_code_r5=132..841, inl_max_r5=2.84159..7.41223, lsb_ppm_r5=311.866..316.183, span_low_pct_r5=-16.2348..-16.0099, span_high_pct_r5=15.8634..16.1107, mid_ua_r5=103.861..110.512, dnl_min_r6=-0.191596..-0.111241, dnl_min_code_r6=15..1012, dnl_max_r6=0.129595..0.181037, dnl_max_code_r6=175..841, inl_max_r6=2.61285..6.8767, lsb_ppm_r6=311.83..315.838, span_low_pct_r6=-16.2169..-16.0028, span_high_pct_r6=15.8679..16.0934, mid_ua_r6=129.701..138.143, dnl_min=-0.203675..-0.120015, dnl_min_range=3, dnl_max=0.138318..0.200882, dnl_max_range=3, power_uw=382.426..405.794, cell_core_lsb=1.26018e-05..3.12514e-05, settle_ns=2.25 (1 of 6 runs), glitch_lsb=363.288 (1 of 6 runs), sweep_cpu_s=38.64..54.3, cpu_s=59.49..97.76 |   | 461 |

## eye (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | ctle_eye_width met on the schematic: 0.8281 UI (at least 0.4) at slow_cold<br>ctle_eye_height met on the schematic: 644.8 mV (at least 90) at slow_cold | ctle_output_cm_v=0.8324, vtt_v=0.7986, term_power_mw=0.1469, ctle_power_mw=1.367, bias_power_mw=0.1954, ctle_dc_gain_db=0.09463, ctle_peaking_db=7.061, ctle_peak_frequency_ghz=0.8428, ctle_fit_a0=0.9934, ctle_fit_fz_mhz=181.2, ctle_fit_fp1_mhz=792.4, ctle_fit_fp2_mhz=798.5, ctle_fit_error_db=0.5113, width_ui=0.8281, height_mv=644.8, eye_bits=128, input_width_ui=0.7969, input_height_mv=405.1, cpu_s=151.6 |   | 154 |
| fast_hot | holds | ctle_eye_width met on the schematic: 0.875 UI (at least 0.4) at fast_hot<br>ctle_eye_height met on the schematic: 549.3 mV (at least 90) at fast_hot | ctle_output_cm_v=0.79, vtt_v=0.8013, term_power_mw=0.2597, ctle_power_mw=2.749, bias_power_mw=0.3377, ctle_dc_gain_db=-0.3805, ctle_peaking_db=6.796, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9523, ctle_fit_fz_mhz=299.7, ctle_fit_fp1_mhz=1226, ctle_fit_fp2_mhz=1400, ctle_fit_error_db=0.1458, width_ui=0.875, height_mv=549.3, eye_bits=128, input_width_ui=0.7969, input_height_mv=377.2, cpu_s=144.2 |   | 147 |
| fast_hot_low | holds | ctle_eye_width met on the schematic: 0.8594 UI (at least 0.4) at fast_hot_low<br>ctle_eye_height met on the schematic: 518.1 mV (at least 90) at fast_hot_low | ctle_output_cm_v=0.7298, vtt_v=0.7984, term_power_mw=0.175, ctle_power_mw=2.171, bias_power_mw=0.2678, ctle_dc_gain_db=-0.7963, ctle_peaking_db=6.618, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9083, ctle_fit_fz_mhz=299.5, ctle_fit_fp1_mhz=1165, ctle_fit_fp2_mhz=1414, ctle_fit_error_db=0.1116, width_ui=0.8594, height_mv=518.1, eye_bits=128, input_width_ui=0.7969, input_height_mv=376.1, cpu_s=125.7 |   | 128 |
| slow_cold_bcs | holds | ctle_eye_width met on the schematic: 0.8438 UI (at least 0.4) at slow_cold_bcs<br>ctle_eye_height met on the schematic: 557.7 mV (at least 90) at slow_cold_bcs | ctle_output_cm_v=0.8506, vtt_v=0.7984, term_power_mw=0.1786, ctle_power_mw=1.56, bias_power_mw=0.2304, ctle_dc_gain_db=-0.2525, ctle_peaking_db=6.205, ctle_peak_frequency_ghz=1.002, ctle_fit_a0=0.9528, ctle_fit_fz_mhz=244.3, ctle_fit_fp1_mhz=880.7, ctle_fit_fp2_mhz=1010, ctle_fit_error_db=0.556, width_ui=0.8438, height_mv=557.7, eye_bits=128, input_width_ui=0.8125, input_height_mv=375.4, cpu_s=133.7 |   | 136 |
| fast_cold_wcs | holds | ctle_eye_width met on the schematic: 0.8125 UI (at least 0.4) at fast_cold_wcs<br>ctle_eye_height met on the schematic: 689.9 mV (at least 90) at fast_cold_wcs | ctle_output_cm_v=0.8419, vtt_v=0.8012, term_power_mw=0.2182, ctle_power_mw=2.055, bias_power_mw=0.2609, ctle_dc_gain_db=0.6081, ctle_peaking_db=8.318, ctle_peak_frequency_ghz=1.061, ctle_fit_a0=1.063, ctle_fit_fz_mhz=208.5, ctle_fit_fp1_mhz=1054, ctle_fit_fp2_mhz=1061, ctle_fit_error_db=0.2467, width_ui=0.8125, height_mv=689.9, eye_bits=128, input_width_ui=0.7969, input_height_mv=407.1, cpu_s=158.5 |   | 161 |

## slicer (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | slicer_offset met at nominal: 0.3996 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.07581, offset_trimmed_mv=0.3996, cpu_s=43.7 |   | 45 |
| fast_hot | holds | slicer_offset met at nominal: 3.893 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.07605, offset_trimmed_mv=3.893, cpu_s=44.4 |   | 46 |
| fast_hot_low | holds | slicer_offset met at nominal: 0.5683 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.6354, offset_trimmed_mv=0.5683, cpu_s=40.3 |   | 42 |
| slow_cold_bcs | holds | slicer_offset met at nominal: 0.1226 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.2701, offset_trimmed_mv=0.1226, cpu_s=35.3 |   | 37 |
| fast_cold_wcs | holds | slicer_offset met at nominal: 3.073 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.3598, offset_trimmed_mv=3.073, cpu_s=40.6 |   | 42 |

## demux (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold | bit_errors=0, bits_checked=176, input_setup_ps=392.1, input_hold_ps=704.5, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=104.8, decision_delay_min_ps=353.5, decision_delay_max_ps=357.6, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=103.6 |   | 105 |
| fast_hot | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot | bit_errors=0, bits_checked=192, input_setup_ps=440.8, input_hold_ps=712.3, output_setup_ps=1895, output_hold_ps=2049, align_margin_mv=622.2, phase_edge_ps=104.6, decision_delay_min_ps=305.8, decision_delay_max_ps=307.9, clk250_mhz=250, clk125_mhz=125, power_uw=556.2, cpu_s=93 |   | 95 |
| fast_hot_low | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot_low | bit_errors=0, bits_checked=192, input_setup_ps=428.2, input_hold_ps=711.4, output_setup_ps=1875, output_hold_ps=2057, align_margin_mv=563.1, phase_edge_ps=104.4, decision_delay_min_ps=316.9, decision_delay_max_ps=319.4, clk250_mhz=250, clk125_mhz=125, power_uw=446.8, cpu_s=90.9 |   | 93 |
| slow_cold_bcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold_bcs | bit_errors=0, bits_checked=176, input_setup_ps=390, input_hold_ps=706.7, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=103.9, decision_delay_min_ps=355, decision_delay_max_ps=359.1, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=87 |   | 89 |
| fast_cold_wcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_cold_wcs | bit_errors=0, bits_checked=192, input_setup_ps=454.2, input_hold_ps=709.6, output_setup_ps=1901, output_hold_ps=2043, align_margin_mv=621, phase_edge_ps=106.2, decision_delay_min_ps=299.1, decision_delay_max_ps=301.5, clk250_mhz=250, clk125_mhz=125, power_uw=560.1, cpu_s=99 |   | 101 |

## Summary

30 runs, 23 hold, 7 fail or miss, 6129 CPU s in all.

- ring (gauro) at slow_cold: misses, ring_supply missed on the schematic
- ring (gauro) at fast_hot: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- ring (gauro) at fast_hot_low: misses, ring_supply missed on the schematic
- ring (gauro) at slow_cold_bcs: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- ring (gauro) at fast_cold_wcs: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- idac (gauro) at fast_hot: misses, idac_dnl_min missed on the schematic
- idac (gauro) at fast_hot_low: misses, idac_dnl_min missed on the schematic
