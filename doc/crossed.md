# Crossed corners

Written by `tools/crossed_table.py` from the runs of `make crossed` on commit 38fdb33, except the model bench at fast_cold_wcs, from `make crossed CROSSINGS=fast_cold_wcs CROSSED=gauro.model` on commit acc754e (its clock path noise bench ran past its CPU limit on commit 38fdb33; see the note Ring control-current noise), 2026-12-22 00:22 and 00:36 UTC. Each run is `signoff sim crossed/CONFIG.toml BENCH --corner CROSSING -j 1`, and CPU is the user and system time of that whole command. A row with mismatch samples is judged by signoff only with its samples, so in a run with `--samples 0` its limit is applied here to the nominal figure.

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
| slow_cold | holds | ring_band_coverage met: 100 % (at least 100) at slow_cold<br>ring_600 met: 693.007 MHz (at least 600) at slow_cold (stretch) | coverage_pct=100, f_max_mhz=693.01, f_min_mhz=362.71, half_band_step_pct=1.3208, code_step_max_ppm=310.9, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=5.3646, band_step_min_pct=1.0639, slope_min=0.77508, slope_max=0.80027, band_0_low_mhz=362.71, band_0_mid_mhz=417.97, band_0_high_mhz=469.58, slope_band_0=0.80027, band_1_low_mhz=366.56, band_1_mid_mhz=422.42, band_1_high_mhz=474.54, slope_band_1=0.80003, band_2_low_mhz=375.6, band_2_mid_mhz=432.87, band_2_high_mhz=486.17, slope_band_2=0.79941, band_3_low_mhz=381.27, band_3_mid_mhz=439.4, band_3_high_mhz=493.44, slope_band_3=0.79896, band_4_low_mhz=394.75, band_4_mid_mhz=454.94, band_4_high_mhz=510.72, slope_band_4=0.797726, band_5_low_mhz=399.524, band_5_mid_mhz=460.422, band_5_high_mhz=516.817, slope_band_5=0.797239, band_6_low_mhz=412.443, band_6_mid_mhz=475.258, band_6_high_mhz=533.3, slope_band_6=0.795798, band_7_low_mhz=419.05, band_7_mid_mhz=482.834, band_7_high_mhz=541.712, slope_band_7=0.794997, band_8_low_mhz=441.693, band_8_mid_mhz=508.736, band_8_high_mhz=570.447, slope_band_8=0.791958, band_9_low_mhz=448.447, band_9_mid_mhz=516.444, band_9_high_mhz=578.991, slope_band_9=0.790972, band_10_low_mhz=463.36, band_10_mid_mhz=533.435, band_10_high_mhz=597.813, slope_band_10=0.78868, band_11_low_mhz=473.062, band_11_mid_mhz=544.467, band_11_high_mhz=610.025, slope_band_11=0.787112, band_12_low_mhz=495.42, band_12_mid_mhz=569.827, band_12_high_mhz=638.073, slope_band_12=0.783293, band_13_low_mhz=504.462, band_13_mid_mhz=580.059, band_13_high_mhz=649.38, slope_band_13=0.781676, band_14_low_mhz=526.454, band_14_mid_mhz=604.885, band_14_high_mhz=676.791, slope_band_14=0.777593, band_15_low_mhz=539.512, band_15_mid_mhz=619.587, band_15_high_mhz=693.007, slope_band_15=0.775079, i_mid_ua=130.066, dac_span_low_pct=15.9722, dac_span_high_pct=15.9363, coverage_kept_pct=100, range_0_mhz=194.925, range_1_mhz=236.949, range_2_mhz=290.228, range_3_mhz=354.296, range_4_mhz=424.603, range_5_mhz=508.53, range_6_mhz=602.7, range_7_mhz=696.384, range_kept=5, range_probes=4, f_search_max_mhz=693.007, f_mid_mhz=509.008, spacing_error_ps=1.93737, power_mw=2.10682, ranges_low=5, ranges_high=5, cpu_range_probes_s=39.3209, cpu_idac_s=9.7263, cpu_reference_s=19.3609, cpu_sweep_512_s=33.0435, cpu_sweep_0_s=11.1688, cpu_sweep_1023_s=11.035, cpu_s=123.655 |   | 127 |
| fast_hot | holds | ring_band_coverage met: 100 % (at least 100) at fast_hot<br>ring_600 met: 671.995 MHz (at least 600) at fast_hot (stretch) | coverage_pct=100, f_max_mhz=672, f_min_mhz=353.82, half_band_step_pct=1.0796, code_step_max_ppm=395.13, code_step_max_band=12, code_step_max_code=1, band_step_max_pct=5.3811, band_step_min_pct=0.37884, slope_min=0.97841, slope_max=1.0007, band_0_low_mhz=353.82, band_0_mid_mhz=420.21, band_0_high_mhz=485.21, slope_band_0=0.97841, band_1_low_mhz=355.13, band_1_mid_mhz=421.8, band_1_high_mhz=487.05, slope_band_1=0.97864, band_2_low_mhz=362.94, band_2_mid_mhz=431.26, band_2_high_mhz=498, slope_band_2=0.98, band_3_low_mhz=366.04, band_3_mid_mhz=435.01, band_3_high_mhz=502.35, slope_band_3=0.98054, band_4_low_mhz=378.74, band_4_mid_mhz=450.38, band_4_high_mhz=520.17, slope_band_4=0.982732, band_5_low_mhz=380.356, band_5_mid_mhz=452.339, band_5_high_mhz=522.444, slope_band_5=0.983011, band_6_low_mhz=390.939, band_6_mid_mhz=465.124, band_6_high_mhz=537.31, slope_band_6=0.984828, band_7_low_mhz=395.35, band_7_mid_mhz=470.449, band_7_high_mhz=543.508, slope_band_7=0.985582, band_8_low_mhz=416.353, band_8_mid_mhz=495.764, band_8_high_mhz=573.044, slope_band_8=0.989146, band_9_low_mhz=419.431, band_9_mid_mhz=499.469, band_9_high_mhz=577.376, slope_band_9=0.989664, band_10_low_mhz=430.727, band_10_mid_mhz=513.053, band_10_high_mhz=593.277, slope_band_10=0.991558, band_11_low_mhz=437.105, band_11_mid_mhz=520.715, band_11_high_mhz=602.26, slope_band_11=0.99262, band_12_low_mhz=455.563, band_12_mid_mhz=542.857, band_12_high_mhz=628.27, slope_band_12=0.99567, band_13_low_mhz=460.847, band_13_mid_mhz=549.186, band_13_high_mhz=635.72, slope_band_13=0.996536, band_14_low_mhz=478.851, band_14_mid_mhz=570.722, band_14_high_mhz=661.118, slope_band_14=0.999461, band_15_low_mhz=486.557, band_15_mid_mhz=579.927, band_15_high_mhz=671.995, slope_band_15=1.0007, i_mid_ua=101.897, dac_span_low_pct=15.996, dac_span_high_pct=15.9611, coverage_kept_pct=100, range_0_mhz=204.339, range_1_mhz=251.091, range_2_mhz=316.002, range_3_mhz=398.536, range_4_mhz=494.62, range_5_mhz=614.662, range_6_mhz=755.971, range_7_mhz=903.641, range_kept=4, range_probes=4, f_search_max_mhz=755.971, f_mid_mhz=495.504, spacing_error_ps=2.62958, power_mw=2.61799, ranges_low=4, ranges_high=4, cpu_range_probes_s=29.9888, cpu_idac_s=6.89141, cpu_reference_s=23.9489, cpu_sweep_512_s=39.7925, cpu_sweep_0_s=15.4252, cpu_sweep_1023_s=13.217, cpu_s=129.264 |   | 133 |
| fast_hot_low | holds | ring_band_coverage met: 100 % (at least 100) at fast_hot_low<br>ring_600 met: 716.151 MHz (at least 600) at fast_hot_low (stretch) | coverage_pct=100, f_max_mhz=716.15, f_min_mhz=383.45, half_band_step_pct=1.1004, code_step_max_ppm=375.03, code_step_max_band=8, code_step_max_code=1, band_step_max_pct=5.3922, band_step_min_pct=0.48169, slope_min=0.91236, slope_max=0.92059, band_0_low_mhz=383.45, band_0_mid_mhz=450.81, band_0_high_mhz=514.93, slope_band_0=0.91236, band_1_low_mhz=385.26, band_1_mid_mhz=452.98, band_1_high_mhz=517.39, slope_band_1=0.91254, band_2_low_mhz=393.8, band_2_mid_mhz=463.23, band_2_high_mhz=529.04, slope_band_2=0.91332, band_3_low_mhz=397.43, band_3_mid_mhz=467.58, band_3_high_mhz=533.98, slope_band_3=0.91364, band_4_low_mhz=411.25, band_4_mid_mhz=484.1, band_4_high_mhz=552.8, slope_band_4=0.914771, band_5_low_mhz=413.25, band_5_mid_mhz=486.483, band_5_high_mhz=555.522, slope_band_5=0.914924, band_6_low_mhz=424.996, band_6_mid_mhz=500.473, band_6_high_mhz=571.495, slope_band_6=0.915776, band_7_low_mhz=429.836, band_7_mid_mhz=506.225, band_7_high_mhz=578.071, slope_band_7=0.916104, band_8_low_mhz=452.883, band_8_mid_mhz=533.521, band_8_high_mhz=609.347, slope_band_8=0.917498, band_9_low_mhz=456.566, band_9_mid_mhz=537.869, band_9_high_mhz=614.339, slope_band_9=0.917697, band_10_low_mhz=469.255, band_10_mid_mhz=552.819, band_10_high_mhz=631.525, slope_band_10=0.918335, band_11_low_mhz=476.632, band_11_mid_mhz=561.489, band_11_high_mhz=641.508, slope_band_11=0.918675, band_12_low_mhz=497.294, band_12_mid_mhz=585.691, band_12_high_mhz=669.434, slope_band_12=0.919514, band_13_low_mhz=503.266, band_13_mid_mhz=592.665, band_13_high_mhz=677.497, slope_band_13=0.919727, band_14_low_mhz=523.319, band_14_mid_mhz=616.006, band_14_high_mhz=704.538, slope_band_14=0.920358, band_15_low_mhz=531.942, band_15_mid_mhz=626.009, band_15_high_mhz=716.151, slope_band_15=0.920592, i_mid_ua=100.766, dac_span_low_pct=15.9946, dac_span_high_pct=15.9594, coverage_kept_pct=100, range_0_mhz=225.634, range_1_mhz=276.793, range_2_mhz=347.212, range_3_mhz=434.39, range_4_mhz=532.144, range_5_mhz=649.326, range_6_mhz=780.096, range_7_mhz=909.183, range_kept=4, range_probes=3, f_search_max_mhz=716.151, f_mid_mhz=532.999, spacing_error_ps=1.71334, power_mw=2.21075, ranges_low=4, ranges_high=4, cpu_range_probes_s=28.5616, cpu_idac_s=7.13192, cpu_reference_s=22.7759, cpu_sweep_512_s=36.9627, cpu_sweep_0_s=12.8399, cpu_sweep_1023_s=11.9396, cpu_s=120.212 |   | 124 |
| slow_cold_bcs | holds | ring_band_coverage met: 100 % (at least 100) at slow_cold_bcs<br>ring_600 met: 710.178 MHz (at least 600) at slow_cold_bcs (stretch) | coverage_pct=100, f_max_mhz=710.18, f_min_mhz=396.82, half_band_step_pct=1.1048, code_step_max_ppm=308.9, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=4.8891, band_step_min_pct=0.76174, slope_min=0.77214, slope_max=0.79159, band_0_low_mhz=396.82, band_0_mid_mhz=456.66, band_0_high_mhz=512.3, slope_band_0=0.79159, band_1_low_mhz=399.83, band_1_mid_mhz=460.14, band_1_high_mhz=516.15, slope_band_1=0.79137, band_2_low_mhz=408.39, band_2_mid_mhz=470.04, band_2_high_mhz=527.12, slope_band_2=0.79071, band_3_low_mhz=413.15, band_3_mid_mhz=475.53, band_3_high_mhz=533.21, slope_band_3=0.79031, band_4_low_mhz=426.33, band_4_mid_mhz=490.72, band_4_high_mhz=550.04, slope_band_4=0.789097, band_5_low_mhz=429.823, band_5_mid_mhz=494.734, band_5_high_mhz=554.49, slope_band_5=0.788754, band_6_low_mhz=442.083, band_6_mid_mhz=508.806, band_6_high_mhz=570.092, slope_band_6=0.787474, band_7_low_mhz=447.408, band_7_mid_mhz=514.906, band_7_high_mhz=576.856, slope_band_7=0.786885, band_8_low_mhz=469.453, band_8_mid_mhz=540.081, band_8_high_mhz=604.783, slope_band_8=0.784256, band_9_low_mhz=474.929, band_9_mid_mhz=546.315, band_9_high_mhz=611.7, slope_band_9=0.78356, band_10_low_mhz=488.444, band_10_mid_mhz=561.667, band_10_high_mhz=628.741, slope_band_10=0.781777, band_11_low_mhz=496.295, band_11_mid_mhz=570.566, band_11_high_mhz=638.62, slope_band_11=0.7807, band_12_low_mhz=516.673, band_12_mid_mhz=593.588, band_12_high_mhz=664.189, slope_band_12=0.777786, band_13_low_mhz=523.92, band_13_mid_mhz=601.75, band_13_high_mhz=673.257, slope_band_13=0.776711, band_14_low_mhz=543.105, band_14_mid_mhz=623.298, band_14_high_mhz=697.205, slope_band_14=0.773779, band_15_low_mhz=553.527, band_15_mid_mhz=634.966, band_15_high_mhz=710.178, slope_band_15=0.772139, i_mid_ua=133.47, dac_span_low_pct=15.9679, dac_span_high_pct=15.9303, coverage_kept_pct=100, range_0_mhz=253.953, range_1_mhz=307.84, range_2_mhz=375.062, range_3_mhz=454.49, range_4_mhz=539.818, range_5_mhz=638.47, range_6_mhz=742.921, range_7_mhz=838.842, range_kept=4, range_probes=3, f_search_max_mhz=710.178, f_mid_mhz=540.249, spacing_error_ps=2.39778, power_mw=2.19254, ranges_low=4, ranges_high=4, cpu_range_probes_s=26.0997, cpu_idac_s=7.49701, cpu_reference_s=21.8159, cpu_sweep_512_s=31.9057, cpu_sweep_0_s=11.1823, cpu_sweep_1023_s=10.7768, cpu_s=109.277 |   | 112 |
| fast_cold_wcs | holds | ring_band_coverage met: 100 % (at least 100) at fast_cold_wcs<br>ring_600 met: 691.636 MHz (at least 600) at fast_cold_wcs (stretch) | coverage_pct=100, f_max_mhz=691.64, f_min_mhz=344.42, half_band_step_pct=1.3147, code_step_max_ppm=361.43, code_step_max_band=9, code_step_max_code=1, band_step_max_pct=5.775, band_step_min_pct=0.85553, slope_min=0.94343, slope_max=0.94933, band_0_low_mhz=344.42, band_0_mid_mhz=406.37, band_0_high_mhz=466.94, slope_band_0=0.94344, band_1_low_mhz=347.34, band_1_mid_mhz=409.84, band_1_high_mhz=470.9, slope_band_1=0.94343, band_2_low_mhz=355.84, band_2_mid_mhz=419.96, band_2_high_mhz=482.46, slope_band_2=0.94343, band_3_low_mhz=360.72, band_3_mid_mhz=425.77, band_3_high_mhz=489.09, slope_band_3=0.94345, band_4_low_mhz=374.14, band_4_mid_mhz=441.72, band_4_high_mhz=507.34, slope_band_4=0.94359, band_5_low_mhz=377.421, band_5_mid_mhz=445.617, band_5_high_mhz=511.799, slope_band_5=0.94364, band_6_low_mhz=389.93, band_6_mid_mhz=460.466, band_6_high_mhz=528.821, slope_band_6=0.943886, band_7_low_mhz=395.722, band_7_mid_mhz=467.337, band_7_high_mhz=536.706, slope_band_7=0.944028, band_8_low_mhz=418.5, band_8_mid_mhz=494.326, band_8_high_mhz=567.737, slope_band_8=0.944736, band_9_low_mhz=424, band_9_mid_mhz=500.835, band_9_high_mhz=575.235, slope_band_9=0.944941, band_10_low_mhz=437.354, band_10_mid_mhz=516.626, band_10_high_mhz=593.446, slope_band_10=0.945484, band_11_low_mhz=446.627, band_11_mid_mhz=527.582, band_11_high_mhz=606.1, slope_band_11=0.945898, band_12_low_mhz=468.726, band_12_mid_mhz=553.657, band_12_high_mhz=636.275, slope_band_12=0.946994, band_13_low_mhz=475.977, band_13_mid_mhz=562.202, band_13_high_mhz=646.182, slope_band_13=0.947383, band_14_low_mhz=497.386, band_14_mid_mhz=587.403, band_14_high_mhz=675.453, slope_band_14=0.948611, band_15_low_mhz=509.214, band_15_mid_mhz=601.307, band_15_high_mhz=691.636, slope_band_15=0.949334, i_mid_ua=107.832, dac_span_low_pct=15.9912, dac_span_high_pct=15.959, coverage_kept_pct=100, range_0_mhz=169.094, range_1_mhz=207.954, range_2_mhz=259.347, range_3_mhz=323.99, range_4_mhz=399.147, range_5_mhz=494.024, range_6_mhz=608.542, range_7_mhz=733.638, range_kept=5, range_probes=3, f_search_max_mhz=691.636, f_mid_mhz=494.625, spacing_error_ps=1.70535, power_mw=2.53596, ranges_low=5, ranges_high=5, cpu_range_probes_s=46.3836, cpu_idac_s=9.12936, cpu_reference_s=29.3141, cpu_sweep_512_s=44.729, cpu_sweep_0_s=14.6826, cpu_sweep_1023_s=15.4516, cpu_s=159.69 |   | 163 |

