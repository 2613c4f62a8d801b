# Crossed corners

Written by `tools/crossed_table.py` from the runs of `make crossed CROSSINGS="slow_cold fast_hot fast_hot_low slow_cold_bcs fast_cold_wcs" CROSSED="gauro.eye gauro.slicer gauro.demux"` on commit f7a91ae with uncommitted changes, 2026-12-20 23:56 UTC. Each run is `signoff sim crossed/CONFIG.toml BENCH --corner CROSSING -j 1`, and CPU is the user and system time of that whole command. A row with mismatch samples is judged by signoff only with its samples, so in a run with `--samples 0` its limit is applied here to the nominal figure.

| Crossing | MOS | res, cap, hbt | Supply | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 V | -40 °C |
| fast_hot | ff | bcs | 1.26 V | 105 °C |
| fast_hot_low | ff | bcs | 1.14 V | 105 °C |
| slow_cold_bcs | ss | bcs | 1.14 V | -40 °C |
| fast_cold_wcs | ff | wcs | 1.26 V | -40 °C |

## eye (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | ctle_eye_width met on the schematic: 0.8281 UI (at least 0.4) at slow_cold<br>ctle_eye_height met on the schematic: 644.8 mV (at least 90) at slow_cold | ctle_output_cm_v=0.8324, vtt_v=0.7986, term_power_mw=0.1469, ctle_power_mw=1.367, bias_power_mw=0.1973, ctle_dc_gain_db=0.09463, ctle_peaking_db=7.061, ctle_peak_frequency_ghz=0.8428, ctle_fit_a0=0.9934, ctle_fit_fz_mhz=181.2, ctle_fit_fp1_mhz=792.4, ctle_fit_fp2_mhz=798.5, ctle_fit_error_db=0.5113, width_ui=0.8281, height_mv=644.8, eye_bits=128, input_width_ui=0.7969, input_height_mv=405.1, cpu_s=122.6 |   | 125 |
| fast_hot | holds | ctle_eye_width met on the schematic: 0.875 UI (at least 0.4) at fast_hot<br>ctle_eye_height met on the schematic: 549.3 mV (at least 90) at fast_hot | ctle_output_cm_v=0.79, vtt_v=0.8013, term_power_mw=0.2597, ctle_power_mw=2.749, bias_power_mw=0.4399, ctle_dc_gain_db=-0.3805, ctle_peaking_db=6.796, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9523, ctle_fit_fz_mhz=299.7, ctle_fit_fp1_mhz=1226, ctle_fit_fp2_mhz=1400, ctle_fit_error_db=0.1458, width_ui=0.875, height_mv=549.3, eye_bits=128, input_width_ui=0.7969, input_height_mv=377.2, cpu_s=152.3 |   | 155 |
| fast_hot_low | holds | ctle_eye_width met on the schematic: 0.8594 UI (at least 0.4) at fast_hot_low<br>ctle_eye_height met on the schematic: 518.1 mV (at least 90) at fast_hot_low | ctle_output_cm_v=0.7298, vtt_v=0.7984, term_power_mw=0.175, ctle_power_mw=2.171, bias_power_mw=0.3456, ctle_dc_gain_db=-0.7963, ctle_peaking_db=6.618, ctle_peak_frequency_ghz=1.261, ctle_fit_a0=0.9083, ctle_fit_fz_mhz=299.5, ctle_fit_fp1_mhz=1165, ctle_fit_fp2_mhz=1414, ctle_fit_error_db=0.1116, width_ui=0.8594, height_mv=518.1, eye_bits=128, input_width_ui=0.7969, input_height_mv=376.1, cpu_s=158 |   | 161 |
| slow_cold_bcs | holds | ctle_eye_width met on the schematic: 0.8438 UI (at least 0.4) at slow_cold_bcs<br>ctle_eye_height met on the schematic: 557.7 mV (at least 90) at slow_cold_bcs | ctle_output_cm_v=0.8506, vtt_v=0.7984, term_power_mw=0.1786, ctle_power_mw=1.56, bias_power_mw=0.2365, ctle_dc_gain_db=-0.2525, ctle_peaking_db=6.205, ctle_peak_frequency_ghz=1.002, ctle_fit_a0=0.9528, ctle_fit_fz_mhz=244.3, ctle_fit_fp1_mhz=880.7, ctle_fit_fp2_mhz=1010, ctle_fit_error_db=0.556, width_ui=0.8438, height_mv=557.7, eye_bits=128, input_width_ui=0.8125, input_height_mv=375.4, cpu_s=138.9 |   | 141 |
| fast_cold_wcs | holds | ctle_eye_width met on the schematic: 0.8125 UI (at least 0.4) at fast_cold_wcs<br>ctle_eye_height met on the schematic: 689.9 mV (at least 90) at fast_cold_wcs | ctle_output_cm_v=0.8419, vtt_v=0.8012, term_power_mw=0.2182, ctle_power_mw=2.055, bias_power_mw=0.281, ctle_dc_gain_db=0.6081, ctle_peaking_db=8.318, ctle_peak_frequency_ghz=1.061, ctle_fit_a0=1.063, ctle_fit_fz_mhz=208.5, ctle_fit_fp1_mhz=1054, ctle_fit_fp2_mhz=1061, ctle_fit_error_db=0.2467, width_ui=0.8125, height_mv=689.9, eye_bits=128, input_width_ui=0.7969, input_height_mv=407.1, cpu_s=156.1 |   | 159 |

