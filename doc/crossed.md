# Crossed corners

Written by `tools/crossed_table.py` from the runs of `make crossed CROSSINGS="slow_cold fast_hot fast_hot_low slow_cold_bcs fast_cold_wcs" CROSSED="ring.ring gauro.ring gauro.idac gauro.idac_settle gauro.model gauro.eye gauro.slicer gauro.demux"` on commit d921253, 2026-12-22 01:36 UTC. Each run is `signoff sim crossed/CONFIG.toml BENCH --corner CROSSING -j 1`, and CPU is the user and system time of that whole command. A row with mismatch samples is judged by signoff only with its samples, so in a run with `--samples 0` its limit is applied here to the nominal figure.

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
| slow_cold | holds | ring_band_coverage met: 100 % (at least 100) at slow_cold<br>ring_600 met: 693.001 MHz (at least 600) at slow_cold (stretch) | coverage_pct=100, f_max_mhz=693, f_min_mhz=362.71, half_band_step_pct=1.3208, code_step_max_ppm=310.99, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=5.3651, band_step_min_pct=1.0648, slope_min=0.77507, slope_max=0.80026, band_0_low_mhz=362.71, band_0_mid_mhz=417.97, band_0_high_mhz=469.58, slope_band_0=0.80026, band_1_low_mhz=366.56, band_1_mid_mhz=422.42, band_1_high_mhz=474.54, slope_band_1=0.80003, band_2_low_mhz=375.6, band_2_mid_mhz=432.87, band_2_high_mhz=486.17, slope_band_2=0.79941, band_3_low_mhz=381.26, band_3_mid_mhz=439.4, band_3_high_mhz=493.44, slope_band_3=0.79896, band_4_low_mhz=394.75, band_4_mid_mhz=454.94, band_4_high_mhz=510.72, slope_band_4=0.797736, band_5_low_mhz=399.516, band_5_mid_mhz=460.414, band_5_high_mhz=516.808, slope_band_5=0.797252, band_6_low_mhz=412.44, band_6_mid_mhz=475.256, band_6_high_mhz=533.299, slope_band_6=0.795813, band_7_low_mhz=419.046, band_7_mid_mhz=482.83, band_7_high_mhz=541.709, slope_band_7=0.795013, band_8_low_mhz=441.69, band_8_mid_mhz=508.734, band_8_high_mhz=570.447, slope_band_8=0.791974, band_9_low_mhz=448.444, band_9_mid_mhz=516.441, band_9_high_mhz=578.99, slope_band_9=0.790987, band_10_low_mhz=463.357, band_10_mid_mhz=533.432, band_10_high_mhz=597.811, slope_band_10=0.788694, band_11_low_mhz=473.058, band_11_mid_mhz=544.463, band_11_high_mhz=610.022, slope_band_11=0.787124, band_12_low_mhz=495.417, band_12_mid_mhz=569.825, band_12_high_mhz=638.071, slope_band_12=0.7833, band_13_low_mhz=504.461, band_13_mid_mhz=580.058, band_13_high_mhz=649.379, slope_band_13=0.78168, band_14_low_mhz=526.455, band_14_mid_mhz=604.886, band_14_high_mhz=676.791, slope_band_14=0.777588, band_15_low_mhz=539.509, band_15_mid_mhz=619.582, band_15_high_mhz=693.001, slope_band_15=0.77507, i_mid_ua=130.065, dac_span_low_pct=15.9721, dac_span_high_pct=15.9363, coverage_kept_pct=100, range_0_mhz=194.922, range_1_mhz=236.946, range_2_mhz=290.224, range_3_mhz=354.295, range_4_mhz=424.571, range_5_mhz=508.527, range_6_mhz=602.751, range_7_mhz=696.426, range_kept=5, range_probes=4, f_search_max_mhz=693.001, f_mid_mhz=509.004, spacing_error_ps=1.9395, power_mw=2.10681, ranges_low=5, ranges_high=5, cpu_range_probes_s=43.3025, cpu_idac_s=9.37127, cpu_reference_s=28.7297, cpu_sweep_512_s=43.7152, cpu_sweep_0_s=17.1584, cpu_sweep_1023_s=12.179, cpu_s=154.456 |   | 159 |
| fast_hot | holds | ring_band_coverage met: 100 % (at least 100) at fast_hot<br>ring_600 met: 671.749 MHz (at least 600) at fast_hot (stretch) | coverage_pct=100, f_max_mhz=671.75, f_min_mhz=353.76, half_band_step_pct=1.0796, code_step_max_ppm=395.86, code_step_max_band=12, code_step_max_code=1, band_step_max_pct=5.3986, band_step_min_pct=0.37638, slope_min=0.9785, slope_max=1.0001, band_0_low_mhz=353.76, band_0_mid_mhz=420.14, band_0_high_mhz=485.14, slope_band_0=0.9785, band_1_low_mhz=355.07, band_1_mid_mhz=421.72, band_1_high_mhz=486.96, slope_band_1=0.97868, band_2_low_mhz=362.96, band_2_mid_mhz=431.29, band_2_high_mhz=497.99, slope_band_2=0.97977, band_3_low_mhz=366.04, band_3_mid_mhz=435.02, band_3_high_mhz=502.31, slope_band_3=0.98021, band_4_low_mhz=378.67, band_4_mid_mhz=450.3, band_4_high_mhz=519.98, slope_band_4=0.982048, band_5_low_mhz=380.293, band_5_mid_mhz=452.263, band_5_high_mhz=522.252, slope_band_5=0.982291, band_6_low_mhz=390.926, band_6_mid_mhz=465.109, band_6_high_mhz=537.155, slope_band_6=0.983911, band_7_low_mhz=395.22, band_7_mid_mhz=470.294, band_7_high_mhz=543.179, slope_band_7=0.984579, band_8_low_mhz=416.282, band_8_mid_mhz=495.683, band_8_high_mhz=572.759, slope_band_8=0.987959, band_9_low_mhz=419.362, band_9_mid_mhz=499.391, band_9_high_mhz=577.09, slope_band_9=0.988466, band_10_low_mhz=430.645, band_10_mid_mhz=512.963, band_10_high_mhz=592.967, slope_band_10=0.990349, band_11_low_mhz=436.774, band_11_mid_mhz=520.328, band_11_high_mhz=601.599, slope_band_11=0.991386, band_12_low_mhz=455.792, band_12_mid_mhz=543.147, band_12_high_mhz=628.414, slope_band_12=0.994663, band_13_low_mhz=460.396, band_13_mid_mhz=548.665, band_13_high_mhz=634.914, slope_band_13=0.995468, band_14_low_mhz=478.741, band_14_mid_mhz=570.619, band_14_high_mhz=660.837, slope_band_14=0.998716, band_15_low_mhz=486.454, band_15_mid_mhz=579.835, band_15_high_mhz=671.749, slope_band_15=1.0001, i_mid_ua=101.881, dac_span_low_pct=15.996, dac_span_high_pct=15.9612, coverage_kept_pct=100, range_0_mhz=204.274, range_1_mhz=251.042, range_2_mhz=315.778, range_3_mhz=398.659, range_4_mhz=494.542, range_5_mhz=614.671, range_6_mhz=755.676, range_7_mhz=903.451, range_kept=4, range_probes=4, f_search_max_mhz=755.676, f_mid_mhz=495.441, spacing_error_ps=2.69154, power_mw=2.61775, ranges_low=4, ranges_high=4, cpu_range_probes_s=33.8335, cpu_idac_s=7.43838, cpu_reference_s=24.0722, cpu_sweep_512_s=46.9936, cpu_sweep_0_s=15.4295, cpu_sweep_1023_s=15.2417, cpu_s=143.009 |   | 147 |
| fast_hot_low | holds | ring_band_coverage met: 100 % (at least 100) at fast_hot_low<br>ring_600 met: 716.126 MHz (at least 600) at fast_hot_low (stretch) | coverage_pct=100, f_max_mhz=716.13, f_min_mhz=383.44, half_band_step_pct=1.1005, code_step_max_ppm=375.01, code_step_max_band=9, code_step_max_code=1, band_step_max_pct=5.3803, band_step_min_pct=0.47595, slope_min=0.91238, slope_max=0.92059, band_0_low_mhz=383.44, band_0_mid_mhz=450.79, band_0_high_mhz=514.91, slope_band_0=0.91238, band_1_low_mhz=385.22, band_1_mid_mhz=452.93, band_1_high_mhz=517.35, slope_band_1=0.91256, band_2_low_mhz=393.79, band_2_mid_mhz=463.21, band_2_high_mhz=529.03, slope_band_2=0.91339, band_3_low_mhz=397.41, band_3_mid_mhz=467.56, band_3_high_mhz=533.98, slope_band_3=0.91372, band_4_low_mhz=411.25, band_4_mid_mhz=484.1, band_4_high_mhz=552.82, slope_band_4=0.914899, band_5_low_mhz=413.309, band_5_mid_mhz=486.565, band_5_high_mhz=555.627, slope_band_5=0.915063, band_6_low_mhz=424.957, band_6_mid_mhz=500.442, band_6_high_mhz=571.472, slope_band_6=0.915931, band_7_low_mhz=429.848, band_7_mid_mhz=506.256, band_7_high_mhz=578.119, slope_band_7=0.91627, band_8_low_mhz=452.841, band_8_mid_mhz=533.494, band_8_high_mhz=609.326, slope_band_8=0.917672, band_9_low_mhz=456.693, band_9_mid_mhz=538.042, band_9_high_mhz=614.548, slope_band_9=0.917878, band_10_low_mhz=469.415, band_10_mid_mhz=553.032, band_10_high_mhz=631.778, slope_band_10=0.918506, band_11_low_mhz=476.667, band_11_mid_mhz=561.555, band_11_high_mhz=641.591, slope_band_11=0.91883, band_12_low_mhz=497.319, band_12_mid_mhz=585.744, band_12_high_mhz=669.495, slope_band_12=0.919624, band_13_low_mhz=503.245, band_13_mid_mhz=592.663, band_13_high_mhz=677.493, slope_band_13=0.91982, band_14_low_mhz=523.295, band_14_mid_mhz=615.996, band_14_high_mhz=704.516, slope_band_14=0.920387, band_15_low_mhz=531.92, band_15_mid_mhz=625.999, band_15_high_mhz=716.126, slope_band_15=0.920587, i_mid_ua=100.762, dac_span_low_pct=15.9946, dac_span_high_pct=15.9593, coverage_kept_pct=100, range_0_mhz=225.602, range_1_mhz=276.761, range_2_mhz=347.174, range_3_mhz=434.366, range_4_mhz=532.122, range_5_mhz=649.286, range_6_mhz=780.102, range_7_mhz=909.186, range_kept=4, range_probes=3, f_search_max_mhz=716.126, f_mid_mhz=532.98, spacing_error_ps=1.71849, power_mw=2.21068, ranges_low=4, ranges_high=4, cpu_range_probes_s=30.2592, cpu_idac_s=7.23754, cpu_reference_s=24.673, cpu_sweep_512_s=44.1744, cpu_sweep_0_s=16.0105, cpu_sweep_1023_s=13.2539, cpu_s=135.609 |   | 139 |
| slow_cold_bcs | holds | ring_band_coverage met: 100 % (at least 100) at slow_cold_bcs<br>ring_600 met: 710.176 MHz (at least 600) at slow_cold_bcs (stretch) | coverage_pct=100, f_max_mhz=710.18, f_min_mhz=396.82, half_band_step_pct=1.1048, code_step_max_ppm=308.97, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=4.8892, band_step_min_pct=0.76147, slope_min=0.77214, slope_max=0.79159, band_0_low_mhz=396.82, band_0_mid_mhz=456.66, band_0_high_mhz=512.29, slope_band_0=0.79159, band_1_low_mhz=399.82, band_1_mid_mhz=460.13, band_1_high_mhz=516.15, slope_band_1=0.79136, band_2_low_mhz=408.39, band_2_mid_mhz=470.04, band_2_high_mhz=527.12, slope_band_2=0.79068, band_3_low_mhz=413.14, band_3_mid_mhz=475.53, band_3_high_mhz=533.2, slope_band_3=0.79027, band_4_low_mhz=426.33, band_4_mid_mhz=490.72, band_4_high_mhz=550.03, slope_band_4=0.789042, band_5_low_mhz=429.82, band_5_mid_mhz=494.73, band_5_high_mhz=554.477, slope_band_5=0.788694, band_6_low_mhz=442.08, band_6_mid_mhz=508.803, band_6_high_mhz=570.078, slope_band_6=0.787403, band_7_low_mhz=447.406, band_7_mid_mhz=514.904, band_7_high_mhz=576.842, slope_band_7=0.78681, band_8_low_mhz=469.451, band_8_mid_mhz=540.078, band_8_high_mhz=604.767, slope_band_8=0.784177, band_9_low_mhz=474.884, band_9_mid_mhz=546.263, band_9_high_mhz=611.63, slope_band_9=0.783487, band_10_low_mhz=488.441, band_10_mid_mhz=561.664, band_10_high_mhz=628.724, slope_band_10=0.781703, band_11_low_mhz=496.294, band_11_mid_mhz=570.564, band_11_high_mhz=638.606, slope_band_11=0.780631, band_12_low_mhz=516.672, band_12_mid_mhz=593.586, band_12_high_mhz=664.177, slope_band_12=0.777735, band_13_low_mhz=523.919, band_13_mid_mhz=601.749, band_13_high_mhz=673.248, slope_band_13=0.776668, band_14_low_mhz=543.103, band_14_mid_mhz=623.295, band_14_high_mhz=697.199, slope_band_14=0.773763, band_15_low_mhz=553.525, band_15_mid_mhz=634.963, band_15_high_mhz=710.176, slope_band_15=0.77214, i_mid_ua=133.47, dac_span_low_pct=15.9679, dac_span_high_pct=15.9303, coverage_kept_pct=100, range_0_mhz=253.951, range_1_mhz=307.838, range_2_mhz=375.06, range_3_mhz=454.487, range_4_mhz=539.816, range_5_mhz=638.468, range_6_mhz=742.92, range_7_mhz=838.841, range_kept=4, range_probes=3, f_search_max_mhz=710.176, f_mid_mhz=540.247, spacing_error_ps=2.39505, power_mw=2.19253, ranges_low=4, ranges_high=4, cpu_range_probes_s=30.8141, cpu_idac_s=8.78396, cpu_reference_s=26.7349, cpu_sweep_512_s=37.5724, cpu_sweep_0_s=13.6803, cpu_sweep_1023_s=11.2655, cpu_s=128.851 |   | 133 |
| fast_cold_wcs | holds | ring_band_coverage met: 100 % (at least 100) at fast_cold_wcs<br>ring_600 met: 691.405 MHz (at least 600) at fast_cold_wcs (stretch) | coverage_pct=100, f_max_mhz=691.4, f_min_mhz=344.3, half_band_step_pct=1.3153, code_step_max_ppm=361.15, code_step_max_band=10, code_step_max_code=1, band_step_max_pct=5.7495, band_step_min_pct=0.84997, slope_min=0.94349, slope_max=0.94937, band_0_low_mhz=344.3, band_0_mid_mhz=406.23, band_0_high_mhz=466.79, slope_band_0=0.94349, band_1_low_mhz=347.21, band_1_mid_mhz=409.68, band_1_high_mhz=470.74, slope_band_1=0.94355, band_2_low_mhz=355.93, band_2_mid_mhz=420.06, band_2_high_mhz=482.62, slope_band_2=0.94375, band_3_low_mhz=360.56, band_3_mid_mhz=425.55, band_3_high_mhz=488.92, slope_band_3=0.94386, band_4_low_mhz=374.01, band_4_mid_mhz=441.53, band_4_high_mhz=507.24, slope_band_4=0.944211, band_5_low_mhz=377.485, band_5_mid_mhz=445.66, band_5_high_mhz=511.972, slope_band_5=0.944309, band_6_low_mhz=389.844, band_6_mid_mhz=460.326, band_6_high_mhz=528.81, slope_band_6=0.944678, band_7_low_mhz=395.625, band_7_mid_mhz=467.184, band_7_high_mhz=536.689, slope_band_7=0.944861, band_8_low_mhz=418.29, band_8_mid_mhz=494.045, band_8_high_mhz=567.585, slope_band_8=0.945634, band_9_low_mhz=423.729, band_9_mid_mhz=500.486, band_9_high_mhz=575.001, slope_band_9=0.945831, band_10_low_mhz=437.217, band_10_mid_mhz=516.449, band_10_high_mhz=593.398, slope_band_10=0.946339, band_11_low_mhz=446.523, band_11_mid_mhz=527.457, band_11_high_mhz=606.094, slope_band_11=0.946703, band_12_low_mhz=468.547, band_12_mid_mhz=553.482, band_12_high_mhz=636.15, slope_band_12=0.947603, band_13_low_mhz=475.769, band_13_mid_mhz=562.009, band_13_high_mhz=646.01, slope_band_13=0.947909, band_14_low_mhz=497.272, band_14_mid_mhz=587.377, band_14_high_mhz=675.374, slope_band_14=0.948847, band_15_low_mhz=509.007, band_15_mid_mhz=601.207, band_15_high_mhz=691.405, slope_band_15=0.949374, i_mid_ua=107.793, dac_span_low_pct=15.9912, dac_span_high_pct=15.9591, coverage_kept_pct=100, range_0_mhz=169.061, range_1_mhz=207.844, range_2_mhz=259.236, range_3_mhz=324.165, range_4_mhz=398.996, range_5_mhz=493.965, range_6_mhz=608.253, range_7_mhz=733.454, range_kept=5, range_probes=3, f_search_max_mhz=691.405, f_mid_mhz=494.475, spacing_error_ps=1.69312, power_mw=2.53534, ranges_low=5, ranges_high=5, cpu_range_probes_s=44.3743, cpu_idac_s=12.2985, cpu_reference_s=34.8162, cpu_sweep_512_s=49.8771, cpu_sweep_0_s=16.7723, cpu_sweep_1023_s=18.5785, cpu_s=176.717 |   | 181 |