## ring (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at slow_cold<br>ring_600 met on the schematic: 693.007 MHz (at least 600) at slow_cold (stretch)<br>ring_drift_temp met on the schematic: 5.37785 % (at most 6) at slow_cold<br>ring_supply missed on the schematic: 534.498 ppm/mV (at most 200) at slow_cold | coverage_pct=100, f_max_mhz=693.01, f_min_mhz=362.71, half_band_step_pct=1.3208, code_step_max_ppm=310.9, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=5.3646, band_step_min_pct=1.0639, slope_min=0.77508, slope_max=0.80027, band_0_low_mhz=362.71, band_0_mid_mhz=417.97, band_0_high_mhz=469.58, slope_band_0=0.80027, band_1_low_mhz=366.56, band_1_mid_mhz=422.42, band_1_high_mhz=474.54, slope_band_1=0.80003, band_2_low_mhz=375.6, band_2_mid_mhz=432.87, band_2_high_mhz=486.17, slope_band_2=0.79941, band_3_low_mhz=381.27, band_3_mid_mhz=439.4, band_3_high_mhz=493.44, slope_band_3=0.79896, band_4_low_mhz=394.75, band_4_mid_mhz=454.94, band_4_high_mhz=510.72, slope_band_4=0.797726, band_5_low_mhz=399.524, band_5_mid_mhz=460.422, band_5_high_mhz=516.817, slope_band_5=0.797239, band_6_low_mhz=412.443, band_6_mid_mhz=475.258, band_6_high_mhz=533.3, slope_band_6=0.795798, band_7_low_mhz=419.05, band_7_mid_mhz=482.834, band_7_high_mhz=541.712, slope_band_7=0.794997, band_8_low_mhz=441.693, band_8_mid_mhz=508.736, band_8_high_mhz=570.447, slope_band_8=0.791958, band_9_low_mhz=448.447, band_9_mid_mhz=516.444, band_9_high_mhz=578.991, slope_band_9=0.790972, band_10_low_mhz=463.36, band_10_mid_mhz=533.435, band_10_high_mhz=597.813, slope_band_10=0.78868, band_11_low_mhz=473.062, band_11_mid_mhz=544.467, band_11_high_mhz=610.025, slope_band_11=0.787112, band_12_low_mhz=495.42, band_12_mid_mhz=569.827, band_12_high_mhz=638.073, slope_band_12=0.783293, band_13_low_mhz=504.462, band_13_mid_mhz=580.059, band_13_high_mhz=649.38, slope_band_13=0.781676, band_14_low_mhz=526.454, band_14_mid_mhz=604.885, band_14_high_mhz=676.791, slope_band_14=0.777593, band_15_low_mhz=539.512, band_15_mid_mhz=619.587, band_15_high_mhz=693.007, slope_band_15=0.775079, i_mid_ua=130.066, dac_span_low_pct=15.9722, dac_span_high_pct=15.9363, coverage_kept_pct=100, range_0_mhz=194.925, range_1_mhz=236.949, range_2_mhz=290.228, range_3_mhz=354.296, range_4_mhz=424.603, range_5_mhz=508.53, range_6_mhz=602.7, range_7_mhz=696.384, range_kept=5, range_probes=4, f_search_max_mhz=693.007, f_mid_mhz=509.008, spacing_error_ps=1.93737, power_mw=2.10682, ranges_low=5, ranges_high=5, step_f_before_mhz=508.523, step_f_after_mhz=516.56, step_settled_4ns_pct=69.1731, step_settled_pct=97.1153, step_settle_ns=6.18905, step_tau_ns=2.01091, step_slope=0.794181, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.98396, restart_settle_ns=12.4332, drift_temp_pct=5.37785, f_m40c_mhz=508.651, drift_m40c_pct=-3.82014, f_27c_mhz=528.854, f_105c_mhz=537.092, drift_105c_pct=1.55771, supply_slope_ppm_per_mv=534.498, supply_ppm_per_mv=534.498, cpu_range_probes_s=35.6388, cpu_idac_s=9.33106, cpu_reference_s=20.1803, cpu_sweep_512_s=34.2301, cpu_sweep_0_s=11.0757, cpu_sweep_1023_s=11.3074, cpu_step_s=19.9946, cpu_restart_s=13.4875, cpu_drift_s=35.2558, cpu_s=190.501 |   | 194 |
| fast_hot | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_hot<br>ring_600 met on the schematic: 671.995 MHz (at least 600) at fast_hot (stretch)<br>ring_drift_temp missed on the schematic: 6.58914 % (at most 6) at fast_hot<br>ring_supply missed on the schematic: 699.248 ppm/mV (at most 200) at fast_hot | coverage_pct=100, f_max_mhz=672, f_min_mhz=353.82, half_band_step_pct=1.0796, code_step_max_ppm=395.13, code_step_max_band=12, code_step_max_code=1, band_step_max_pct=5.3811, band_step_min_pct=0.37884, slope_min=0.97841, slope_max=1.0007, band_0_low_mhz=353.82, band_0_mid_mhz=420.21, band_0_high_mhz=485.21, slope_band_0=0.97841, band_1_low_mhz=355.13, band_1_mid_mhz=421.8, band_1_high_mhz=487.05, slope_band_1=0.97864, band_2_low_mhz=362.94, band_2_mid_mhz=431.26, band_2_high_mhz=498, slope_band_2=0.98, band_3_low_mhz=366.04, band_3_mid_mhz=435.01, band_3_high_mhz=502.35, slope_band_3=0.98054, band_4_low_mhz=378.74, band_4_mid_mhz=450.38, band_4_high_mhz=520.17, slope_band_4=0.982732, band_5_low_mhz=380.356, band_5_mid_mhz=452.339, band_5_high_mhz=522.444, slope_band_5=0.983011, band_6_low_mhz=390.939, band_6_mid_mhz=465.124, band_6_high_mhz=537.31, slope_band_6=0.984828, band_7_low_mhz=395.35, band_7_mid_mhz=470.449, band_7_high_mhz=543.508, slope_band_7=0.985582, band_8_low_mhz=416.353, band_8_mid_mhz=495.764, band_8_high_mhz=573.044, slope_band_8=0.989146, band_9_low_mhz=419.431, band_9_mid_mhz=499.469, band_9_high_mhz=577.376, slope_band_9=0.989664, band_10_low_mhz=430.727, band_10_mid_mhz=513.053, band_10_high_mhz=593.277, slope_band_10=0.991558, band_11_low_mhz=437.105, band_11_mid_mhz=520.715, band_11_high_mhz=602.26, slope_band_11=0.99262, band_12_low_mhz=455.563, band_12_mid_mhz=542.857, band_12_high_mhz=628.27, slope_band_12=0.99567, band_13_low_mhz=460.847, band_13_mid_mhz=549.186, band_13_high_mhz=635.72, slope_band_13=0.996536, band_14_low_mhz=478.851, band_14_mid_mhz=570.722, band_14_high_mhz=661.118, slope_band_14=0.999461, band_15_low_mhz=486.557, band_15_mid_mhz=579.927, band_15_high_mhz=671.995, slope_band_15=1.0007, i_mid_ua=101.897, dac_span_low_pct=15.996, dac_span_high_pct=15.9611, coverage_kept_pct=100, range_0_mhz=204.339, range_1_mhz=251.091, range_2_mhz=316.002, range_3_mhz=398.536, range_4_mhz=494.62, range_5_mhz=614.662, range_6_mhz=755.971, range_7_mhz=903.641, range_kept=4, range_probes=4, f_search_max_mhz=755.971, f_mid_mhz=495.504, spacing_error_ps=2.62958, power_mw=2.61799, ranges_low=4, ranges_high=4, step_f_before_mhz=495.488, step_f_after_mhz=505.192, step_settled_4ns_pct=41.9201, step_settled_pct=88.7163, step_settle_ns=8.24295, step_tau_ns=2.67533, step_slope=0.986901, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.19202, restart_settle_ns=14.8257, drift_temp_pct=6.58914, f_m40c_mhz=532.137, drift_m40c_pct=0.0866675, f_27c_mhz=531.677, f_105c_mhz=497.105, drift_105c_pct=-6.50248, supply_slope_ppm_per_mv=-699.248, supply_ppm_per_mv=699.248, cpu_range_probes_s=30.9032, cpu_idac_s=6.74181, cpu_reference_s=23.1227, cpu_sweep_512_s=40.7086, cpu_sweep_0_s=14.7309, cpu_sweep_1023_s=12.8909, cpu_step_s=21.6926, cpu_restart_s=14.2921, cpu_drift_s=46.9292, cpu_s=212.012 |   | 216 |
| fast_hot_low | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_hot_low<br>ring_600 met on the schematic: 716.151 MHz (at least 600) at fast_hot_low (stretch)<br>ring_drift_temp met on the schematic: 4.62877 % (at most 6) at fast_hot_low<br>ring_supply missed on the schematic: 479.237 ppm/mV (at most 200) at fast_hot_low | coverage_pct=100, f_max_mhz=716.15, f_min_mhz=383.45, half_band_step_pct=1.1004, code_step_max_ppm=375.03, code_step_max_band=8, code_step_max_code=1, band_step_max_pct=5.3922, band_step_min_pct=0.48169, slope_min=0.91236, slope_max=0.92059, band_0_low_mhz=383.45, band_0_mid_mhz=450.81, band_0_high_mhz=514.93, slope_band_0=0.91236, band_1_low_mhz=385.26, band_1_mid_mhz=452.98, band_1_high_mhz=517.39, slope_band_1=0.91254, band_2_low_mhz=393.8, band_2_mid_mhz=463.23, band_2_high_mhz=529.04, slope_band_2=0.91332, band_3_low_mhz=397.43, band_3_mid_mhz=467.58, band_3_high_mhz=533.98, slope_band_3=0.91364, band_4_low_mhz=411.25, band_4_mid_mhz=484.1, band_4_high_mhz=552.8, slope_band_4=0.914771, band_5_low_mhz=413.25, band_5_mid_mhz=486.483, band_5_high_mhz=555.522, slope_band_5=0.914924, band_6_low_mhz=424.996, band_6_mid_mhz=500.473, band_6_high_mhz=571.495, slope_band_6=0.915776, band_7_low_mhz=429.836, band_7_mid_mhz=506.225, band_7_high_mhz=578.071, slope_band_7=0.916104, band_8_low_mhz=452.883, band_8_mid_mhz=533.521, band_8_high_mhz=609.347, slope_band_8=0.917498, band_9_low_mhz=456.566, band_9_mid_mhz=537.869, band_9_high_mhz=614.339, slope_band_9=0.917697, band_10_low_mhz=469.255, band_10_mid_mhz=552.819, band_10_high_mhz=631.525, slope_band_10=0.918335, band_11_low_mhz=476.632, band_11_mid_mhz=561.489, band_11_high_mhz=641.508, slope_band_11=0.918675, band_12_low_mhz=497.294, band_12_mid_mhz=585.691, band_12_high_mhz=669.434, slope_band_12=0.919514, band_13_low_mhz=503.266, band_13_mid_mhz=592.665, band_13_high_mhz=677.497, slope_band_13=0.919727, band_14_low_mhz=523.319, band_14_mid_mhz=616.006, band_14_high_mhz=704.538, slope_band_14=0.920358, band_15_low_mhz=531.942, band_15_mid_mhz=626.009, band_15_high_mhz=716.151, slope_band_15=0.920592, i_mid_ua=100.766, dac_span_low_pct=15.9946, dac_span_high_pct=15.9594, coverage_kept_pct=100, range_0_mhz=225.634, range_1_mhz=276.793, range_2_mhz=347.212, range_3_mhz=434.39, range_4_mhz=532.144, range_5_mhz=649.326, range_6_mhz=780.096, range_7_mhz=909.183, range_kept=4, range_probes=3, f_search_max_mhz=716.151, f_mid_mhz=532.999, spacing_error_ps=1.71334, power_mw=2.21075, ranges_low=4, ranges_high=4, step_f_before_mhz=533.018, step_f_after_mhz=542.823, step_settled_4ns_pct=42.2087, step_settled_pct=90.082, step_settle_ns=8.83351, step_tau_ns=2.967, step_slope=0.927855, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.17636, restart_settle_ns=14.348, drift_temp_pct=4.62877, f_m40c_mhz=552.034, drift_m40c_pct=-1.53732, f_27c_mhz=560.653, f_105c_mhz=534.702, drift_105c_pct=-4.62877, supply_slope_ppm_per_mv=-479.237, supply_ppm_per_mv=479.237, cpu_range_probes_s=28.0025, cpu_idac_s=6.60821, cpu_reference_s=26.2717, cpu_sweep_512_s=37.1816, cpu_sweep_0_s=12.8847, cpu_sweep_1023_s=10.8729, cpu_step_s=20.6522, cpu_restart_s=13.8108, cpu_drift_s=36.905, cpu_s=193.19 |   | 197 |
| slow_cold_bcs | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at slow_cold_bcs<br>ring_600 met on the schematic: 710.178 MHz (at least 600) at slow_cold_bcs (stretch)<br>ring_drift_temp missed on the schematic: 6.95199 % (at most 6) at slow_cold_bcs<br>ring_supply missed on the schematic: 1307.27 ppm/mV (at most 200) at slow_cold_bcs | coverage_pct=100, f_max_mhz=710.18, f_min_mhz=396.82, half_band_step_pct=1.1048, code_step_max_ppm=308.9, code_step_max_band=6, code_step_max_code=1, band_step_max_pct=4.8891, band_step_min_pct=0.76174, slope_min=0.77214, slope_max=0.79159, band_0_low_mhz=396.82, band_0_mid_mhz=456.66, band_0_high_mhz=512.3, slope_band_0=0.79159, band_1_low_mhz=399.83, band_1_mid_mhz=460.14, band_1_high_mhz=516.15, slope_band_1=0.79137, band_2_low_mhz=408.39, band_2_mid_mhz=470.04, band_2_high_mhz=527.12, slope_band_2=0.79071, band_3_low_mhz=413.15, band_3_mid_mhz=475.53, band_3_high_mhz=533.21, slope_band_3=0.79031, band_4_low_mhz=426.33, band_4_mid_mhz=490.72, band_4_high_mhz=550.04, slope_band_4=0.789097, band_5_low_mhz=429.823, band_5_mid_mhz=494.734, band_5_high_mhz=554.49, slope_band_5=0.788754, band_6_low_mhz=442.083, band_6_mid_mhz=508.806, band_6_high_mhz=570.092, slope_band_6=0.787474, band_7_low_mhz=447.408, band_7_mid_mhz=514.906, band_7_high_mhz=576.856, slope_band_7=0.786885, band_8_low_mhz=469.453, band_8_mid_mhz=540.081, band_8_high_mhz=604.783, slope_band_8=0.784256, band_9_low_mhz=474.929, band_9_mid_mhz=546.315, band_9_high_mhz=611.7, slope_band_9=0.78356, band_10_low_mhz=488.444, band_10_mid_mhz=561.667, band_10_high_mhz=628.741, slope_band_10=0.781777, band_11_low_mhz=496.295, band_11_mid_mhz=570.566, band_11_high_mhz=638.62, slope_band_11=0.7807, band_12_low_mhz=516.673, band_12_mid_mhz=593.588, band_12_high_mhz=664.189, slope_band_12=0.777786, band_13_low_mhz=523.92, band_13_mid_mhz=601.75, band_13_high_mhz=673.257, slope_band_13=0.776711, band_14_low_mhz=543.105, band_14_mid_mhz=623.298, band_14_high_mhz=697.205, slope_band_14=0.773779, band_15_low_mhz=553.527, band_15_mid_mhz=634.966, band_15_high_mhz=710.178, slope_band_15=0.772139, i_mid_ua=133.47, dac_span_low_pct=15.9679, dac_span_high_pct=15.9303, coverage_kept_pct=100, range_0_mhz=253.953, range_1_mhz=307.84, range_2_mhz=375.062, range_3_mhz=454.49, range_4_mhz=539.818, range_5_mhz=638.47, range_6_mhz=742.921, range_7_mhz=838.842, range_kept=4, range_probes=3, f_search_max_mhz=710.178, f_mid_mhz=540.249, spacing_error_ps=2.39778, power_mw=2.19254, ranges_low=4, ranges_high=4, step_f_before_mhz=540.054, step_f_after_mhz=548.384, step_settled_4ns_pct=66.2767, step_settled_pct=94.6461, step_settle_ns=6.10427, step_tau_ns=1.94614, step_slope=0.775449, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.78567, restart_settle_ns=12.0021, drift_temp_pct=6.95199, f_m40c_mhz=540.101, drift_m40c_pct=-4.51225, f_27c_mhz=565.624, f_105c_mhz=579.424, drift_105c_pct=2.43974, supply_slope_ppm_per_mv=1307.27, supply_ppm_per_mv=1307.27, cpu_range_probes_s=25.9418, cpu_idac_s=7.44167, cpu_reference_s=21.4906, cpu_sweep_512_s=33.3105, cpu_sweep_0_s=11.2795, cpu_sweep_1023_s=11.4788, cpu_step_s=20.8644, cpu_restart_s=16.5576, cpu_drift_s=40.8056, cpu_s=189.17 |   | 192 |
| fast_cold_wcs | misses | ring_band_coverage met on the schematic: 100 % (at least 100) at fast_cold_wcs<br>ring_600 met on the schematic: 691.636 MHz (at least 600) at fast_cold_wcs (stretch)<br>ring_drift_temp missed on the schematic: 10.4152 % (at most 6) at fast_cold_wcs<br>ring_supply missed on the schematic: 462.382 ppm/mV (at most 200) at fast_cold_wcs | coverage_pct=100, f_max_mhz=691.64, f_min_mhz=344.42, half_band_step_pct=1.3147, code_step_max_ppm=361.43, code_step_max_band=9, code_step_max_code=1, band_step_max_pct=5.775, band_step_min_pct=0.85553, slope_min=0.94343, slope_max=0.94933, band_0_low_mhz=344.42, band_0_mid_mhz=406.37, band_0_high_mhz=466.94, slope_band_0=0.94344, band_1_low_mhz=347.34, band_1_mid_mhz=409.84, band_1_high_mhz=470.9, slope_band_1=0.94343, band_2_low_mhz=355.84, band_2_mid_mhz=419.96, band_2_high_mhz=482.46, slope_band_2=0.94343, band_3_low_mhz=360.72, band_3_mid_mhz=425.77, band_3_high_mhz=489.09, slope_band_3=0.94345, band_4_low_mhz=374.14, band_4_mid_mhz=441.72, band_4_high_mhz=507.34, slope_band_4=0.94359, band_5_low_mhz=377.421, band_5_mid_mhz=445.617, band_5_high_mhz=511.799, slope_band_5=0.94364, band_6_low_mhz=389.93, band_6_mid_mhz=460.466, band_6_high_mhz=528.821, slope_band_6=0.943886, band_7_low_mhz=395.722, band_7_mid_mhz=467.337, band_7_high_mhz=536.706, slope_band_7=0.944028, band_8_low_mhz=418.5, band_8_mid_mhz=494.326, band_8_high_mhz=567.737, slope_band_8=0.944736, band_9_low_mhz=424, band_9_mid_mhz=500.835, band_9_high_mhz=575.235, slope_band_9=0.944941, band_10_low_mhz=437.354, band_10_mid_mhz=516.626, band_10_high_mhz=593.446, slope_band_10=0.945484, band_11_low_mhz=446.627, band_11_mid_mhz=527.582, band_11_high_mhz=606.1, slope_band_11=0.945898, band_12_low_mhz=468.726, band_12_mid_mhz=553.657, band_12_high_mhz=636.275, slope_band_12=0.946994, band_13_low_mhz=475.977, band_13_mid_mhz=562.202, band_13_high_mhz=646.182, slope_band_13=0.947383, band_14_low_mhz=497.386, band_14_mid_mhz=587.403, band_14_high_mhz=675.453, slope_band_14=0.948611, band_15_low_mhz=509.214, band_15_mid_mhz=601.307, band_15_high_mhz=691.636, slope_band_15=0.949334, i_mid_ua=107.832, dac_span_low_pct=15.9912, dac_span_high_pct=15.959, coverage_kept_pct=100, range_0_mhz=169.094, range_1_mhz=207.954, range_2_mhz=259.347, range_3_mhz=323.99, range_4_mhz=399.147, range_5_mhz=494.024, range_6_mhz=608.542, range_7_mhz=733.638, range_kept=5, range_probes=3, f_search_max_mhz=691.636, f_mid_mhz=494.625, spacing_error_ps=1.70535, power_mw=2.53596, ranges_low=5, ranges_high=5, step_f_before_mhz=494.389, step_f_after_mhz=503.548, step_settled_4ns_pct=60.8875, step_settled_pct=95.7323, step_settle_ns=6.58694, step_tau_ns=2.06086, step_slope=0.928321, latched_at_start=1, kick_only_runs=0, restart_ok=1, restart_ns=7.68654, restart_settle_ns=12.4923, drift_temp_pct=10.4152, f_m40c_mhz=494.596, drift_m40c_pct=1.38644, f_27c_mhz=487.832, f_105c_mhz=443.787, drift_105c_pct=-9.02877, supply_slope_ppm_per_mv=-462.382, supply_ppm_per_mv=462.382, cpu_range_probes_s=44.305, cpu_idac_s=9.16811, cpu_reference_s=27.5806, cpu_sweep_512_s=46.0128, cpu_sweep_0_s=14.9355, cpu_sweep_1023_s=17.1618, cpu_step_s=25.5795, cpu_restart_s=17.8283, cpu_drift_s=45.8799, cpu_s=248.452 |   | 252 |