## slicer (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | slicer_offset met at nominal: 0.3996 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.07581, offset_trimmed_mv=0.3996, cpu_s=31.9 |   | 33 |
| fast_hot | holds | slicer_offset met at nominal: 3.975 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.05295, offset_trimmed_mv=3.975, cpu_s=44.9 |   | 47 |
| fast_hot_low | holds | slicer_offset met at nominal: 0.5683 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.6354, offset_trimmed_mv=0.5683, cpu_s=45.2 |   | 47 |
| slow_cold_bcs | holds | slicer_offset met at nominal: 0.1426 mV (at most 12) | trim_code=32, trim_at_rail=0, ctle_offset_out_mv=0.271, offset_trimmed_mv=0.1426, cpu_s=34.8 |   | 36 |
| fast_cold_wcs | holds | slicer_offset met at nominal: 3.073 mV (at most 12) | trim_code=31, trim_at_rail=0, ctle_offset_out_mv=0.3598, offset_trimmed_mv=3.073, cpu_s=44.6 |   | 46 |

## demux (gauro)

| Crossing | Verdict | Rows | Figures | Failures | CPU s |
|---|---|---|---|---|---|
| slow_cold | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold | bit_errors=0, bits_checked=176, input_setup_ps=392.1, input_hold_ps=704.5, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=104.8, decision_delay_min_ps=353.5, decision_delay_max_ps=357.6, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=90.2 |   | 92 |
| fast_hot | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot | bit_errors=0, bits_checked=192, input_setup_ps=440.8, input_hold_ps=712.3, output_setup_ps=1895, output_hold_ps=2049, align_margin_mv=622.2, phase_edge_ps=104.6, decision_delay_min_ps=305.8, decision_delay_max_ps=307.9, clk250_mhz=250, clk125_mhz=125, power_uw=556.2, cpu_s=105.7 |   | 108 |
| fast_hot_low | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_hot_low | bit_errors=0, bits_checked=192, input_setup_ps=428.2, input_hold_ps=711.4, output_setup_ps=1875, output_hold_ps=2057, align_margin_mv=563.1, phase_edge_ps=104.4, decision_delay_min_ps=316.9, decision_delay_max_ps=319.4, clk250_mhz=250, clk125_mhz=125, power_uw=446.8, cpu_s=107.7 |   | 110 |
| slow_cold_bcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at slow_cold_bcs | bit_errors=0, bits_checked=176, input_setup_ps=390, input_hold_ps=706.7, output_setup_ps=1823, output_hold_ps=2067, align_margin_mv=560.6, phase_edge_ps=103.9, decision_delay_min_ps=355, decision_delay_max_ps=359.1, clk250_mhz=250, clk125_mhz=125, power_uw=402.5, cpu_s=96 |   | 98 |
| fast_cold_wcs | holds | demux_bit_errors met on the schematic: 0 (at most 0) at fast_cold_wcs | bit_errors=0, bits_checked=192, input_setup_ps=454.2, input_hold_ps=709.6, output_setup_ps=1901, output_hold_ps=2043, align_margin_mv=621, phase_edge_ps=106.2, decision_delay_min_ps=299.1, decision_delay_max_ps=301.5, clk250_mhz=250, clk125_mhz=125, power_uw=560.1, cpu_s=96.8 |   | 99 |

## Summary

15 runs, 15 hold, 0 fail or miss, 1457 CPU s in all.