## ring (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at slow_cold<br>ring_600 met on the schematic: 693.001 MHz (at least 600) at slow_cold (stretch)<br>ring_drift_temp met on the schematic: 5.40118 % (at most 6) at slow_cold<br>ring_supply missed on the schematic: 534.428 ppm/mV (at most 200) at slow_cold | coverage_pct=100, f_max_mhz=693, f_min_mhz=362.71, half_band_step_pct=1.3208, code_step_max_ppm=310.99, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=5.3651, band_step_min_pct=1.0648, slope_min=0.77507, slope_max=0.80026, band_0_low_mhz=362.71, band_0_mid_mhz=417.97, band_0_high_mhz=469.58, slope_band_0=0.80026, band_1_low_mhz=366.56, band_1_mid_mhz=422.42, band_1_high_mhz=474.54, slope_band_1=0.80003, band_2_low_mhz=375.6, band_2_mid_mhz=432.87, band_2_high_mhz=486.17, slope_band_2=0.79941, band_3_low_mhz=381.26, band_3_mid_mhz=439.4, band_3_high_mhz=493.44, slope_band_3=0.79896, band_4_low_mhz=394.75, band_4_mid_mhz=454.94, band_4_high_mhz=510.72, slope_band_4=0.797736, band_5_low_mhz=399.516, band_5_mid_mhz=460.414, band_5_high_mhz=516.808, slope_band_5=0.797252, band_6_low_mhz=412.44, band_6_mid_mhz=475.256, band_6_high_mhz=533.299, slope_band_6=0.795813, band_7_low_mhz=419.046, band_7_mid_mhz=482.83, band_7_high_mhz=541.709, slope_band_7=0.795013, band_8_low_mhz=441.69, band_8_mid_mhz=508.734, band_8_high_mhz=570.447, slope_band_8=0.791974, band_9_low_mhz=448.444, band_9_mid_mhz=516.441, band_9_high_mhz=578.99, slope_band_9=0.790987, band_10_low_mhz=463.357, band_10_mid_mhz=533.432, band_10_high_mhz=597.811, slope_band_10=0.788694, band_11_low_mhz=473.058, band_11_mid_mhz=544.463, band_11_high_mhz=610.022, slope_band_11=0.787124, band_12_low_mhz=495.417, band_12_mid_mhz=569.825, band_12_high_mhz=638.071, slope_band_12=0.7833, band_13_low_mhz=504.461, band_13_mid_mhz=580.058, band_13_high_mhz=649.379, slope_band_13=0.78168, band_14_low_mhz=526.455, band_14_mid_mhz=604.886, band_14_high_mhz=676.791, slope_band_14=0.777588, band_15_low_mhz=539.509, band_15_mid_mhz=619.582, band_15_high_mhz=693.001, slope_band_15=0.77507, i_mid_ua=130.065, dac_span_low_pct=15.9721, dac_span_high_pct=15.9363, coverage_kept_pct=100, range_0_mhz=194.922, range_1_mhz=236.946, range_2_mhz=290.224, range_3_mhz=354.295, range_4_mhz=424.571, range_5_mhz=508.527, range_6_mhz=602.751, range_7_mhz=696.426, range_kept=5, range_probes=4, f_search_max_mhz=693.001, f_mid_mhz=509.004, spacing_error_ps=1.9395, power_mw=2.10681, ranges_low=5, ranges_high=5, step_f_before_mhz=508.519, step_f_after_mhz=516.557, step_settled_4ns_pct=69.1755, step_settled_pct=97.1621, step_settle_ns=6.19177, step_tau_ns=2.01322, step_slope=0.794293, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.98401, restart_settle_ns=12.4333, drift_temp_pct=5.40118, f_m40c_mhz=508.645, drift_m40c_pct=-3.82052, f_27c_mhz=528.849, f_105c_mhz=537.209, drift_105c_pct=1.58067, supply_slope_ppm_per_mv=534.428, supply_ppm_per_mv=534.428, cpu_range_probes_s=45.8382, cpu_idac_s=11.7843, cpu_reference_s=32.6786, cpu_sweep_512_s=44.96, cpu_sweep_0_s=14.3608, cpu_sweep_1023_s=14.1563, cpu_step_s=24.8383, cpu_restart_s=15.7583, cpu_drift_s=43.6567, cpu_s=248.031 |   | 253 |
| fast_hot | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_hot<br>ring_600 met on the schematic: 671.749 MHz (at least 600) at fast_hot (stretch)<br>ring_drift_temp missed on the schematic: 6.5865 % (at most 6) at fast_hot<br>ring_supply missed on the schematic: 702.093 ppm/mV (at most 200) at fast_hot | coverage_pct=100, f_max_mhz=671.75, f_min_mhz=353.76, half_band_step_pct=1.0796, code_step_max_ppm=395.86, code_step_max_band=12, code_step_max_code=1, band_step_max_pct=5.3986, band_step_min_pct=0.37638, slope_min=0.9785, slope_max=1.0001, band_0_low_mhz=353.76, band_0_mid_mhz=420.14, band_0_high_mhz=485.14, slope_band_0=0.9785, band_1_low_mhz=355.07, band_1_mid_mhz=421.72, band_1_high_mhz=486.96, slope_band_1=0.97868, band_2_low_mhz=362.96, band_2_mid_mhz=431.29, band_2_high_mhz=497.99, slope_band_2=0.97977, band_3_low_mhz=366.04, band_3_mid_mhz=435.02, band_3_high_mhz=502.31, slope_band_3=0.98021, band_4_low_mhz=378.67, band_4_mid_mhz=450.3, band_4_high_mhz=519.98, slope_band_4=0.982048, band_5_low_mhz=380.293, band_5_mid_mhz=452.263, band_5_high_mhz=522.252, slope_band_5=0.982291, band_6_low_mhz=390.926, band_6_mid_mhz=465.109, band_6_high_mhz=537.155, slope_band_6=0.983911, band_7_low_mhz=395.22, band_7_mid_mhz=470.294, band_7_high_mhz=543.179, slope_band_7=0.984579, band_8_low_mhz=416.282, band_8_mid_mhz=495.683, band_8_high_mhz=572.759, slope_band_8=0.987959, band_9_low_mhz=419.362, band_9_mid_mhz=499.391, band_9_high_mhz=577.09, slope_band_9=0.988466, band_10_low_mhz=430.645, band_10_mid_mhz=512.963, band_10_high_mhz=592.967, slope_band_10=0.990349, band_11_low_mhz=436.774, band_11_mid_mhz=520.328, band_11_high_mhz=601.599, slope_band_11=0.991386, band_12_low_mhz=455.792, band_12_mid_mhz=543.147, band_12_high_mhz=628.414, slope_band_12=0.994663, band_13_low_mhz=460.396, band_13_mid_mhz=548.665, band_13_high_mhz=634.914, slope_band_13=0.995468, band_14_low_mhz=478.741, band_14_mid_mhz=570.619, band_14_high_mhz=660.837, slope_band_14=0.998716, band_15_low_mhz=486.454, band_15_mid_mhz=579.835, band_15_high_mhz=671.749, slope_band_15=1.0001, i_mid_ua=101.881, dac_span_low_pct=15.996, dac_span_high_pct=15.9612, coverage_kept_pct=100, range_0_mhz=204.274, range_1_mhz=251.042, range_2_mhz=315.778, range_3_mhz=398.659, range_4_mhz=494.542, range_5_mhz=614.671, range_6_mhz=755.676, range_7_mhz=903.451, range_kept=4, range_probes=4, f_search_max_mhz=755.676, f_mid_mhz=495.441, spacing_error_ps=2.69154, power_mw=2.61775, ranges_low=4, ranges_high=4, step_f_before_mhz=495.409, step_f_after_mhz=505.109, step_settled_4ns_pct=41.905, step_settled_pct=88.7106, step_settle_ns=8.2443, step_tau_ns=2.67555, step_slope=0.986673, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.19276, restart_settle_ns=14.8277, drift_temp_pct=6.5865, f_m40c_mhz=532.032, drift_m40c_pct=0.0944062, f_27c_mhz=531.53, f_105c_mhz=497.022, drift_105c_pct=-6.4921, supply_slope_ppm_per_mv=-702.093, supply_ppm_per_mv=702.093, cpu_range_probes_s=34.4507, cpu_idac_s=7.07884, cpu_reference_s=26.3989, cpu_sweep_512_s=45.7828, cpu_sweep_0_s=15.823, cpu_sweep_1023_s=16.8322, cpu_step_s=27.1, cpu_restart_s=16.7527, cpu_drift_s=52.0389, cpu_s=242.258 |   | 246 |
| fast_hot_low | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_hot_low<br>ring_600 met on the schematic: 716.126 MHz (at least 600) at fast_hot_low (stretch)<br>ring_drift_temp met on the schematic: 4.61588 % (at most 6) at fast_hot_low<br>ring_supply missed on the schematic: 480.082 ppm/mV (at most 200) at fast_hot_low | coverage_pct=100, f_max_mhz=716.13, f_min_mhz=383.44, half_band_step_pct=1.1005, code_step_max_ppm=375.01, code_step_max_band=9, code_step_max_code=1, band_step_max_pct=5.3803, band_step_min_pct=0.47595, slope_min=0.91238, slope_max=0.92059, band_0_low_mhz=383.44, band_0_mid_mhz=450.79, band_0_high_mhz=514.91, slope_band_0=0.91238, band_1_low_mhz=385.22, band_1_mid_mhz=452.93, band_1_high_mhz=517.35, slope_band_1=0.91256, band_2_low_mhz=393.79, band_2_mid_mhz=463.21, band_2_high_mhz=529.03, slope_band_2=0.91339, band_3_low_mhz=397.41, band_3_mid_mhz=467.56, band_3_high_mhz=533.98, slope_band_3=0.91372, band_4_low_mhz=411.25, band_4_mid_mhz=484.1, band_4_high_mhz=552.82, slope_band_4=0.914899, band_5_low_mhz=413.309, band_5_mid_mhz=486.565, band_5_high_mhz=555.627, slope_band_5=0.915063, band_6_low_mhz=424.957, band_6_mid_mhz=500.442, band_6_high_mhz=571.472, slope_band_6=0.915931, band_7_low_mhz=429.848, band_7_mid_mhz=506.256, band_7_high_mhz=578.119, slope_band_7=0.91627, band_8_low_mhz=452.841, band_8_mid_mhz=533.494, band_8_high_mhz=609.326, slope_band_8=0.917672, band_9_low_mhz=456.693, band_9_mid_mhz=538.042, band_9_high_mhz=614.548, slope_band_9=0.917878, band_10_low_mhz=469.415, band_10_mid_mhz=553.032, band_10_high_mhz=631.778, slope_band_10=0.918506, band_11_low_mhz=476.667, band_11_mid_mhz=561.555, band_11_high_mhz=641.591, slope_band_11=0.91883, band_12_low_mhz=497.319, band_12_mid_mhz=585.744, band_12_high_mhz=669.495, slope_band_12=0.919624, band_13_low_mhz=503.245, band_13_mid_mhz=592.663, band_13_high_mhz=677.493, slope_band_13=0.91982, band_14_low_mhz=523.295, band_14_mid_mhz=615.996, band_14_high_mhz=704.516, slope_band_14=0.920387, band_15_low_mhz=531.92, band_15_mid_mhz=625.999, band_15_high_mhz=716.126, slope_band_15=0.920587, i_mid_ua=100.762, dac_span_low_pct=15.9946, dac_span_high_pct=15.9593, coverage_kept_pct=100, range_0_mhz=225.602, range_1_mhz=276.761, range_2_mhz=347.174, range_3_mhz=434.366, range_4_mhz=532.122, range_5_mhz=649.286, range_6_mhz=780.102, range_7_mhz=909.186, range_kept=4, range_probes=3, f_search_max_mhz=716.126, f_mid_mhz=532.98, spacing_error_ps=1.71849, power_mw=2.21068, ranges_low=4, ranges_high=4, step_f_before_mhz=532.999, step_f_after_mhz=542.793, step_settled_4ns_pct=42.2341, step_settled_pct=90.587, step_settle_ns=8.59924, step_tau_ns=2.86058, step_slope=0.926896, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.17654, restart_settle_ns=14.3484, drift_temp_pct=4.61588, f_m40c_mhz=551.996, drift_m40c_pct=-1.52692, f_27c_mhz=560.555, f_105c_mhz=534.681, drift_105c_pct=-4.61588, supply_slope_ppm_per_mv=-480.082, supply_ppm_per_mv=480.082, cpu_range_probes_s=27.8677, cpu_idac_s=7.06487, cpu_reference_s=29.0917, cpu_sweep_512_s=41.5786, cpu_sweep_0_s=15.2921, cpu_sweep_1023_s=13.6718, cpu_step_s=26.2806, cpu_restart_s=17.5223, cpu_drift_s=47.3433, cpu_s=225.713 |   | 230 |
| slow_cold_bcs | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at slow_cold_bcs<br>ring_600 met on the schematic: 710.176 MHz (at least 600) at slow_cold_bcs (stretch)<br>ring_drift_temp missed on the schematic: 6.96576 % (at most 6) at slow_cold_bcs<br>ring_supply missed on the schematic: 1307.23 ppm/mV (at most 200) at slow_cold_bcs | coverage_pct=100, f_max_mhz=710.18, f_min_mhz=396.82, half_band_step_pct=1.1048, code_step_max_ppm=308.97, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=4.8892, band_step_min_pct=0.76147, slope_min=0.77214, slope_max=0.79159, band_0_low_mhz=396.82, band_0_mid_mhz=456.66, band_0_high_mhz=512.29, slope_band_0=0.79159, band_1_low_mhz=399.82, band_1_mid_mhz=460.13, band_1_high_mhz=516.15, slope_band_1=0.79136, band_2_low_mhz=408.39, band_2_mid_mhz=470.04, band_2_high_mhz=527.12, slope_band_2=0.79068, band_3_low_mhz=413.14, band_3_mid_mhz=475.53, band_3_high_mhz=533.2, slope_band_3=0.79027, band_4_low_mhz=426.33, band_4_mid_mhz=490.72, band_4_high_mhz=550.03, slope_band_4=0.789042, band_5_low_mhz=429.82, band_5_mid_mhz=494.73, band_5_high_mhz=554.477, slope_band_5=0.788694, band_6_low_mhz=442.08, band_6_mid_mhz=508.803, band_6_high_mhz=570.078, slope_band_6=0.787403, band_7_low_mhz=447.406, band_7_mid_mhz=514.904, band_7_high_mhz=576.842, slope_band_7=0.78681, band_8_low_mhz=469.451, band_8_mid_mhz=540.078, band_8_high_mhz=604.767, slope_band_8=0.784177, band_9_low_mhz=474.884, band_9_mid_mhz=546.263, band_9_high_mhz=611.63, slope_band_9=0.783487, band_10_low_mhz=488.441, band_10_mid_mhz=561.664, band_10_high_mhz=628.724, slope_band_10=0.781703, band_11_low_mhz=496.294, band_11_mid_mhz=570.564, band_11_high_mhz=638.606, slope_band_11=0.780631, band_12_low_mhz=516.672, band_12_mid_mhz=593.586, band_12_high_mhz=664.177, slope_band_12=0.777735, band_13_low_mhz=523.919, band_13_mid_mhz=601.749, band_13_high_mhz=673.248, slope_band_13=0.776668, band_14_low_mhz=543.103, band_14_mid_mhz=623.295, band_14_high_mhz=697.199, slope_band_14=0.773763, band_15_low_mhz=553.525, band_15_mid_mhz=634.963, band_15_high_mhz=710.176, slope_band_15=0.77214, i_mid_ua=133.47, dac_span_low_pct=15.9679, dac_span_high_pct=15.9303, coverage_kept_pct=100, range_0_mhz=253.951, range_1_mhz=307.838, range_2_mhz=375.06, range_3_mhz=454.487, range_4_mhz=539.816, range_5_mhz=638.468, range_6_mhz=742.92, range_7_mhz=838.841, range_kept=4, range_probes=3, f_search_max_mhz=710.176, f_mid_mhz=540.247, spacing_error_ps=2.39505, power_mw=2.19253, ranges_low=4, ranges_high=4, step_f_before_mhz=540.051, step_f_after_mhz=548.382, step_settled_4ns_pct=66.2818, step_settled_pct=94.6473, step_settle_ns=6.10372, step_tau_ns=1.94598, step_slope=0.775489, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.7857, restart_settle_ns=12.0021, drift_temp_pct=6.96576, f_m40c_mhz=540.1, drift_m40c_pct=-4.51209, f_27c_mhz=565.621, f_105c_mhz=579.499, drift_105c_pct=2.45367, supply_slope_ppm_per_mv=1307.23, supply_ppm_per_mv=1307.23, cpu_range_probes_s=33.1239, cpu_idac_s=8.21052, cpu_reference_s=25.1317, cpu_sweep_512_s=39.0938, cpu_sweep_0_s=12.4027, cpu_sweep_1023_s=13.2703, cpu_step_s=22.9353, cpu_restart_s=19.2331, cpu_drift_s=42.1976, cpu_s=215.599 |   | 220 |
| fast_cold_wcs | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_cold_wcs<br>ring_600 met on the schematic: 691.405 MHz (at least 600) at fast_cold_wcs (stretch)<br>ring_drift_temp missed on the schematic: 10.397 % (at most 6) at fast_cold_wcs<br>ring_supply missed on the schematic: 464.799 ppm/mV (at most 200) at fast_cold_wcs | coverage_pct=100, f_max_mhz=691.4, f_min_mhz=344.3, half_band_step_pct=1.3153, code_step_max_ppm=361.15, code_step_max_band=10, code_step_max_code=1, band_step_max_pct=5.7495, band_step_min_pct=0.84997, slope_min=0.94349, slope_max=0.94937, band_0_low_mhz=344.3, band_0_mid_mhz=406.23, band_0_high_mhz=466.79, slope_band_0=0.94349, band_1_low_mhz=347.21, band_1_mid_mhz=409.68, band_1_high_mhz=470.74, slope_band_1=0.94355, band_2_low_mhz=355.93, band_2_mid_mhz=420.06, band_2_high_mhz=482.62, slope_band_2=0.94375, band_3_low_mhz=360.56, band_3_mid_mhz=425.55, band_3_high_mhz=488.92, slope_band_3=0.94386, band_4_low_mhz=374.01, band_4_mid_mhz=441.53, band_4_high_mhz=507.24, slope_band_4=0.944211, band_5_low_mhz=377.485, band_5_mid_mhz=445.66, band_5_high_mhz=511.972, slope_band_5=0.944309, band_6_low_mhz=389.844, band_6_mid_mhz=460.326, band_6_high_mhz=528.81, slope_band_6=0.944678, band_7_low_mhz=395.625, band_7_mid_mhz=467.184, band_7_high_mhz=536.689, slope_band_7=0.944861, band_8_low_mhz=418.29, band_8_mid_mhz=494.045, band_8_high_mhz=567.585, slope_band_8=0.945634, band_9_low_mhz=423.729, band_9_mid_mhz=500.486, band_9_high_mhz=575.001, slope_band_9=0.945831, band_10_low_mhz=437.217, band_10_mid_mhz=516.449, band_10_high_mhz=593.398, slope_band_10=0.946339, band_11_low_mhz=446.523, band_11_mid_mhz=527.457, band_11_high_mhz=606.094, slope_band_11=0.946703, band_12_low_mhz=468.547, band_12_mid_mhz=553.482, band_12_high_mhz=636.15, slope_band_12=0.947603, band_13_low_mhz=475.769, band_13_mid_mhz=562.009, band_13_high_mhz=646.01, slope_band_13=0.947909, band_14_low_mhz=497.272, band_14_mid_mhz=587.377, band_14_high_mhz=675.374, slope_band_14=0.948847, band_15_low_mhz=509.007, band_15_mid_mhz=601.207, band_15_high_mhz=691.405, slope_band_15=0.949374, i_mid_ua=107.793, dac_span_low_pct=15.9912, dac_span_high_pct=15.9591, coverage_kept_pct=100, range_0_mhz=169.061, range_1_mhz=207.844, range_2_mhz=259.236, range_3_mhz=324.165, range_4_mhz=398.996, range_5_mhz=493.965, range_6_mhz=608.253, range_7_mhz=733.454, range_kept=5, range_probes=3, f_search_max_mhz=691.405, f_mid_mhz=494.475, spacing_error_ps=1.69312, power_mw=2.53534, ranges_low=5, ranges_high=5, step_f_before_mhz=494.28, step_f_after_mhz=503.374, step_settled_4ns_pct=60.8447, step_settled_pct=95.7423, step_settle_ns=6.62454, step_tau_ns=2.03881, step_slope=0.921978, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.68864, restart_settle_ns=12.4953, drift_temp_pct=10.397, f_m40c_mhz=494.352, drift_m40c_pct=1.38708, f_27c_mhz=487.589, f_105c_mhz=443.658, drift_105c_pct=-9.00991, supply_slope_ppm_per_mv=-464.799, supply_ppm_per_mv=464.799, cpu_range_probes_s=46.0702, cpu_idac_s=11.5795, cpu_reference_s=35.686, cpu_sweep_512_s=54.34, cpu_sweep_0_s=16.8053, cpu_sweep_1023_s=16.7235, cpu_step_s=24.7215, cpu_restart_s=16.1517, cpu_drift_s=44.6436, cpu_s=266.721 |   | 272 |