## idac (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | idac_dnl_min met on the schematic: -0.205745 LSB (at least -0.5) at slow_cold sample 1; 6 values from -0.20575 to -0.11994<br>idac_dnl_max met on the schematic: 0.198646 LSB (at most 1) at slow_cold sample 2; 6 values from 0.14276 to 0.19865 | iout_per_iref_r0=0.81852..0.82923(sigma 0.00436), iout_per_iref_r1=1.0167..1.0309(sigma 0.00506), iout_per_iref_r2=1.2742..1.2908(sigma 0.00624), iout_per_iref_r3=1.6082..1.623(sigma 0.00548), iout_per_iref_r4=1.9839..2.0014(sigma 0.00721), iout_per_iref_r5=2.4711..2.5011(sigma 0.0113), iout_per_iref_r6=3.085..3.1282(sigma 0.0169), iout_per_iref_r7=3.8032..3.8572(sigma 0.0192), range_ratio_min=1.2253..1.2328(sigma 0.00287), range_ratio_max=1.2542..1.2629(sigma 0.00312), iout_per_iref=1.9839..2.0014(sigma 0.00721), iout_per_iref_ppm_per_mv=-1.6589..3.2822(sigma 1.72), ranges_judged_low=2..3(sigma 0.408), ranges_judged_high=5, headroom_reference_mv=7.756..30.675(sigma 8.01), headroom_reference_cascode_mv=254.3..279.94(sigma 8.83), headroom_offset_mv=15.336..39.963(sigma 8.5), headroom_offset_cascode_mv=289.83..315.38(sigma 8.87), headroom_keep_mv=13.4..37.751(sigma 8.34), headroom_keep_cascode_mv=-4.7057..65.351(sigma 24.9), headroom_segment_mv=10.915..35.473(sigma 8.4), headroom_cascode_mv=-20.991..47.413(sigma 24.6), headroom_segout_stage_mv=149.58..209.75(sigma 21.7), headroom_finout_stage_mv=10.68..46.451(sigma 13.2), headroom_finger_mv=26.081..60.982(sigma 12.9), headroom_lsb_mv=20.86..53.112(sigma 11), headroom_bias_mv=116.48..153.62(sigma 13.9), reference_switch_mv=7.4904..8.1921(sigma 0.278), glitch_447_448_lsb=156.3 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=161.2 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=205.8 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=43.48 (1 of 6 runs), settle_512_514_ns=2.055 (1 of 6 runs), glitch_514_512_lsb=29.29 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=192.3 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r2=-0.205745..-0.123274 (5 of 6 runs), dnl_min_code_r2=15..1012 (5 of 6 runs), dnl_max_r2=0.140756..0.182358 (5 of 6 runs), dnl_max_code_r2=132..841 (5 of 6 runs), inl_max_r2=3.26614..8.42742 (5 of 6 runs), lsb_ppm_r2=311.739..316.576 (5 of 6 runs), span_low_pct_r2=-16.2569..-16.0134 (5 of 6 runs), span_high_pct_r2=15.8453..16.1288 (5 of 6 runs), mid_ua_r2=65.5399..68.3848 (5 of 6 runs), dnl_min_r3=-0.201226..-0.119937, dnl_min_code_r3=15..1012, dnl_max_r3=0.1378..0.198646, dnl_max_code_r3=132..841, inl_max_r3=3.01414..7.89, lsb_ppm_r3=311.661..316.144, span_low_pct_r3=-16.2347..-16.0041, span_high_pct_r3=15.8486..16.1068, mid_ua_r3=81.0767..86.2358, dnl_min_r4=-0.196944..-0.116652, dnl_min_code_r4=15..1012, dnl_max_r4=0.134462..0.191833, dnl_max_code_r4=132..841, inl_max_r4=2.78077..7.38165, lsb_ppm_r4=311.569..315.713, span_low_pct_r4=-16.2133..-15.9947, span_high_pct_r4=15.851..16.0841, mid_ua_r4=100.252..106.298, dnl_min_r5=-0.191784..-0.113589, dnl_min_code_r5=15..1012, dnl_max_r5=0.14097..0.18515, dnl_max_code_r5=132..841, inl_max_r5=2.6324..6.86705, lsb_ppm_r5=311.41..315.087, span_low_pct_r5=-16.185..-15.9825, span_high_pct_r5=15.8519..16.0483, mid_ua_r5=125.091..132.379, dnl_min=-0.205745..-0.119937, dnl_min_range=2..3, dnl_max=0.142758..0.198646, dnl_max_range=2..5, power_uw=344.477..363.363, cell_core_lsb=0.00136874..0.006791, settle_ns=2.25 (1 of 6 runs), glitch_lsb=205.795 (1 of 6 runs), sweep_cpu_s=28.18..63.7, cpu_s=85.39..112.2 |   | 614 |
| fast_hot | misses | idac_dnl_min missed on the schematic: -0.539972 LSB (at least -0.5) at fast_hot sample 6; 6 values from -0.53997 to -0.15013, 1 outside<br>idac_dnl_max met on the schematic: 0.357205 LSB (at most 1) at fast_hot sample 1; 6 values from 0.092876 to 0.3572 | iout_per_iref_r0=0.81778..0.82537(sigma 0.00327), iout_per_iref_r1=1.0146..1.0265(sigma 0.004), iout_per_iref_r2=1.2719..1.2862(sigma 0.00478), iout_per_iref_r3=1.6048..1.6175(sigma 0.00461), iout_per_iref_r4=1.9869..1.9961(sigma 0.00367), iout_per_iref_r5=2.4771..2.4939(sigma 0.00623), iout_per_iref_r6=3.0948..3.1141(sigma 0.00819), iout_per_iref_r7=3.8176..3.838(sigma 0.00747), range_ratio_min=1.2272..1.2347(sigma 0.00269), range_ratio_max=1.2541..1.2615(sigma 0.00258), iout_per_iref=1.9869..1.9961(sigma 0.00367), iout_per_iref_ppm_per_mv=-20.345..-18.527(sigma 0.809), ranges_judged_low=2..3(sigma 0.516), ranges_judged_high=5, headroom_reference_mv=20.655..41.326(sigma 7.3), headroom_reference_cascode_mv=-32.843..-9.332(sigma 8.18), headroom_offset_mv=29.198..52.829(sigma 8.15), headroom_offset_cascode_mv=425.25..448.77(sigma 8.24), headroom_keep_mv=28.979..52.183(sigma 7.96), headroom_keep_cascode_mv=247.07..307.18(sigma 20.9), headroom_segment_mv=26.764..50.313(sigma 8.17), headroom_cascode_mv=213.3..267.99(sigma 19), headroom_segout_stage_mv=-5.866..41.536(sigma 17.3), headroom_finout_stage_mv=-86.568..-62.263(sigma 8.76), headroom_finger_mv=-62.863..-35.251(sigma 10.4), headroom_lsb_mv=-79.951..-58.145(sigma 7.38), headroom_bias_mv=-6.544..-2.139(sigma 1.51), reference_switch_mv=5.1236..5.5336(sigma 0.162), glitch_447_448_lsb=195.7 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=156.9 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=275.5 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=40.88 (1 of 6 runs), settle_512_514_ns=2.25 (1 of 6 runs), glitch_514_512_lsb=37.99 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=200.9 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.4046..-0.108879, dnl_min_code_r3=48..996, dnl_max_r3=0.0892392..0.185306, dnl_max_code_r3=162..1022, inl_max_r3=2.12456..5.85647, lsb_ppm_r3=311.77..315.226, span_low_pct_r3=-16.1895..-15.9866, span_high_pct_r3=15.8806..16.0582, mid_ua_r3=79.8674..84.209, dnl_min_r4=-0.461827..-0.125953, dnl_min_code_r4=48..996, dnl_max_r4=0.0878663..0.253252, dnl_max_code_r4=443..1023, inl_max_r4=1.99609..5.5869, lsb_ppm_r4=311.75..315.03, span_low_pct_r4=-16.1793..-15.983, span_high_pct_r4=15.8823..16.0482, mid_ua_r4=98.8842..103.97, dnl_min_r5=-0.539972..-0.150132, dnl_min_code_r5=48..916, dnl_max_r5=0.0928756..0.357205, dnl_max_code_r5=880..1023, inl_max_r5=1.93832..5.31932, lsb_ppm_r5=311.723..314.817, span_low_pct_r5=-16.1685..-15.9789, span_high_pct_r5=15.8835..16.0372, mid_ua_r5=123.448..129.595, dnl_min=-0.539972..-0.150132, dnl_min_range=5, dnl_max=0.0928756..0.357205, dnl_max_range=5, power_uw=375.498..392.941, cell_core_lsb=0.00060553..0.00227772, settle_ns=2.25 (1 of 6 runs), glitch_lsb=275.468 (1 of 6 runs), sweep_cpu_s=20.01..29.34, cpu_s=56.45..71.38, dnl_min_r2=-0.283328..-0.0957331 (2 of 6 runs), dnl_min_code_r2=48..176 (2 of 6 runs), dnl_max_r2=0.0905324..0.144282 (2 of 6 runs), dnl_max_code_r2=443..831 (2 of 6 runs), inl_max_r2=2.26603..4.03791 (2 of 6 runs), lsb_ppm_r2=311.788..315.431 (2 of 6 runs), span_low_pct_r2=-16.2002..-15.9904 (2 of 6 runs), span_high_pct_r2=15.9055..16.0684 (2 of 6 runs), mid_ua_r2=65.1563..66.8225 (2 of 6 runs) |   | 380 |
| fast_hot_low | misses | idac_dnl_min missed on the schematic: -0.556689 LSB (at least -0.5) at fast_hot_low sample 6; 6 values from -0.55669 to -0.15684, 1 outside<br>idac_dnl_max met on the schematic: 0.366662 LSB (at most 1) at fast_hot_low sample 1; 6 values from 0.093512 to 0.36666 | iout_per_iref_r0=0.8177..0.82529(sigma 0.00323), iout_per_iref_r1=1.0145..1.0264(sigma 0.00397), iout_per_iref_r2=1.2718..1.286(sigma 0.00475), iout_per_iref_r3=1.6046..1.6172(sigma 0.0046), iout_per_iref_r4=1.9865..1.9959(sigma 0.00373), iout_per_iref_r5=2.4764..2.4934(sigma 0.00628), iout_per_iref_r6=3.0936..3.1131(sigma 0.00824), iout_per_iref_r7=3.8155..3.8361(sigma 0.00752), range_ratio_min=1.227..1.2346(sigma 0.00273), range_ratio_max=1.2541..1.2614(sigma 0.00257), iout_per_iref=1.9865..1.9959(sigma 0.00373), iout_per_iref_ppm_per_mv=-21.753..-19.79(sigma 0.84), ranges_judged_low=2..3(sigma 0.408), ranges_judged_high=5, headroom_reference_mv=12.95..33.389(sigma 7.22), headroom_reference_cascode_mv=-25.676..-2.355(sigma 8.11), headroom_offset_mv=21.598..44.83(sigma 8.01), headroom_offset_cascode_mv=315.29..338.26(sigma 8.08), headroom_keep_mv=21.253..44.052(sigma 7.83), headroom_keep_cascode_mv=139.15..198.46(sigma 20.7), headroom_segment_mv=19.026..42.161(sigma 8.01), headroom_cascode_mv=106.42..160.6(sigma 18.9), headroom_segout_stage_mv=-7.569..39.502(sigma 17.1), headroom_finout_stage_mv=-86.946..-62.879(sigma 8.66), headroom_finger_mv=-63.792..-36.487(sigma 10.3), headroom_lsb_mv=-80.486..-58.952(sigma 7.28), headroom_bias_mv=-7.21..-2.733(sigma 1.54), reference_switch_mv=5.8982..6.376(sigma 0.197), glitch_447_448_lsb=174.1 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=132.4 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=231.3 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=35.63 (1 of 6 runs), settle_512_514_ns=2.25 (1 of 6 runs), glitch_514_512_lsb=30.27 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=165.1 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.417442..-0.113461, dnl_min_code_r3=48..996, dnl_max_r3=0.0894456..0.189529, dnl_max_code_r3=162..1022, inl_max_r3=2.12187..5.86157, lsb_ppm_r3=311.752..315.198, span_low_pct_r3=-16.1881..-15.9859, span_high_pct_r3=15.8793..16.0566, mid_ua_r3=78.9692..83.3151, dnl_min_r4=-0.47611..-0.131935, dnl_min_code_r4=48..996, dnl_max_r4=0.0884868..0.259766, dnl_max_code_r4=879..1023, inl_max_r4=1.99333..5.59343, lsb_ppm_r4=311.727..314.997, span_low_pct_r4=-16.1778..-15.9821, span_high_pct_r4=15.8808..16.0464, mid_ua_r4=97.765..102.859, dnl_min_r5=-0.556689..-0.156836, dnl_min_code_r5=48..916, dnl_max_r5=0.0935123..0.366662, dnl_max_code_r5=880..1023, inl_max_r5=1.94604..5.3286, lsb_ppm_r5=311.692..314.776, span_low_pct_r5=-16.1666..-15.9776, span_high_pct_r5=15.8815..16.035, mid_ua_r5=122.039..128.196, dnl_min=-0.556689..-0.156836, dnl_min_range=5, dnl_max=0.0935123..0.366662, dnl_max_range=5, power_uw=335.593..351.417, cell_core_lsb=0.000572952..0.00281662, settle_ns=2.25 (1 of 6 runs), glitch_lsb=231.307 (1 of 6 runs), sweep_cpu_s=20.53..28.74, cpu_s=56.52..75.9, dnl_min_r2=-0.100059 (1 of 6 runs), dnl_min_code_r2=48 (1 of 6 runs), dnl_max_r2=0.090684 (1 of 6 runs), dnl_max_code_r2=443 (1 of 6 runs), inl_max_r2=2.26163 (1 of 6 runs), lsb_ppm_r2=315.407 (1 of 6 runs), span_low_pct_r2=-16.199 (1 of 6 runs), span_high_pct_r2=16.0671 (1 of 6 runs), mid_ua_r2=66.1185 (1 of 6 runs) |   | 389 |
| slow_cold_bcs | holds | idac_dnl_min met on the schematic: -0.253078 LSB (at least -0.5) at slow_cold_bcs sample 3; 6 values from -0.25308 to -0.12288<br>idac_dnl_max met on the schematic: 0.204311 LSB (at most 1) at slow_cold_bcs sample 2; 6 values from 0.14705 to 0.20431 | iout_per_iref_r0=0.81968..0.82974(sigma 0.00404), iout_per_iref_r1=1.0181..1.0315(sigma 0.00472), iout_per_iref_r2=1.2761..1.2917(sigma 0.00578), iout_per_iref_r3=1.6101..1.624(sigma 0.00512), iout_per_iref_r4=1.987..2.0034(sigma 0.00651), iout_per_iref_r5=2.4731..2.5026(sigma 0.0107), iout_per_iref_r6=3.0793..3.1258(sigma 0.0177), iout_per_iref_r7=3.7794..3.8472(sigma 0.0232), range_ratio_min=1.2236..1.2306(sigma 0.00253), range_ratio_max=1.2539..1.2624(sigma 0.00299), iout_per_iref=1.987..2.0034(sigma 0.00651), iout_per_iref_ppm_per_mv=-1.1572..20.589(sigma 8.14), ranges_judged_low=1, ranges_judged_high=4, headroom_reference_mv=5.738..30.726(sigma 8.58), headroom_reference_cascode_mv=253.94..279.64(sigma 8.85), headroom_offset_mv=15.866..40.605(sigma 8.54), headroom_offset_cascode_mv=284.73..310.84(sigma 8.99), headroom_keep_mv=13.639..38.033(sigma 8.36), headroom_keep_cascode_mv=-19.767..46.882(sigma 23.7), headroom_segment_mv=11.119..35.693(sigma 8.39), headroom_cascode_mv=-35.549..29.394(sigma 23.3), headroom_segout_stage_mv=163.36..220.46(sigma 20.6), headroom_finout_stage_mv=17.493..51.523(sigma 12.3), headroom_finger_mv=33.464..66.459(sigma 12.3), headroom_lsb_mv=28.218..58.608(sigma 10.3), headroom_bias_mv=99.825..144.6(sigma 16), reference_switch_mv=9.5744..10.182(sigma 0.253), glitch_447_448_lsb=153.3 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=158.3 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=202.2 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=42.56 (1 of 6 runs), settle_512_514_ns=2.052 (1 of 6 runs), glitch_514_512_lsb=28.52 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=189.1 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r1=-0.205375..-0.122878, dnl_min_code_r1=15..1012, dnl_max_r1=0.140605..0.204311, dnl_max_code_r1=132..841, inl_max_r1=3.23499..8.37242, lsb_ppm_r1=311.693..316.476, span_low_pct_r1=-16.252..-16.0106, span_high_pct_r1=15.844..16.1235, mid_ua_r1=66.1067..69.9743, dnl_min_r2=-0.200547..-0.120198, dnl_min_code_r2=15..1012, dnl_max_r2=0.137678..0.197914, dnl_max_code_r2=132..841, inl_max_r2=2.98953..7.83742, lsb_ppm_r2=311.609..316.048, span_low_pct_r2=-16.2303..-16.0011, span_high_pct_r2=15.847..16.1014, mid_ua_r2=83.1464..87.4839, dnl_min_r3=-0.195584..-0.115932, dnl_min_code_r3=15..1012, dnl_max_r3=0.134741..0.19116, dnl_max_code_r3=132..841, inl_max_r3=2.71131..7.30369, lsb_ppm_r3=311.481..315.486, span_low_pct_r3=-16.2036..-15.9898, span_high_pct_r3=15.8489..16.0706, mid_ua_r3=104.224..110.28, dnl_min_r4=-0.253078..-0.111965, dnl_min_code_r4=99..1012, dnl_max_r4=0.139921..0.184893, dnl_max_code_r4=128..841, inl_max_r4=2.79174..6.81173, lsb_ppm_r4=311.257..314.642, span_low_pct_r4=-16.1683..-15.9759, span_high_pct_r4=15.8483..16.0196, mid_ua_r4=128.899..135.961, dnl_min=-0.253078..-0.122878, dnl_min_range=1..4, dnl_max=0.147045..0.204311, dnl_max_range=1..4, power_uw=370.41..389.399, cell_core_lsb=0.00066695..0.00145166, settle_ns=2.25 (1 of 6 runs), glitch_lsb=202.156 (1 of 6 runs), sweep_cpu_s=37.28..59.81, cpu_s=77.1..107.4 |   | 551 |
| fast_cold_wcs | holds | idac_dnl_min met on the schematic: -0.203368 LSB (at least -0.5) at fast_cold_wcs sample 1; 6 values from -0.20337 to -0.12007<br>idac_dnl_max met on the schematic: 0.201549 LSB (at most 1) at fast_cold_wcs sample 2; 6 values from 0.13785 to 0.20155 | iout_per_iref_r0=0.81303..0.82426(sigma 0.00479), iout_per_iref_r1=1.0098..1.0249(sigma 0.00542), iout_per_iref_r2=1.2658..1.2835(sigma 0.00671), iout_per_iref_r3=1.5988..1.6145(sigma 0.00585), iout_per_iref_r4=1.9718..1.9904(sigma 0.00791), iout_per_iref_r5=2.4569..2.4891(sigma 0.0125), iout_per_iref_r6=3.0715..3.1183(sigma 0.0185), iout_per_iref_r7=3.7982..3.8504(sigma 0.0198), range_ratio_min=1.2262..1.2346(sigma 0.00283), range_ratio_max=1.2558..1.2639(sigma 0.00303), iout_per_iref=1.9718..1.9904(sigma 0.00791), iout_per_iref_ppm_per_mv=1.719..2.4479(sigma 0.256), ranges_judged_low=3, ranges_judged_high=6, headroom_reference_mv=25.358..51.682(sigma 9.07), headroom_reference_cascode_mv=142.67..170.56(sigma 9.57), headroom_offset_mv=31.383..58.355(sigma 9.27), headroom_offset_cascode_mv=494.81..523.33(sigma 9.77), headroom_keep_mv=30.542..57.327(sigma 9.13), headroom_keep_cascode_mv=220.8..296.92(sigma 26.7), headroom_segment_mv=28.174..55.223(sigma 9.3), headroom_cascode_mv=204.76..278.58(sigma 26), headroom_segout_stage_mv=124.26..187.37(sigma 22.8), headroom_finout_stage_mv=-8.2058..28.714(sigma 13.7), headroom_finger_mv=17.995..55.329(sigma 13.6), headroom_lsb_mv=3.0723..36.892(sigma 11.7), headroom_bias_mv=105.65..143.65(sigma 14.3), reference_switch_mv=3.363..3.87(sigma 0.191), glitch_447_448_lsb=234.6 (1 of 6 runs), settle_447_448_ns=2.25 (1 of 6 runs), glitch_448_447_lsb=195.2 (1 of 6 runs), settle_448_447_ns=2.25 (1 of 6 runs), glitch_511_512_lsb=347 (1 of 6 runs), settle_511_512_ns=2.25 (1 of 6 runs), glitch_512_514_lsb=57.27 (1 of 6 runs), settle_512_514_ns=2.077 (1 of 6 runs), glitch_514_512_lsb=47.45 (1 of 6 runs), settle_514_512_ns=2.25 (1 of 6 runs), glitch_512_511_lsb=244.5 (1 of 6 runs), settle_512_511_ns=2.25 (1 of 6 runs), dnl_min_r3=-0.203368..-0.120068, dnl_min_code_r3=15..1012, dnl_max_r3=0.137847..0.201549, dnl_max_code_r3=132..841, inl_max_r3=3.29585..8.45376, lsb_ppm_r3=311.928..316.854, span_low_pct_r3=-16.27..-16.0238, span_high_pct_r3=15.8544..16.1441, mid_ua_r3=66.8971..71.5457, dnl_min_r4=-0.200114..-0.117912, dnl_min_code_r4=15..1012, dnl_max_r4=0.136217..0.195217, dnl_max_code_r4=132..841, inl_max_r4=3.07415..7.94527, lsb_ppm_r4=311.9..316.532, span_low_pct_r4=-16.2531..-16.0173, span_high_pct_r4=15.8588..16.1281, mid_ua_r4=82.7208..88.1818, dnl_min_r5=-0.19599..-0.115739, dnl_min_code_r5=15..1012, dnl_max_r5=0.132957..0.187972, dnl_max_code_r5=132..841, inl_max_r5=2.84578..7.42519, lsb_ppm_r5=311.866..316.193, span_low_pct_r5=-16.2353..-16.0101, span_high_pct_r5=15.8634..16.1112, mid_ua_r5=103.259..109.864, dnl_min_r6=-0.191037..-0.111489, dnl_min_code_r6=15..1012, dnl_max_r6=0.129539..0.181197, dnl_max_code_r6=175..841, inl_max_r6=2.61906..6.89213, lsb_ppm_r6=311.831..315.848, span_low_pct_r6=-16.2173..-16.0031, span_high_pct_r6=15.8677..16.0939, mid_ua_r6=128.946..137.33, dnl_min=-0.203368..-0.120068, dnl_min_range=3, dnl_max=0.137847..0.201549, dnl_max_range=3, power_uw=380.538..403.771, cell_core_lsb=0.00156125..0.00383495, settle_ns=2.25 (1 of 6 runs), glitch_lsb=347.007 (1 of 6 runs), sweep_cpu_s=37.36..73.7, cpu_s=108..139.6 |   | 745 |