## idac (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | idac_dnl_min met on the schematic: -0.206194 LSB (at least -0.5) at slow_cold sample 1; 6 values from -0.20619 to -0.11996<br>idac_dnl_max met on the schematic: 0.197998 LSB (at most 1) at slow_cold sample 2; 6 values from 0.14059 to 0.198 | iout_per_iref_r0=0.81851..0.82922(sigma 0.00436), iout_per_iref_r1=1.0166..1.0308(sigma 0.00506), iout_per_iref_r2=1.2742..1.2908(sigma 0.00624), iout_per_iref_r3=1.6081..1.623(sigma 0.00548), iout_per_iref_r4=1.9839..2.0014(sigma 0.00721), iout_per_iref_r5=2.4711..2.5011(sigma 0.0113), iout_per_iref_r6=3.085..3.1281(sigma 0.0169), iout_per_iref_r7=3.8032..3.8572(sigma 0.0192), range_ratio_min=1.2253..1.2328(sigma 0.00287), range_ratio_max=1.2542..1.2629(sigma 0.00312), iout_per_iref=1.9839..2.0014(sigma 0.00721), iout_per_iref_ppm_per_mv=-1.6588..3.1256(sigma 1.65), ranges_judged_low=2..3(sigma 0.408), ranges_judged_high=5, headroom_reference_mv=7.755..30.675(sigma 8.01), headroom_reference_cascode_mv=254.3..279.94(sigma 8.83), headroom_offset_mv=15.336..39.963(sigma 8.5), headroom_offset_cascode_mv=289.84..315.38(sigma 8.87), headroom_keep_mv=13.4..37.75(sigma 8.34), headroom_keep_cascode_mv=-4.7048..65.352(sigma 24.9), headroom_segment_mv=10.914..35.472(sigma 8.4), headroom_cascode_mv=-20.99..47.413(sigma 24.6), headroom_segout_stage_mv=149.58..209.75(sigma 21.7), headroom_finout_stage_mv=10.681..46.451(sigma 13.1), headroom_finger_mv=26.081..60.982(sigma 12.9), headroom_lsb_mv=20.86..53.112(sigma 11), headroom_bias_mv=116.49..153.62(sigma 13.9), reference_switch_mv=7.4904..8.1921(sigma 0.278), glitch_447_448_lsb=142.8 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=146.7 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=218.8 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=43.25 (1 of 6 runs), settle_512_514_ns=2.061 (1 of 6 runs), glitch_514_512_lsb=29.72 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=185.6 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r2=-0.206194..-0.122905 (5 of 6 runs), dnl_min_code_r2=15..1012 (5 of 6 runs), dnl_max_r2=0.140587..0.18214 (5 of 6 runs), dnl_max_code_r2=132..841 (5 of 6 runs), inl_max_r2=3.26558..8.42708 (5 of 6 runs), lsb_ppm_r2=311.738..316.576 (5 of 6 runs), span_low_pct_r2=-16.2569..-16.0134 (5 of 6 runs), span_high_pct_r2=15.8452..16.1288 (5 of 6 runs), mid_ua_r2=65.5389..68.3839 (5 of 6 runs), dnl_min_r3=-0.201596..-0.119963, dnl_min_code_r3=15..1012, dnl_max_r3=0.137933..0.197998, dnl_max_code_r3=132..841, inl_max_r3=3.01355..7.89106, lsb_ppm_r3=311.661..316.144, span_low_pct_r3=-16.2347..-16.004, span_high_pct_r3=15.8485..16.1068, mid_ua_r3=81.0757..86.2348, dnl_min_r4=-0.19733..-0.116026, dnl_min_code_r4=15..1012, dnl_max_r4=0.134934..0.192068, dnl_max_code_r4=132..841, inl_max_r4=2.78019..7.38128, lsb_ppm_r4=311.569..315.713, span_low_pct_r4=-16.2133..-15.9947, span_high_pct_r4=15.851..16.0841, mid_ua_r4=100.251..106.297, dnl_min_r5=-0.192317..-0.113813, dnl_min_code_r5=15..1012, dnl_max_r5=0.131887..0.185189, dnl_max_code_r5=175..841, inl_max_r5=2.63381..6.86585, lsb_ppm_r5=311.41..315.086, span_low_pct_r5=-16.185..-15.9824, span_high_pct_r5=15.852..16.0484, mid_ua_r5=125.09..132.378, dnl_min=-0.206194..-0.119963, dnl_min_range=2..3, dnl_max=0.140587..0.197998, dnl_max_range=2..3, power_uw=344.475..363.36, cell_core_lsb=0.000943041..0.00353344, settle_ns=2.25 (1 of 6 runs), glitch_lsb=218.816 (1 of 6 runs), sweep_cpu_s=42.88..66.31, cpu_s=97.74..140.7 |   | 705 |
| fast_hot | misses | idac_dnl_min missed on the schematic: -0.539819 LSB (at least -0.5) at fast_hot sample 6; 6 values from -0.53982 to -0.14978, 1 outside<br>idac_dnl_max met on the schematic: 0.356751 LSB (at most 1) at fast_hot sample 1; 6 values from 0.092629 to 0.35675 | iout_per_iref_r0=0.8175..0.82509(sigma 0.00327), iout_per_iref_r1=1.0143..1.0262(sigma 0.004), iout_per_iref_r2=1.2715..1.2859(sigma 0.00478), iout_per_iref_r3=1.6044..1.6172(sigma 0.00461), iout_per_iref_r4=1.9866..1.9958(sigma 0.00367), iout_per_iref_r5=2.4768..2.4936(sigma 0.00622), iout_per_iref_r6=3.0945..3.1138(sigma 0.00818), iout_per_iref_r7=3.8173..3.8378(sigma 0.00747), range_ratio_min=1.2272..1.2347(sigma 0.00268), range_ratio_max=1.2542..1.2616(sigma 0.00257), iout_per_iref=1.9866..1.9958(sigma 0.00367), iout_per_iref_ppm_per_mv=-21.663..-19.845(sigma 0.828), ranges_judged_low=2..3(sigma 0.516), ranges_judged_high=5, headroom_reference_mv=20.642..41.313(sigma 7.3), headroom_reference_cascode_mv=-32.828..-9.318(sigma 8.18), headroom_offset_mv=29.194..52.824(sigma 8.15), headroom_offset_cascode_mv=425.28..448.8(sigma 8.24), headroom_keep_mv=28.975..52.179(sigma 7.96), headroom_keep_cascode_mv=247.09..307.21(sigma 20.9), headroom_segment_mv=26.761..50.308(sigma 8.17), headroom_cascode_mv=213.33..268.02(sigma 19), headroom_segout_stage_mv=-5.858..41.542(sigma 17.3), headroom_finout_stage_mv=-86.562..-62.258(sigma 8.76), headroom_finger_mv=-62.858..-35.249(sigma 10.4), headroom_lsb_mv=-79.947..-58.141(sigma 7.38), headroom_bias_mv=-6.549..-2.144(sigma 1.51), reference_switch_mv=5.1235..5.5335(sigma 0.162), glitch_447_448_lsb=193.4 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=163.5 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=274.3 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=40.72 (1 of 6 runs), settle_512_514_ns=2.25 (1 of 6 runs), glitch_514_512_lsb=38.27 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=215 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.405197..-0.10836, dnl_min_code_r3=48..996, dnl_max_r3=0.0892825..0.18539, dnl_max_code_r3=162..1022, inl_max_r3=2.12492..5.85712, lsb_ppm_r3=311.77..315.226, span_low_pct_r3=-16.1895..-15.9867, span_high_pct_r3=15.8807..16.0582, mid_ua_r3=79.8505..84.1928, dnl_min_r4=-0.462004..-0.126, dnl_min_code_r4=48..996, dnl_max_r4=0.087918..0.253121, dnl_max_code_r4=443..1023, inl_max_r4=1.99566..5.58796, lsb_ppm_r4=311.75..315.03, span_low_pct_r4=-16.1794..-15.983, span_high_pct_r4=15.8823..16.0482, mid_ua_r4=98.8669..103.953, dnl_min_r5=-0.539819..-0.149777, dnl_min_code_r5=48..916, dnl_max_r5=0.0926294..0.356751, dnl_max_code_r5=880..1023, inl_max_r5=1.93873..5.31996, lsb_ppm_r5=311.723..314.817, span_low_pct_r5=-16.1685..-15.9789, span_high_pct_r5=15.8835..16.0372, mid_ua_r5=123.431..129.579, dnl_min=-0.539819..-0.149777, dnl_min_range=5, dnl_max=0.0926294..0.356751, dnl_max_range=5, power_uw=375.444..392.892, cell_core_lsb=0.000635921..0.00180139, settle_ns=2.25 (1 of 6 runs), glitch_lsb=274.251 (1 of 6 runs), sweep_cpu_s=22.96..32.59, cpu_s=62.07..77.6, dnl_min_r2=-0.283409..-0.0961951 (2 of 6 runs), dnl_min_code_r2=48..176 (2 of 6 runs), dnl_max_r2=0.0905072..0.144083 (2 of 6 runs), dnl_max_code_r2=443..831 (2 of 6 runs), inl_max_r2=2.26525..4.03744 (2 of 6 runs), lsb_ppm_r2=311.787..315.431 (2 of 6 runs), span_low_pct_r2=-16.2002..-15.9904 (2 of 6 runs), span_high_pct_r2=15.9054..16.0684 (2 of 6 runs), mid_ua_r2=65.1399..66.8069 (2 of 6 runs) |   | 419 |
| fast_hot_low | misses | idac_dnl_min missed on the schematic: -0.556691 LSB (at least -0.5) at fast_hot_low sample 6; 6 values from -0.55669 to -0.15669, 1 outside<br>idac_dnl_max met on the schematic: 0.366382 LSB (at most 1) at fast_hot_low sample 1; 6 values from 0.093534 to 0.36638 | iout_per_iref_r0=0.81757..0.82517(sigma 0.00323), iout_per_iref_r1=1.0144..1.0263(sigma 0.00397), iout_per_iref_r2=1.2717..1.2859(sigma 0.00475), iout_per_iref_r3=1.6045..1.6171(sigma 0.0046), iout_per_iref_r4=1.9865..1.9958(sigma 0.00372), iout_per_iref_r5=2.4764..2.4934(sigma 0.00628), iout_per_iref_r6=3.0936..3.1131(sigma 0.00824), iout_per_iref_r7=3.8156..3.8362(sigma 0.00752), range_ratio_min=1.227..1.2346(sigma 0.00273), range_ratio_max=1.2541..1.2615(sigma 0.00256), iout_per_iref=1.9865..1.9958(sigma 0.00372), iout_per_iref_ppm_per_mv=-22.751..-20.683(sigma 0.883), ranges_judged_low=2..3(sigma 0.408), ranges_judged_high=5, headroom_reference_mv=12.948..33.387(sigma 7.22), headroom_reference_cascode_mv=-25.673..-2.353(sigma 8.11), headroom_offset_mv=21.598..44.829(sigma 8.01), headroom_offset_cascode_mv=315.29..338.26(sigma 8.08), headroom_keep_mv=21.252..44.052(sigma 7.83), headroom_keep_cascode_mv=139.15..198.46(sigma 20.7), headroom_segment_mv=19.025..42.161(sigma 8.01), headroom_cascode_mv=106.42..160.6(sigma 18.9), headroom_segout_stage_mv=-7.569..39.502(sigma 17.1), headroom_finout_stage_mv=-86.945..-62.879(sigma 8.66), headroom_finger_mv=-63.791..-36.487(sigma 10.3), headroom_lsb_mv=-80.486..-58.952(sigma 7.28), headroom_bias_mv=-7.211..-2.733(sigma 1.54), reference_switch_mv=5.8982..6.376(sigma 0.197), glitch_447_448_lsb=166.6 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=137.8 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=230.3 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=35.87 (1 of 6 runs), settle_512_514_ns=2.25 (1 of 6 runs), glitch_514_512_lsb=29.89 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=179.4 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.417087..-0.113124, dnl_min_code_r3=48..996, dnl_max_r3=0.0894255..0.189402, dnl_max_code_r3=162..1022, inl_max_r3=2.1216..5.86191, lsb_ppm_r3=311.752..315.198, span_low_pct_r3=-16.1881..-15.9859, span_high_pct_r3=15.8793..16.0566, mid_ua_r3=78.9638..83.3104, dnl_min_r4=-0.475941..-0.131808, dnl_min_code_r4=48..996, dnl_max_r4=0.0878879..0.260289, dnl_max_code_r4=459..1023, inl_max_r4=1.99298..5.59377, lsb_ppm_r4=311.727..314.997, span_low_pct_r4=-16.1778..-15.982, span_high_pct_r4=15.8807..16.0464, mid_ua_r4=97.7607..102.855, dnl_min_r5=-0.556691..-0.156687, dnl_min_code_r5=48..916, dnl_max_r5=0.0935335..0.366382, dnl_max_code_r5=880..1023, inl_max_r5=1.94656..5.32804, lsb_ppm_r5=311.692..314.775, span_low_pct_r5=-16.1666..-15.9776, span_high_pct_r5=15.8815..16.0349, mid_ua_r5=122.036..128.195, dnl_min=-0.556691..-0.156687, dnl_min_range=5, dnl_max=0.0935335..0.366382, dnl_max_range=5, power_uw=335.578..351.405, cell_core_lsb=0.000445632..0.00117701, settle_ns=2.25 (1 of 6 runs), glitch_lsb=230.311 (1 of 6 runs), sweep_cpu_s=24.89..32.54, cpu_s=63.07..84.6, dnl_min_r2=-0.10003 (1 of 6 runs), dnl_min_code_r2=48 (1 of 6 runs), dnl_max_r2=0.090782 (1 of 6 runs), dnl_max_code_r2=443 (1 of 6 runs), inl_max_r2=2.26107 (1 of 6 runs), lsb_ppm_r2=315.407 (1 of 6 runs), span_low_pct_r2=-16.199 (1 of 6 runs), span_high_pct_r2=16.0671 (1 of 6 runs), mid_ua_r2=66.1131 (1 of 6 runs) |   | 434 |
| slow_cold_bcs | holds | idac_dnl_min met on the schematic: -0.25265 LSB (at least -0.5) at slow_cold_bcs sample 3; 6 values from -0.25265 to -0.12272<br>idac_dnl_max met on the schematic: 0.204412 LSB (at most 1) at slow_cold_bcs sample 2; 6 values from 0.14674 to 0.20441 | iout_per_iref_r0=0.81968..0.82974(sigma 0.00404), iout_per_iref_r1=1.0181..1.0315(sigma 0.00472), iout_per_iref_r2=1.2761..1.2917(sigma 0.00578), iout_per_iref_r3=1.6101..1.624(sigma 0.00512), iout_per_iref_r4=1.987..2.0034(sigma 0.00651), iout_per_iref_r5=2.4731..2.5026(sigma 0.0107), iout_per_iref_r6=3.0792..3.1258(sigma 0.0177), iout_per_iref_r7=3.7793..3.8472(sigma 0.0232), range_ratio_min=1.2236..1.2306(sigma 0.00253), range_ratio_max=1.2539..1.2624(sigma 0.00299), iout_per_iref=1.987..2.0034(sigma 0.00651), iout_per_iref_ppm_per_mv=-1.1571..20.467(sigma 8.08), ranges_judged_low=1, ranges_judged_high=4, headroom_reference_mv=5.738..30.725(sigma 8.58), headroom_reference_cascode_mv=253.94..279.64(sigma 8.85), headroom_offset_mv=15.867..40.605(sigma 8.54), headroom_offset_cascode_mv=284.74..310.84(sigma 8.99), headroom_keep_mv=13.639..38.033(sigma 8.36), headroom_keep_cascode_mv=-19.767..46.882(sigma 23.7), headroom_segment_mv=11.119..35.693(sigma 8.39), headroom_cascode_mv=-35.548..29.395(sigma 23.3), headroom_segout_stage_mv=163.36..220.46(sigma 20.6), headroom_finout_stage_mv=17.493..51.523(sigma 12.3), headroom_finger_mv=33.465..66.459(sigma 12.3), headroom_lsb_mv=28.218..58.608(sigma 10.3), headroom_bias_mv=99.826..144.6(sigma 16), reference_switch_mv=9.5743..10.182(sigma 0.253), glitch_447_448_lsb=140.5 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=144.1 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=215.3 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=42.33 (1 of 6 runs), settle_512_514_ns=2.058 (1 of 6 runs), glitch_514_512_lsb=29.15 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=182.7 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r1=-0.205188..-0.122719, dnl_min_code_r1=15..1012, dnl_max_r1=0.140611..0.204412, dnl_max_code_r1=132..841, inl_max_r1=3.23485..8.37299, lsb_ppm_r1=311.693..316.477, span_low_pct_r1=-16.252..-16.0106, span_high_pct_r1=15.844..16.1235, mid_ua_r1=66.1062..69.9737, dnl_min_r2=-0.200705..-0.120141, dnl_min_code_r2=15..1012, dnl_max_r2=0.137785..0.1978, dnl_max_code_r2=132..841, inl_max_r2=2.98937..7.83739, lsb_ppm_r2=311.609..316.048, span_low_pct_r2=-16.2303..-16.0011, span_high_pct_r2=15.847..16.1014, mid_ua_r2=83.1458..87.4834, dnl_min_r3=-0.195529..-0.115877, dnl_min_code_r3=15..1012, dnl_max_r3=0.134822..0.191464, dnl_max_code_r3=132..841, inl_max_r3=2.71121..7.30476, lsb_ppm_r3=311.481..315.486, span_low_pct_r3=-16.2036..-15.9898, span_high_pct_r3=15.8489..16.0706, mid_ua_r3=104.223..110.279, dnl_min_r4=-0.25265..-0.112192, dnl_min_code_r4=99..1012, dnl_max_r4=0.140097..0.184681, dnl_max_code_r4=128..841, inl_max_r4=2.79205..6.81199, lsb_ppm_r4=311.256..314.642, span_low_pct_r4=-16.1683..-15.9759, span_high_pct_r4=15.8483..16.0196, mid_ua_r4=128.899..135.96, dnl_min=-0.25265..-0.122719, dnl_min_range=1..4, dnl_max=0.146743..0.204412, dnl_max_range=1..4, power_uw=370.409..389.398, cell_core_lsb=0.000699758..0.00153341, settle_ns=2.25 (1 of 6 runs), glitch_lsb=215.327 (1 of 6 runs), sweep_cpu_s=38.92..57.81, cpu_s=76.13..121.8 |   | 580 |
| fast_cold_wcs | holds | idac_dnl_min met on the schematic: -0.203313 LSB (at least -0.5) at fast_cold_wcs sample 1; 6 values from -0.20331 to -0.11983<br>idac_dnl_max met on the schematic: 0.20175 LSB (at most 1) at fast_cold_wcs sample 2; 6 values from 0.13875 to 0.20175 | iout_per_iref_r0=0.81256..0.82377(sigma 0.00479), iout_per_iref_r1=1.0092..1.0243(sigma 0.00541), iout_per_iref_r2=1.2651..1.2829(sigma 0.0067), iout_per_iref_r3=1.5981..1.6138(sigma 0.00584), iout_per_iref_r4=1.971..1.9896(sigma 0.0079), iout_per_iref_r5=2.456..2.4882(sigma 0.0125), iout_per_iref_r6=3.0706..3.1173(sigma 0.0185), iout_per_iref_r7=3.7971..3.8493(sigma 0.0198), range_ratio_min=1.2263..1.2347(sigma 0.00283), range_ratio_max=1.2558..1.264(sigma 0.00303), iout_per_iref=1.971..1.9896(sigma 0.0079), iout_per_iref_ppm_per_mv=0.12042..0.8443(sigma 0.248), ranges_judged_low=3, ranges_judged_high=6, headroom_reference_mv=25.33..51.655(sigma 9.07), headroom_reference_cascode_mv=142.7..170.59(sigma 9.57), headroom_offset_mv=31.376..58.346(sigma 9.27), headroom_offset_cascode_mv=494.87..523.38(sigma 9.77), headroom_keep_mv=30.534..57.318(sigma 9.13), headroom_keep_cascode_mv=220.85..296.96(sigma 26.7), headroom_segment_mv=28.167..55.214(sigma 9.3), headroom_cascode_mv=204.81..278.63(sigma 26), headroom_segout_stage_mv=124.28..187.39(sigma 22.8), headroom_finout_stage_mv=-8.194..28.724(sigma 13.7), headroom_finger_mv=18.006..55.335(sigma 13.6), headroom_lsb_mv=3.0811..36.898(sigma 11.7), headroom_bias_mv=105.64..143.64(sigma 14.3), reference_switch_mv=3.3629..3.8699(sigma 0.191), glitch_447_448_lsb=221.6 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=216.3 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=346.9 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=57.99 (1 of 6 runs), settle_512_514_ns=2.25 (1 of 6 runs), glitch_514_512_lsb=46.96 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=269.4 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.203313..-0.119829, dnl_min_code_r3=15..1012, dnl_max_r3=0.138754..0.20175, dnl_max_code_r3=132..841, inl_max_r3=3.29773..8.45529, lsb_ppm_r3=311.929..316.856, span_low_pct_r3=-16.27..-16.0238, span_high_pct_r3=15.8543..16.1443, mid_ua_r3=66.8665..71.515, dnl_min_r4=-0.19991..-0.117977, dnl_min_code_r4=15..1012, dnl_max_r4=0.135696..0.194852, dnl_max_code_r4=132..841, inl_max_r4=3.07812..7.94724, lsb_ppm_r4=311.901..316.532, span_low_pct_r4=-16.253..-16.0173, span_high_pct_r4=15.8588..16.1282, mid_ua_r4=82.6867..88.1475, dnl_min_r5=-0.195545..-0.115286, dnl_min_code_r5=15..1012, dnl_max_r5=0.132156..0.187992, dnl_max_code_r5=132..841, inl_max_r5=2.8458..7.42687, lsb_ppm_r5=311.868..316.193, span_low_pct_r5=-16.2354..-16.0102, span_high_pct_r5=15.8634..16.1112, mid_ua_r5=103.22..109.826, dnl_min_r6=-0.191152..-0.111385, dnl_min_code_r6=15..1012, dnl_max_r6=0.129501..0.181548, dnl_max_code_r6=175..841, inl_max_r6=2.61836..6.89132, lsb_ppm_r6=311.831..315.849, span_low_pct_r6=-16.2174..-16.003, span_high_pct_r6=15.8677..16.0939, mid_ua_r6=128.903..137.287, dnl_min=-0.203313..-0.119829, dnl_min_range=3, dnl_max=0.138754..0.20175, dnl_max_range=3, power_uw=380.432..403.666, cell_core_lsb=0.00134871..0.00503557, settle_ns=2.25 (1 of 6 runs), glitch_lsb=346.886 (1 of 6 runs), sweep_cpu_s=35.98..52.8, cpu_s=101.3..130.8 |   | 709 |