## idac_settle (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | idac_range_settle met on the schematic: 0.281571 % (at most 0.5) at slow_cold<br>idac_range_residual met on the schematic: 0.0585121 % (at most 0.25) at slow_cold | count_error_pct=0.28157, error_128ns_pct=6.4343, residual_pct=0.058512, bypass_us=2.4192, step_pct=24.981, settled_ua=104.17, cpu_s=19.06 |   | 22 |
| fast_hot | holds | idac_range_settle met on the schematic: 0.319031 % (at most 0.5) at fast_hot<br>idac_range_residual met on the schematic: 0.232814 % (at most 0.25) at fast_hot | count_error_pct=0.31903, error_128ns_pct=0.84883, residual_pct=0.23281, bypass_us=1.6446, step_pct=25.306, settled_ua=101.9, cpu_s=16.19 |   | 19 |
| fast_hot_low | holds | idac_range_settle met on the schematic: 0.333805 % (at most 0.5) at fast_hot_low<br>idac_range_residual met on the schematic: 0.226292 % (at most 0.25) at fast_hot_low | count_error_pct=0.33381, error_128ns_pct=0.9592, residual_pct=0.22629, bypass_us=1.5844, step_pct=25.301, settled_ua=100.77, cpu_s=18.62 |   | 21 |
| slow_cold_bcs | holds | idac_range_settle met on the schematic: 0.174877 % (at most 0.5) at slow_cold_bcs<br>idac_range_residual met on the schematic: 0.22584 % (at most 0.25) at slow_cold_bcs | count_error_pct=0.17488, error_128ns_pct=6.0909, residual_pct=0.22584, bypass_us=1.4603, step_pct=24.889, settled_ua=133.47, cpu_s=16.98 |   | 19 |
| fast_cold_wcs | misses | idac_range_settle missed on the schematic: 0.564234 % (at most 0.5) at fast_cold_wcs<br>idac_range_residual missed on the schematic: 0.543437 % (at most 0.25) at fast_cold_wcs | count_error_pct=0.56423, error_128ns_pct=1.0455, residual_pct=0.54344, bypass_us=3.5077, step_pct=25.684, settled_ua=86.303, cpu_s=17.88 |   | 21 |

## model (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | lock_time met on the schematic: 79.9 us (at most 100) at slow_cold<br>ber_poles_low met on the schematic: -18.52 (at most -12) at slow_cold<br>ber_poles_high met on the schematic: -20.75 (at most -12) at slow_cold<br>margin_1e15 missed on the schematic: 0.04 UI (at least 0.1) at slow_cold (stretch)<br>ring_phase_noise met on the schematic: -90.9188 dBc/Hz (at most -87) at slow_cold | lock_time_us=79.9, log10_ber_poles_low=-18.52, log10_ber_poles_high=-20.75, margin_ui_1e15=0.04, log10_ber_nominal=-18.55, eye_width_ui=0.75, eye_height_mv=604, eye_width_rj_ui=0.7188, dither_ui_pp=0.0708, ring_settle_ns=3.829, table_range=5, range_kept=5, rate_bits_per_run=16005, estimate_noise_mv_rms=1.254, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0322, estimate_jitter_ui_rms=0.0369, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=40.232, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.99251, ctle_fz_mhz=180.07, ctle_fp1_mhz=716.11, ctle_fp2_mhz=881.08, ctle_fit_error_db=0.52142, ctle_noise_mv_rms=0.75627, slicer_noise_mv_rms=1.2538, slicer_offset_mv=0.08015, trim_lsb_mv=1.3052, decision_delay_ps=263.08, decision_delay_spread_ps=29.4438, ring_f_mid_mhz=508.568, ring_f_min_mhz=364.848, ring_f_max_mhz=695.327, response_swing_mv=720.229, response_crosstalk_mv=20.386, ring_range0_mhz=194.925, ring_range1_mhz=236.949, ring_range2_mhz=290.228, ring_range3_mhz=354.296, ring_range4_mhz=424.603, ring_range5_mhz=508.53, ring_range6_mhz=602.7, ring_range7_mhz=696.384, ring_fm_noise_hz_3mhz=28.9876, ring_fm_noise_hz_10mhz=24.5211, ring_pn_dbc_1mhz=-90.9188, ring_jitter_hp3mhz_ui=0.0314705, ring_dfdv_iin_mhz_per_mv=3.8259, ring_dfdv_vbp_mhz_per_mv=3.35453, ring_noise_iin_nv_1mhz=10.1774, ring_fm_noise_share_bias_pct=0.116479, ring_fm_noise_share_idac_pct=48.0567, ring_fm_noise_share_ring_pct=51.8269, ring_anchor_low_band=7, ring_anchor_low_code=658, ring_anchor_low_mhz=500.151, ring_anchor_low_sweep_ppm=104, ring_anchor_high_band=8, ring_anchor_high_code=445, ring_anchor_high_mhz=500.237, ring_anchor_high_sweep_ppm=-101.3, ring_anchor_shunt=0, cpu_ctle_small_signal_s=3.99744, cpu_responses_s=7.87074, cpu_slicer_search_s=20.7963, cpu_ring_table_s=130.805, cpu_ring_noise_s=56.7485, cpu_model_s=13.4192, cpu_s=234.626 |   | 238 |
| fast_hot | holds | lock_time met on the schematic: 90.09 us (at most 100) at fast_hot<br>ber_poles_low met on the schematic: -14.75 (at most -12) at fast_hot<br>ber_poles_high met on the schematic: -13.64 (at most -12) at fast_hot<br>margin_1e15 missed on the schematic: 0 UI (at least 0.1) at fast_hot (stretch)<br>ring_phase_noise met on the schematic: -88.3298 dBc/Hz (at most -87) at fast_hot | lock_time_us=90.09, log10_ber_poles_low=-14.75, log10_ber_poles_high=-13.64, margin_ui_1e15=0, log10_ber_nominal=-13.63, eye_width_ui=0.8594, eye_height_mv=514.1, eye_width_rj_ui=0.8125, dither_ui_pp=0.1009, ring_settle_ns=5.294, table_range=4, range_kept=4, rate_bits_per_run=16005, estimate_noise_mv_rms=1.3, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0508, estimate_jitter_ui_rms=0.0539, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=54.203, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.95215, ctle_fz_mhz=299.58, ctle_fp1_mhz=1218.1, ctle_fp2_mhz=1408.1, ctle_fit_error_db=0.14621, ctle_noise_mv_rms=0.8308, slicer_noise_mv_rms=1.3001, slicer_offset_mv=-1.2736, trim_lsb_mv=2.5636, decision_delay_ps=172.384, decision_delay_spread_ps=19.1221, ring_f_mid_mhz=495.746, ring_f_min_mhz=354.023, ring_f_max_mhz=671.199, response_swing_mv=653.484, response_crosstalk_mv=18.832, ring_range0_mhz=204.339, ring_range1_mhz=251.091, ring_range2_mhz=316.002, ring_range3_mhz=398.536, ring_range4_mhz=494.62, ring_range5_mhz=614.662, ring_range6_mhz=755.971, ring_range7_mhz=903.641, ring_fm_noise_hz_3mhz=41.9442, ring_fm_noise_hz_10mhz=37.4284, ring_pn_dbc_1mhz=-88.3298, ring_jitter_hp3mhz_ui=0.0423575, ring_dfdv_iin_mhz_per_mv=3.76841, ring_dfdv_vbp_mhz_per_mv=3.62648, ring_noise_iin_nv_1mhz=13.9187, ring_fm_noise_share_bias_pct=0.495859, ring_fm_noise_share_idac_pct=52.5791, ring_fm_noise_share_ring_pct=46.9251, ring_anchor_low_band=9, ring_anchor_low_code=511, ring_anchor_low_mhz=499.461, ring_anchor_low_sweep_ppm=-161, ring_anchor_high_band=10, ring_anchor_high_code=426, ring_anchor_high_mhz=500.052, ring_anchor_high_sweep_ppm=-234.8, ring_anchor_shunt=0, cpu_ctle_small_signal_s=2.55102, cpu_responses_s=5.22204, cpu_slicer_search_s=21.9402, cpu_ring_table_s=139.811, cpu_ring_noise_s=22.8084, cpu_model_s=13.821, cpu_s=207.109 |   | 210 |
| fast_hot_low | holds | lock_time met on the schematic: 92.07 us (at most 100) at fast_hot_low<br>ber_poles_low met on the schematic: -15.13 (at most -12) at fast_hot_low<br>ber_poles_high met on the schematic: -14.74 (at most -12) at fast_hot_low<br>margin_1e15 missed on the schematic: 0 UI (at least 0.1) at fast_hot_low (stretch)<br>ring_phase_noise met on the schematic: -88.2787 dBc/Hz (at most -87) at fast_hot_low | lock_time_us=92.07, log10_ber_poles_low=-15.13, log10_ber_poles_high=-14.74, margin_ui_1e15=0, log10_ber_nominal=-13.89, eye_width_ui=0.8594, eye_height_mv=491.9, eye_width_rj_ui=0.8125, dither_ui_pp=0.0953, ring_settle_ns=5.235, table_range=4, range_kept=4, rate_bits_per_run=16005, estimate_noise_mv_rms=1.276, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0493, estimate_jitter_ui_rms=0.0525, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=54.523, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.90822, ctle_fz_mhz=299.41, ctle_fp1_mhz=1161.3, ctle_fp2_mhz=1418.8, ctle_fit_error_db=0.11227, ctle_noise_mv_rms=0.79254, slicer_noise_mv_rms=1.276, slicer_offset_mv=-0.8242, trim_lsb_mv=2.1269, decision_delay_ps=190.016, decision_delay_spread_ps=27.9097, ring_f_mid_mhz=533.202, ring_f_min_mhz=384.279, ring_f_max_mhz=717.358, response_swing_mv=653.484, response_crosstalk_mv=18.8418, ring_range0_mhz=225.634, ring_range1_mhz=276.793, ring_range2_mhz=347.212, ring_range3_mhz=434.39, ring_range4_mhz=532.144, ring_range5_mhz=649.326, ring_range6_mhz=780.096, ring_range7_mhz=909.183, ring_fm_noise_hz_3mhz=42.2199, ring_fm_noise_hz_10mhz=37.6916, ring_pn_dbc_1mhz=-88.2787, ring_jitter_hp3mhz_ui=0.0424855, ring_dfdv_iin_mhz_per_mv=3.78967, ring_dfdv_vbp_mhz_per_mv=3.67666, ring_noise_iin_nv_1mhz=13.9204, ring_fm_noise_share_bias_pct=0.494158, ring_fm_noise_share_idac_pct=52.5574, ring_fm_noise_share_ring_pct=46.9485, ring_anchor_low_band=5, ring_anchor_low_code=610, ring_anchor_low_mhz=500.001, ring_anchor_low_sweep_ppm=-271.4, ring_anchor_high_band=6, ring_anchor_high_code=503, ring_anchor_high_mhz=499.474, ring_anchor_high_sweep_ppm=-568, ring_anchor_shunt=0, cpu_ctle_small_signal_s=3.06779, cpu_responses_s=5.78831, cpu_slicer_search_s=21.9529, cpu_ring_table_s=122.581, cpu_ring_noise_s=31.9882, cpu_model_s=12.69, cpu_s=198.967 |   | 202 |
| slow_cold_bcs | holds | lock_time met on the schematic: 79.02 us (at most 100) at slow_cold_bcs<br>ber_poles_low met on the schematic: -18.25 (at most -12) at slow_cold_bcs<br>ber_poles_high met on the schematic: -18.21 (at most -12) at slow_cold_bcs<br>margin_1e15 missed on the schematic: 0.034 UI (at least 0.1) at slow_cold_bcs (stretch)<br>ring_phase_noise met on the schematic: -90.3037 dBc/Hz (at most -87) at slow_cold_bcs | lock_time_us=79.02, log10_ber_poles_low=-18.25, log10_ber_poles_high=-18.21, margin_ui_1e15=0.034, log10_ber_nominal=-17.6, eye_width_ui=0.8125, eye_height_mv=527.9, eye_width_rj_ui=0.7656, dither_ui_pp=0.0864, ring_settle_ns=3.691, table_range=4, range_kept=4, rate_bits_per_run=16005, estimate_noise_mv_rms=1.218, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0395, estimate_jitter_ui_rms=0.0434, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=43.185, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=0.95253, ctle_fz_mhz=244.83, ctle_fp1_mhz=940.83, ctle_fp2_mhz=947.62, ctle_fit_error_db=0.54879, ctle_noise_mv_rms=0.69456, slicer_noise_mv_rms=1.2175, slicer_offset_mv=0.3806, trim_lsb_mv=1.2922, decision_delay_ps=267.431, decision_delay_spread_ps=29.4048, ring_f_mid_mhz=539.791, ring_f_min_mhz=398.759, ring_f_max_mhz=712.279, response_swing_mv=653.391, response_crosstalk_mv=18.8589, ring_range0_mhz=253.953, ring_range1_mhz=307.84, ring_range2_mhz=375.062, ring_range3_mhz=454.49, ring_range4_mhz=539.818, ring_range5_mhz=638.47, ring_range6_mhz=742.921, ring_range7_mhz=838.842, ring_fm_noise_hz_3mhz=30.3864, ring_fm_noise_hz_10mhz=25.5041, ring_pn_dbc_1mhz=-90.3037, ring_jitter_hp3mhz_ui=0.034411, ring_dfdv_iin_mhz_per_mv=4.00403, ring_dfdv_vbp_mhz_per_mv=3.50975, ring_noise_iin_nv_1mhz=10.4555, ring_fm_noise_share_bias_pct=0.223315, ring_fm_noise_share_idac_pct=50.5182, ring_fm_noise_share_ring_pct=49.2584, ring_anchor_low_band=5, ring_anchor_low_code=556, ring_anchor_low_mhz=500.135, ring_anchor_low_sweep_ppm=40.2, ring_anchor_high_band=6, ring_anchor_high_code=445, ring_anchor_high_mhz=500.043, ring_anchor_high_sweep_ppm=-271.7, ring_anchor_shunt=1, cpu_ctle_small_signal_s=2.98004, cpu_responses_s=6.30843, cpu_slicer_search_s=22.5928, cpu_ring_table_s=171.485, cpu_ring_noise_s=38.4822, cpu_model_s=13.6645, cpu_s=256.437 |   | 259 |
| fast_cold_wcs | holds | lock_time met on the schematic: 79.26 us (at most 100) at fast_cold_wcs<br>ber_poles_low met on the schematic: -14.89 (at most -12) at fast_cold_wcs<br>ber_poles_high met on the schematic: -17.49 (at most -12) at fast_cold_wcs<br>margin_1e15 missed on the schematic: 0.023 UI (at least 0.1) at fast_cold_wcs (stretch)<br>ring_phase_noise met on the schematic: -89.046 dBc/Hz (at most -87) at fast_cold_wcs | lock_time_us=79.26, log10_ber_poles_low=-14.89, log10_ber_poles_high=-17.49, margin_ui_1e15=0.023, log10_ber_nominal=-16.75, eye_width_ui=0.7969, eye_height_mv=634.2, eye_width_rj_ui=0.75, dither_ui_pp=0.103, ring_settle_ns=4.174, table_range=5, range_kept=5, rate_bits_per_run=16005, estimate_noise_mv_rms=1.273, estimate_rj_ui_rms=0.018, estimate_ring_jitter_ui_rms=0.0393, estimate_jitter_ui_rms=0.0432, noisy_runs_unlocked=0, ring_fm_noise_hz_1mhz=49.913, estimate_spacing_error_ps=16.1, estimate_residual_mv=12, ctle_a0=1.0627, ctle_fz_mhz=208.41, ctle_fp1_mhz=1057.2, ctle_fp2_mhz=1057.4, ctle_fit_error_db=0.24666, ctle_noise_mv_rms=0.78743, slicer_noise_mv_rms=1.2728, slicer_offset_mv=-0.9022, trim_lsb_mv=2.096, decision_delay_ps=148.439, decision_delay_spread_ps=15.7445, ring_f_mid_mhz=494.265, ring_f_min_mhz=344.482, ring_f_max_mhz=692.183, response_swing_mv=720.229, response_crosstalk_mv=20.2654, ring_range0_mhz=169.094, ring_range1_mhz=207.954, ring_range2_mhz=259.347, ring_range3_mhz=323.99, ring_range4_mhz=399.147, ring_range5_mhz=494.024, ring_range6_mhz=608.542, ring_range7_mhz=733.638, ring_fm_noise_hz_3mhz=37.3363, ring_fm_noise_hz_10mhz=32.4229, ring_pn_dbc_1mhz=-89.046, ring_jitter_hp3mhz_ui=0.0388447, ring_dfdv_iin_mhz_per_mv=5.07754, ring_dfdv_vbp_mhz_per_mv=4.28562, ring_noise_iin_nv_1mhz=9.52174, ring_fm_noise_share_bias_pct=0.0979753, ring_fm_noise_share_idac_pct=48.6274, ring_fm_noise_share_ring_pct=51.2746, ring_anchor_low_band=8, ring_anchor_low_code=552, ring_anchor_low_mhz=500.115, ring_anchor_low_sweep_ppm=-70.3, ring_anchor_high_band=9, ring_anchor_high_code=507, ring_anchor_high_mhz=500.07, ring_anchor_high_sweep_ppm=346.3, ring_anchor_shunt=0, cpu_ctle_small_signal_s=4.28421, cpu_responses_s=7.4353, cpu_slicer_search_s=20.2697, cpu_ring_table_s=200.707, cpu_ring_noise_s=20.3706, cpu_model_s=13.9228, cpu_s=268.406 |   | 272 |