## idac_settle (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | idac_range_settle met on the schematic: 0.282525 % (at most 0.5) at slow_cold<br>idac_range_residual met on the schematic: 0.116411 % (at most 0.25) at slow_cold | count_error_pct=0.28253, error_128ns_pct=6.4344, residual_pct=0.11641, bypass_us=2.4193, step_pct=24.982, settled_ua=104.17, cpu_s=19.28 |   | 22 |
| fast_hot | holds | idac_range_settle met on the schematic: 0.333941 % (at most 0.5) at fast_hot<br>idac_range_residual met on the schematic: 0.186118 % (at most 0.25) at fast_hot | count_error_pct=0.33394, error_128ns_pct=0.86724, residual_pct=0.18612, bypass_us=1.6446, step_pct=25.316, settled_ua=101.88, cpu_s=22.94 |   | 26 |
| fast_hot_low | holds | idac_range_settle met on the schematic: 0.335235 % (at most 0.5) at fast_hot_low<br>idac_range_residual met on the schematic: 0.167941 % (at most 0.25) at fast_hot_low | count_error_pct=0.33524, error_128ns_pct=0.96463, residual_pct=0.16794, bypass_us=1.5844, step_pct=25.29, settled_ua=100.76, cpu_s=20.21 |   | 23 |
| slow_cold_bcs | misses | idac_range_settle met on the schematic: 0.158467 % (at most 0.5) at slow_cold_bcs<br>idac_range_residual missed on the schematic: 0.339387 % (at most 0.25) at slow_cold_bcs | count_error_pct=0.15847, error_128ns_pct=6.09, residual_pct=0.33939, bypass_us=1.4604, step_pct=24.89, settled_ua=133.47, cpu_s=19.53 |   | 22 |
| fast_cold_wcs | misses | idac_range_settle missed on the schematic: 0.604291 % (at most 0.5) at fast_cold_wcs<br>idac_range_residual missed on the schematic: 0.571449 % (at most 0.25) at fast_cold_wcs | count_error_pct=0.60429, error_128ns_pct=1.0856, residual_pct=0.57145, bypass_us=3.5077, step_pct=25.735, settled_ua=86.268, cpu_s=20.07 |   | 23 |

## model (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | lock_time met on the schematic: 79.9 us (at most 100) at slow_cold<br>ber_poles_low met on the schematic: -16.38 (at most -12) at slow_cold<br>ber_poles_high met on the schematic: -21.14 (at most -12) at slow_cold<br>margin_1e15 missed on the schematic: 0.037 UI (at least 0.1) at slow_cold (stretch)<br>ring_phase_noise met on the schematic: -90.9197 dBc/Hz (at most -87) at slow_cold | lock_time_us=79.9, log10_ber_poles_low=-16.38, log10_ber_poles_high=-21.14, margin_ui_1e15=0.037, log10_ber_nominal=-17.93, eye_width_ui=0.75, eye_height_mv=604, eye_width_rj_ui=0.7188, dither_ui_pp=0.0722, ring_settle_ns=3.83, table_range=5, range_kept=5, rate_bits_per_run=16005, estimate_noise_mv_rms=1.254, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0338, estimate_jitter_ui_rms=0.0383, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=40.228, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.99251, ctle_fz_mhz=180.07, ctle_fp1_mhz=716.11, ctle_fp2_mhz=881.08, ctle_fit_error_db=0.52142, ctle_noise_mv_rms=0.75627, slicer_noise_mv_rms=1.2538, slicer_offset_mv=0.08015, trim_lsb_mv=1.3052, decision_delay_ps=263.08, decision_delay_spread_ps=29.4438, ring_f_mid_mhz=508.572, ring_f_min_mhz=364.878, ring_f_max_mhz=695.325, response_swing_mv=720.229, response_crosstalk_mv=20.386, ring_range0_mhz=194.922, ring_range1_mhz=236.946, ring_range2_mhz=290.224, ring_range3_mhz=354.295, ring_range4_mhz=424.571, ring_range5_mhz=508.527, ring_range6_mhz=602.751, ring_range7_mhz=696.426, ring_fm_noise_hz_3mhz=28.9844, ring_fm_noise_hz_10mhz=24.5184, ring_pn_dbc_1mhz=-90.9197, ring_jitter_hp3mhz_ui=0.0314681, ring_dfdv_iin_mhz_per_mv=3.82547, ring_dfdv_vbp_mhz_per_mv=3.35416, ring_noise_iin_nv_1mhz=10.1774, ring_fm_noise_share_bias_pct=0.116498, ring_fm_noise_share_idac_pct=48.0572, ring_fm_noise_share_ring_pct=51.8263, ring_anchor_low_band=7, ring_anchor_low_code=659, ring_anchor_low_mhz=500.274, ring_anchor_low_sweep_ppm=178.1, ring_anchor_high_band=8, ring_anchor_high_code=445, ring_anchor_high_mhz=500.242, ring_anchor_high_sweep_ppm=-87.2, ring_anchor_shunt=1, cpu_ctle_small_signal_s=3.54308, cpu_responses_s=6.79192, cpu_slicer_search_s=22.5888, cpu_ring_table_s=206.55, cpu_ring_noise_s=14.9767, cpu_model_s=13.376, cpu_s=269.169 |   | 273 |
| fast_hot | holds | lock_time met on the schematic: 92.13 us (at most 100) at fast_hot<br>ber_poles_low met on the schematic: -14.98 (at most -12) at fast_hot<br>ber_poles_high met on the schematic: -14.29 (at most -12) at fast_hot<br>margin_1e15 missed on the schematic: 0 UI (at least 0.1) at fast_hot (stretch)<br>ring_phase_noise met on the schematic: -88.3304 dBc/Hz (at most -87) at fast_hot | lock_time_us=92.13, log10_ber_poles_low=-14.98, log10_ber_poles_high=-14.29, margin_ui_1e15=0, log10_ber_nominal=-13.28, eye_width_ui=0.8594, eye_height_mv=514.1, eye_width_rj_ui=0.8125, dither_ui_pp=0.1031, ring_settle_ns=5.295, table_range=4, range_kept=4, rate_bits_per_run=16005, estimate_noise_mv_rms=1.3, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0509, estimate_jitter_ui_rms=0.054, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=54.199, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.95215, ctle_fz_mhz=299.58, ctle_fp1_mhz=1218.1, ctle_fp2_mhz=1408.1, ctle_fit_error_db=0.14621, ctle_noise_mv_rms=0.8308, slicer_noise_mv_rms=1.3001, slicer_offset_mv=-1.2736, trim_lsb_mv=2.5636, decision_delay_ps=172.384, decision_delay_spread_ps=19.1221, ring_f_mid_mhz=495.652, ring_f_min_mhz=353.955, ring_f_max_mhz=671.037, response_swing_mv=653.484, response_crosstalk_mv=18.832, ring_range0_mhz=204.274, ring_range1_mhz=251.042, ring_range2_mhz=315.778, ring_range3_mhz=398.659, ring_range4_mhz=494.542, ring_range5_mhz=614.671, ring_range6_mhz=755.676, ring_range7_mhz=903.451, ring_fm_noise_hz_3mhz=41.9419, ring_fm_noise_hz_10mhz=37.4267, ring_pn_dbc_1mhz=-88.3304, ring_jitter_hp3mhz_ui=0.0423534, ring_dfdv_iin_mhz_per_mv=3.76813, ring_dfdv_vbp_mhz_per_mv=3.62621, ring_noise_iin_nv_1mhz=13.9188, ring_fm_noise_share_bias_pct=0.496097, ring_fm_noise_share_idac_pct=52.5789, ring_fm_noise_share_ring_pct=46.925, ring_anchor_low_band=9, ring_anchor_low_code=511, ring_anchor_low_mhz=499.367, ring_anchor_low_sweep_ppm=-186.3, ring_anchor_high_band=10, ring_anchor_high_code=426, ring_anchor_high_mhz=499.959, ring_anchor_high_sweep_ppm=-316.3, ring_anchor_shunt=0, cpu_ctle_small_signal_s=2.72908, cpu_responses_s=7.17838, cpu_slicer_search_s=26.687, cpu_ring_table_s=157.561, cpu_ring_noise_s=11.5594, cpu_model_s=14.1736, cpu_s=221.022 |   | 224 |
| fast_hot_low | holds | lock_time met on the schematic: 83.94 us (at most 100) at fast_hot_low<br>ber_poles_low met on the schematic: -14.19 (at most -12) at fast_hot_low<br>ber_poles_high met on the schematic: -14.5 (at most -12) at fast_hot_low<br>margin_1e15 missed on the schematic: 0 UI (at least 0.1) at fast_hot_low (stretch)<br>ring_phase_noise met on the schematic: -88.2827 dBc/Hz (at most -87) at fast_hot_low | lock_time_us=83.94, log10_ber_poles_low=-14.19, log10_ber_poles_high=-14.5, margin_ui_1e15=0, log10_ber_nominal=-14.92, eye_width_ui=0.8594, eye_height_mv=491.9, eye_width_rj_ui=0.8125, dither_ui_pp=0.0872, ring_settle_ns=5.228, table_range=4, range_kept=4, rate_bits_per_run=16005, estimate_noise_mv_rms=1.276, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.048, estimate_jitter_ui_rms=0.0513, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=54.498, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.90822, ctle_fz_mhz=299.41, ctle_fp1_mhz=1161.3, ctle_fp2_mhz=1418.8, ctle_fit_error_db=0.11227, ctle_noise_mv_rms=0.79254, slicer_noise_mv_rms=1.276, slicer_offset_mv=-0.8242, trim_lsb_mv=2.1269, decision_delay_ps=190.016, decision_delay_spread_ps=27.9097, ring_f_mid_mhz=533.078, ring_f_min_mhz=384.395, ring_f_max_mhz=717.261, response_swing_mv=653.484, response_crosstalk_mv=18.8418, ring_range0_mhz=225.602, ring_range1_mhz=276.761, ring_range2_mhz=347.174, ring_range3_mhz=434.366, ring_range4_mhz=532.122, ring_range5_mhz=649.286, ring_range6_mhz=780.102, ring_range7_mhz=909.186, ring_fm_noise_hz_3mhz=42.2008, ring_fm_noise_hz_10mhz=37.6746, ring_pn_dbc_1mhz=-88.2827, ring_jitter_hp3mhz_ui=0.0424663, ring_dfdv_iin_mhz_per_mv=3.78794, ring_dfdv_vbp_mhz_per_mv=3.67499, ring_noise_iin_nv_1mhz=13.9205, ring_fm_noise_share_bias_pct=0.494392, ring_fm_noise_share_idac_pct=52.5575, ring_fm_noise_share_ring_pct=46.9481, ring_anchor_low_band=5, ring_anchor_low_code=610, ring_anchor_low_mhz=500.123, ring_anchor_low_sweep_ppm=31.7, ring_anchor_high_band=6, ring_anchor_high_code=504, ring_anchor_high_mhz=499.626, ring_anchor_high_sweep_ppm=-765.8, ring_anchor_shunt=0, cpu_ctle_small_signal_s=4.25779, cpu_responses_s=7.49681, cpu_slicer_search_s=23.6886, cpu_ring_table_s=153.206, cpu_ring_noise_s=17.05, cpu_model_s=13.665, cpu_s=220.553 |   | 224 |
| slow_cold_bcs | holds | lock_time met on the schematic: 78.96 us (at most 100) at slow_cold_bcs<br>ber_poles_low met on the schematic: -16.61 (at most -12) at slow_cold_bcs<br>ber_poles_high met on the schematic: -19.39 (at most -12) at slow_cold_bcs<br>margin_1e15 missed on the schematic: 0.037 UI (at least 0.1) at slow_cold_bcs (stretch)<br>ring_phase_noise met on the schematic: -90.3042 dBc/Hz (at most -87) at slow_cold_bcs | lock_time_us=78.96, log10_ber_poles_low=-16.61, log10_ber_poles_high=-19.39, margin_ui_1e15=0.037, log10_ber_nominal=-17.9, eye_width_ui=0.8125, eye_height_mv=527.9, eye_width_rj_ui=0.7656, dither_ui_pp=0.0865, ring_settle_ns=3.689, table_range=4, range_kept=4, rate_bits_per_run=16005, estimate_noise_mv_rms=1.218, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0391, estimate_jitter_ui_rms=0.043, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=43.182, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.95253, ctle_fz_mhz=244.83, ctle_fp1_mhz=940.83, ctle_fp2_mhz=947.62, ctle_fit_error_db=0.54879, ctle_noise_mv_rms=0.69456, slicer_noise_mv_rms=1.2175, slicer_offset_mv=0.3806, trim_lsb_mv=1.2922, decision_delay_ps=267.431, decision_delay_spread_ps=29.4048, ring_f_mid_mhz=539.773, ring_f_min_mhz=398.765, ring_f_max_mhz=712.271, response_swing_mv=653.391, response_crosstalk_mv=18.8589, ring_range0_mhz=253.951, ring_range1_mhz=307.838, ring_range2_mhz=375.06, ring_range3_mhz=454.487, ring_range4_mhz=539.816, ring_range5_mhz=638.468, ring_range6_mhz=742.92, ring_range7_mhz=838.841, ring_fm_noise_hz_3mhz=30.3841, ring_fm_noise_hz_10mhz=25.5021, ring_pn_dbc_1mhz=-90.3042, ring_jitter_hp3mhz_ui=0.03441, ring_dfdv_iin_mhz_per_mv=4.00372, ring_dfdv_vbp_mhz_per_mv=3.50948, ring_noise_iin_nv_1mhz=10.4556, ring_fm_noise_share_bias_pct=0.223369, ring_fm_noise_share_idac_pct=50.5195, ring_fm_noise_share_ring_pct=49.2571, ring_anchor_low_band=5, ring_anchor_low_code=556, ring_anchor_low_mhz=500.133, ring_anchor_low_sweep_ppm=50, ring_anchor_high_band=6, ring_anchor_high_code=445, ring_anchor_high_mhz=500.041, ring_anchor_high_sweep_ppm=-273.1, ring_anchor_shunt=1, cpu_ctle_small_signal_s=4.18981, cpu_responses_s=8.17766, cpu_slicer_search_s=23.6459, cpu_ring_table_s=209.4, cpu_ring_noise_s=14.1428, cpu_model_s=14.327, cpu_s=275.087 |   | 278 |
| fast_cold_wcs | holds | lock_time met on the schematic: 79.22 us (at most 100) at fast_cold_wcs<br>ber_poles_low met on the schematic: -15.67 (at most -12) at fast_cold_wcs<br>ber_poles_high met on the schematic: -17.28 (at most -12) at fast_cold_wcs<br>margin_1e15 missed on the schematic: 0.024 UI (at least 0.1) at fast_cold_wcs (stretch)<br>ring_phase_noise met on the schematic: -89.1211 dBc/Hz (at most -87) at fast_cold_wcs | lock_time_us=79.22, log10_ber_poles_low=-15.67, log10_ber_poles_high=-17.28, margin_ui_1e15=0.024, log10_ber_nominal=-16.76, eye_width_ui=0.7969, eye_height_mv=634.2, eye_width_rj_ui=0.75, dither_ui_pp=0.1146, ring_settle_ns=4.219, table_range=5, range_kept=5, rate_bits_per_run=16005, estimate_noise_mv_rms=1.273, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0406, estimate_jitter_ui_rms=0.0444, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=49.483, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=1.0627, ctle_fz_mhz=208.41, ctle_fp1_mhz=1057.2, ctle_fp2_mhz=1057.4, ctle_fit_error_db=0.24666, ctle_noise_mv_rms=0.78743, slicer_noise_mv_rms=1.2728, slicer_offset_mv=-0.9022, trim_lsb_mv=2.096, decision_delay_ps=148.439, decision_delay_spread_ps=15.7445, ring_f_mid_mhz=494.162, ring_f_min_mhz=345.093, ring_f_max_mhz=690.787, response_swing_mv=720.229, response_crosstalk_mv=20.2654, ring_range0_mhz=169.061, ring_range1_mhz=207.844, ring_range2_mhz=259.236, ring_range3_mhz=324.165, ring_range4_mhz=398.996, ring_range5_mhz=493.965, ring_range6_mhz=608.253, ring_range7_mhz=733.454, ring_fm_noise_hz_3mhz=37.016, ring_fm_noise_hz_10mhz=32.1455, ring_pn_dbc_1mhz=-89.1211, ring_jitter_hp3mhz_ui=0.0385084, ring_dfdv_iin_mhz_per_mv=5.03373, ring_dfdv_vbp_mhz_per_mv=4.24871, ring_noise_iin_nv_1mhz=9.52186, ring_fm_noise_share_bias_pct=0.0979936, ring_fm_noise_share_idac_pct=48.6279, ring_fm_noise_share_ring_pct=51.2741, ring_anchor_low_band=8, ring_anchor_low_code=555, ring_anchor_low_mhz=500.396, ring_anchor_low_sweep_ppm=635.6, ring_anchor_high_band=9, ring_anchor_high_code=508, ring_anchor_high_mhz=500.041, ring_anchor_high_sweep_ppm=21.2, ring_anchor_shunt=0, cpu_ctle_small_signal_s=5.03006, cpu_responses_s=10.5115, cpu_slicer_search_s=23.0003, cpu_ring_table_s=179.617, cpu_ring_noise_s=20.4972, cpu_model_s=12.6353, cpu_s=252.515 |   | 256 |