## eye (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | ctle_eye_width met on the schematic: 0.8047 UI (at least 0.4) at slow_cold<br>ctle_eye_height met on the schematic: 659.9 mV (at least 90) at slow_cold | ctle_output_cm_v=0.8324, vtt_v=0.7986, term_power_mw=0.1469, ctle_power_mw=1.367, bias_power_mw=0.1954, ctle_dc_gain_db=0.09463, ctle_peaking_db=7.061, ctle_peak_frequency_ghz=0.8428, ctle_fit_a0=0.9934, ctle_fit_fz_mhz=181.2, ctle_fit_fp1_mhz=792.4, ctle_fit_fp2_mhz=798.5, ctle_fit_error_db=0.5113, width_ui=0.8047, height_mv=659.9, eye_bits=128, input_width_ui=0.8281, input_height_mv=415.9, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=73.4 |   | 75 |
| fast_hot | holds | ctle_eye_width met on the schematic: 0.875 UI (at least 0.4) at fast_hot<br>ctle_eye_height met on the schematic: 535.7 mV (at least 90) at fast_hot | ctle_output_cm_v=0.79, vtt_v=0.8013, term_power_mw=0.2597, ctle_power_mw=2.749, bias_power_mw=0.3377, ctle_dc_gain_db=-0.3805, ctle_peaking_db=6.796, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9523, ctle_fit_fz_mhz=299.7, ctle_fit_fp1_mhz=1226, ctle_fit_fp2_mhz=1400, ctle_fit_error_db=0.1458, width_ui=0.875, height_mv=535.7, eye_bits=128, input_width_ui=0.8359, input_height_mv=387.3, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=82.3 |   | 84 |
| fast_hot_low | holds | ctle_eye_width met on the schematic: 0.8828 UI (at least 0.4) at fast_hot_low<br>ctle_eye_height met on the schematic: 509.1 mV (at least 90) at fast_hot_low | ctle_output_cm_v=0.7298, vtt_v=0.7984, term_power_mw=0.175, ctle_power_mw=2.171, bias_power_mw=0.2678, ctle_dc_gain_db=-0.7963, ctle_peaking_db=6.618, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9083, ctle_fit_fz_mhz=299.5, ctle_fit_fp1_mhz=1165, ctle_fit_fp2_mhz=1414, ctle_fit_error_db=0.1116, width_ui=0.8828, height_mv=509.1, eye_bits=128, input_width_ui=0.8359, input_height_mv=385.3, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=78.7 |   | 80 |
| slow_cold_bcs | holds | ctle_eye_width met on the schematic: 0.8516 UI (at least 0.4) at slow_cold_bcs<br>ctle_eye_height met on the schematic: 554.2 mV (at least 90) at slow_cold_bcs | ctle_output_cm_v=0.8506, vtt_v=0.7984, term_power_mw=0.1786, ctle_power_mw=1.56, bias_power_mw=0.2304, ctle_dc_gain_db=-0.2525, ctle_peaking_db=6.205, ctle_peak_frequency_ghz=1.002, ctle_fit_a0=0.9528, ctle_fit_fz_mhz=244.3, ctle_fit_fp1_mhz=880.7, ctle_fit_fp2_mhz=1010, ctle_fit_error_db=0.556, width_ui=0.8516, height_mv=554.2, eye_bits=128, input_width_ui=0.8359, input_height_mv=383.4, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=80.1 |   | 82 |
| fast_cold_wcs | holds | ctle_eye_width met on the schematic: 0.8203 UI (at least 0.4) at fast_cold_wcs<br>ctle_eye_height met on the schematic: 673.2 mV (at least 90) at fast_cold_wcs | ctle_output_cm_v=0.8419, vtt_v=0.8012, term_power_mw=0.2182, ctle_power_mw=2.055, bias_power_mw=0.2609, ctle_dc_gain_db=0.6081, ctle_peaking_db=8.318, ctle_peak_frequency_ghz=1.061, ctle_fit_a0=1.063, ctle_fit_fz_mhz=208.5, ctle_fit_fp1_mhz=1054, ctle_fit_fp2_mhz=1061, ctle_fit_error_db=0.2467, width_ui=0.8203, height_mv=673.2, eye_bits=128, input_width_ui=0.8281, input_height_mv=420.5, aggressor1_phase_ui=0, aggressor2_phase_ui=0.25, prbs_order=7, first_bit=0, cpu_s=80.3 |   | 82 |