## eye (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | ctle_eye_width met on the schematic: 0.8047 UI (at least 0.4) at slow_cold<br>ctle_eye_height met on the schematic: 659.9 mV (at least 90) at slow_cold | ctle_output_cm_v=0.8324, vtt_v=0.7986, term_power_mw=0.1469, ctle_power_mw=1.367, bias_power_mw=0.1954, ctle_dc_gain_db=0.09463, ctle_peaking_db=7.061, ctle_peak_frequency_ghz=0.8428, ctle_fit_a0=0.9934, ctle_fit_fz_mhz=181.2, ctle_fit_fp1_mhz=792.4, ctle_fit_fp2_mhz=798.5, ctle_fit_error_db=0.5113, width_ui=0.8047, height_mv=659.9, eye_bits=128, input_width_ui=0.8281, input_height_mv=415.9, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=91 |   | 93 |
| fast_hot | holds | ctle_eye_width met on the schematic: 0.875 UI (at least 0.4) at fast_hot<br>ctle_eye_height met on the schematic: 535.7 mV (at least 90) at fast_hot | ctle_output_cm_v=0.79, vtt_v=0.8013, term_power_mw=0.2597, ctle_power_mw=2.749, bias_power_mw=0.3377, ctle_dc_gain_db=-0.3805, ctle_peaking_db=6.796, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9523, ctle_fit_fz_mhz=299.7, ctle_fit_fp1_mhz=1226, ctle_fit_fp2_mhz=1400, ctle_fit_error_db=0.1458, width_ui=0.875, height_mv=535.7, eye_bits=128, input_width_ui=0.8359, input_height_mv=387.3, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=92.4 |   | 94 |
| fast_hot_low | holds | ctle_eye_width met on the schematic: 0.8828 UI (at least 0.4) at fast_hot_low<br>ctle_eye_height met on the schematic: 509.1 mV (at least 90) at fast_hot_low | ctle_output_cm_v=0.7298, vtt_v=0.7984, term_power_mw=0.175, ctle_power_mw=2.171, bias_power_mw=0.2678, ctle_dc_gain_db=-0.7963, ctle_peaking_db=6.618, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9083, ctle_fit_fz_mhz=299.5, ctle_fit_fp1_mhz=1165, ctle_fit_fp2_mhz=1414, ctle_fit_error_db=0.1116, width_ui=0.8828, height_mv=509.1, eye_bits=128, input_width_ui=0.8359, input_height_mv=385.3, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=99.5 |   | 101 |
| slow_cold_bcs | holds | ctle_eye_width met on the schematic: 0.8516 UI (at least 0.4) at slow_cold_bcs<br>ctle_eye_height met on the schematic: 554.2 mV (at least 90) at slow_cold_bcs | ctle_output_cm_v=0.8506, vtt_v=0.7984, term_power_mw=0.1786, ctle_power_mw=1.56, bias_power_mw=0.2304, ctle_dc_gain_db=-0.2525, ctle_peaking_db=6.205, ctle_peak_frequency_ghz=1.002, ctle_fit_a0=0.9528, ctle_fit_fz_mhz=244.3, ctle_fit_fp1_mhz=880.7, ctle_fit_fp2_mhz=1010, ctle_fit_error_db=0.556, width_ui=0.8516, height_mv=554.2, eye_bits=128, input_width_ui=0.8359, input_height_mv=383.4, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=91.5 |   | 94 |
| fast_cold_wcs | holds | ctle_eye_width met on the schematic: 0.8203 UI (at least 0.4) at fast_cold_wcs<br>ctle_eye_height met on the schematic: 673.2 mV (at least 90) at fast_cold_wcs | ctle_output_cm_v=0.8419, vtt_v=0.8012, term_power_mw=0.2182, ctle_power_mw=2.055, bias_power_mw=0.2609, ctle_dc_gain_db=0.6081, ctle_peaking_db=8.318, ctle_peak_frequency_ghz=1.061, ctle_fit_a0=1.063, ctle_fit_fz_mhz=208.5, ctle_fit_fp1_mhz=1054, ctle_fit_fp2_mhz=1061, ctle_fit_error_db=0.2467, width_ui=0.8203, height_mv=673.2, eye_bits=128, input_width_ui=0.8281, input_height_mv=420.5, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=92.9 |   | 95 |