## slicer (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | slicer_offset met at nominal: 0.2093 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.08861, offset_trimmed_mv=0.2093, cpu_s=20.6 |   | 22 |
| fast_hot | holds | slicer_offset met at nominal: 4.261 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.168, offset_trimmed_mv=4.261, cpu_s=23.3 |   | 24 |
| fast_hot_low | holds | slicer_offset met at nominal: 0.6275 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.05108, offset_trimmed_mv=0.6275, cpu_s=23.4 |   | 25 |
| slow_cold_bcs | holds | slicer_offset met at nominal: 0.1705 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.0005576, offset_trimmed_mv=0.1705, cpu_s=25.1 |   | 26 |
| fast_cold_wcs | holds | slicer_offset met at nominal: 3.357 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.1699, offset_trimmed_mv=3.357, cpu_s=23.5 |   | 25 |

## demux (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold | bit_errors=0, bits_checked=176, input_setup_ps=392.1, input_hold_ps=704.5, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=104.8, decision_delay_min_ps=353.5, decision_delay_max_ps=357.6, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=52.3 |   | 53 |
| fast_hot | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot | bit_errors=0, bits_checked=192, input_setup_ps=440.8, input_hold_ps=712.3, output_setup_ps=1895, output_hold_ps=2049, align_margin_mv=622.2, phase_edge_ps=104.6, decision_delay_min_ps=305.8, decision_delay_max_ps=307.9, clk250_mhz=250, clk125_mhz=125, power_uw=556.2, cpu_s=55.1 |   | 56 |
| fast_hot_low | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot_low | bit_errors=0, bits_checked=192, input_setup_ps=428.2, input_hold_ps=711.4, output_setup_ps=1875, output_hold_ps=2057, align_margin_mv=563.1, phase_edge_ps=104.4, decision_delay_min_ps=316.9, decision_delay_max_ps=319.4, clk250_mhz=250, clk125_mhz=125, power_uw=446.8, cpu_s=49.7 |   | 51 |
| slow_cold_bcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold_bcs | bit_errors=0, bits_checked=176, input_setup_ps=390, input_hold_ps=706.7, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=103.9, decision_delay_min_ps=355, decision_delay_max_ps=359.1, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=51.1 |   | 52 |
| fast_cold_wcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_cold_wcs | bit_errors=0, bits_checked=192, input_setup_ps=454.2, input_hold_ps=709.6, output_setup_ps=1901, output_hold_ps=2043, align_margin_mv=621, phase_edge_ps=106.2, decision_delay_min_ps=299.1, decision_delay_max_ps=301.5, clk250_mhz=250, clk125_mhz=125, power_uw=560.1, cpu_s=56.1 |   | 57 |

## Summary

40 runs, 32 hold, 8 fail or miss, 6466 CPU s in all.

- ring (gauro) at slow_cold: misses, ring_supply missed on the schematic
- ring (gauro) at fast_hot: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- ring (gauro) at fast_hot_low: misses, ring_supply missed on the schematic
- ring (gauro) at slow_cold_bcs: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- ring (gauro) at fast_cold_wcs: misses, ring_drift_temp missed on the schematic; ring_supply missed on the schematic
- idac (gauro) at fast_hot: misses, idac_dnl_min missed on the schematic
- idac (gauro) at fast_hot_low: misses, idac_dnl_min missed on the schematic
- idac_settle (gauro) at fast_cold_wcs: misses, idac_range_settle missed on the schematic; idac_range_residual missed on the schematic