## slicer (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | slicer_offset met at nominal: 0.2093 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.08861, offset_trimmed_mv=0.2093, cpu_s=23.7 |   | 25 |
| fast_hot | holds | slicer_offset met at nominal: 4.261 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.168, offset_trimmed_mv=4.261, cpu_s=25.8 |   | 27 |
| fast_hot_low | holds | slicer_offset met at nominal: 0.6275 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.05108, offset_trimmed_mv=0.6275, cpu_s=26.8 |   | 28 |
| slow_cold_bcs | holds | slicer_offset met at nominal: 0.1705 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.0005576, offset_trimmed_mv=0.1705, cpu_s=23.2 |   | 24 |
| fast_cold_wcs | holds | slicer_offset met at nominal: 3.357 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.1699, offset_trimmed_mv=3.357, cpu_s=29.6 |   | 31 |

## demux (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold | bit_errors=0, bits_checked=176, input_setup_ps=392.1, input_hold_ps=704.5, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=104.8, decision_delay_min_ps=353.5, decision_delay_max_ps=357.6, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=59 |   | 60 |
| fast_hot | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot | bit_errors=0, bits_checked=192, input_setup_ps=440.8, input_hold_ps=712.3, output_setup_ps=1895, output_hold_ps=2049, align_margin_mv=622.2, phase_edge_ps=104.6, decision_delay_min_ps=305.8, decision_delay_max_ps=307.9, clk250_mhz=250, clk125_mhz=125, power_uw=556.2, cpu_s=63.4 |   | 65 |
| fast_hot_low | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot_low | bit_errors=0, bits_checked=192, input_setup_ps=428.2, input_hold_ps=711.4, output_setup_ps=1875, output_hold_ps=2057, align_margin_mv=563.1, phase_edge_ps=104.4, decision_delay_min_ps=316.9, decision_delay_max_ps=319.4, clk250_mhz=250, clk125_mhz=125, power_uw=446.8, cpu_s=65.5 |   | 67 |
| slow_cold_bcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold_bcs | bit_errors=0, bits_checked=176, input_setup_ps=390, input_hold_ps=706.7, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=103.9, decision_delay_min_ps=355, decision_delay_max_ps=359.1, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=60.6 |   | 62 |
| fast_cold_wcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_cold_wcs | bit_errors=0, bits_checked=192, input_setup_ps=454.2, input_hold_ps=709.6, output_setup_ps=1901, output_hold_ps=2043, align_margin_mv=621, phase_edge_ps=106.2, decision_delay_min_ps=299.1, decision_delay_max_ps=301.5, clk250_mhz=250, clk125_mhz=125, power_uw=560.1, cpu_s=55.8 |   | 57 |

## Summary

40 runs, 31 hold, 9 fail or miss, 7121 CPU s in all.

- ring (gauro) at slow_cold: misses, ring_supply missed on the schematic
- ring (gauro) at fast_hot: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- ring (gauro) at fast_hot_low: misses, ring_supply missed on the schematic
- ring (gauro) at slow_cold_bcs: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- ring (gauro) at fast_cold_wcs: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- idac (gauro) at fast_hot: misses, idac_dnl_min missed on the schematic
- idac (gauro) at fast_hot_low: misses, idac_dnl_min missed on the schematic
- idac_settle (gauro) at slow_cold_bcs: misses, idac_range_residual missed on the schematic
- idac_settle (gauro) at fast_cold_wcs: misses, idac_range_settle missed on the schematic; idac_range_residual missed on the schematic
