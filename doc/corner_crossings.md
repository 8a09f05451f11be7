# Corner crossings

Every block's shortest bench was run once at the crossings of process, supply, temperature and passive corners that the specification's ranges allow, outside sign-off. All figures are schematic, without mismatch, from `make crossings` (`python3 benches/blocks/crossings.py`). Any row can be run again alone with the command in its last column. This table is from the run of commit fb8eb0c, 2026-12-26, `make crossings JOBS=8`, 13.1 minutes on eight cores. Its circuits and benches are those of clean-clone run 8 (commit 0447c08) but for a source of 5 ns breakpoints in the startup bench, which was taken out after this run; with the bench as committed the startup rows at ff_cold_3v0 and ss_bcs have no figure and those at ff_cold_3v6 and ss_cold_3v6 met the row (doc/failures/crossing-restart-ss-cold.md). After run 8 the startup bench takes KLU below -20 C; those four cold cases were run again alone with it (`crossings.py --case C --bench startup`): ff_cold_3v0 and ss_bcs still stop 70 to 80 ns after the EN edge, and ff_cold_3v6 and ss_cold_3v6 meet the row at 0.0076 and 0.0515 %.

## Cases

| Case | Process | VDD (V) | Temperature (C) | res, cap, hbt |
| --- | --- | --- | --- | --- |
| ss_hot_3v0 | ss | 3.0 | 125 | wcs |
| ss_hot_3v6 | ss | 3.6 | 125 | wcs |
| ff_cold_3v0 | ff | 3.0 | -40 | bcs |
| ff_cold_3v6 | ff | 3.6 | -40 | bcs |
| ff_hot_3v0 | ff | 3.0 | 125 | bcs |
| ss_cold_3v6 | ss | 3.6 | -40 | wcs |
| ss_bcs | ss | 3.0 | -40 | bcs |
| ff_wcs | ff | 3.6 | 125 | wcs |

Block decks (loop_ota_dc, out_buffer_dc, out_buffer_stability, trim_mux_dc, sensor_code) run through benches/blocks/run.py with --set for every setting of the case. The sign-off decks (function, dcpsr, startup, loop_stability, cascode_margin, pin_levels) run through `signoff sim` on a configuration of one corner that crossings.py writes for each case (build/crossings/crossings_CASE.toml), so that cases can run side by side. These files are not committed and hold no limits. sensor_code is the whole sensor at trim codes 0 and 31, where the buffer input is lowest and highest. The out_buffer_stability phase margins are read from its probe files by benches/loop_gain.py.

Limits marked specification are the specification's rows. Limits marked design are the block's own design figures, which gate nothing in sign-off.

## Results

| Case | Block | Figure | Limit | Value | State | Command |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot_3v0 | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 68.256 | pass | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.14261 | pass | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.14278 | pass | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.14261 | pass | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | -0.027567 | pass | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.26708 | miss | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | gm_us |  | 26.059 | recorded | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | loop_ota | idd_ua |  | 17.832 | recorded | `crossings.py --case ss_hot_3v0 --bench loop_ota_dc` |
| ss_hot_3v0 | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.029331 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_dc` |
| ss_hot_3v0 | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.011687 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_dc` |
| ss_hot_3v0 | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0013917 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_dc` |
| ss_hot_3v0 | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 0.65067 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_dc` |
| ss_hot_3v0 | out_buffer | idd_ua |  | 25.554 | recorded | `crossings.py --case ss_hot_3v0 --bench out_buffer_dc` |
| ss_hot_3v0 | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 0.00039904 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_dc` |
| ss_hot_3v0 | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 81.667 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_stability` |
| ss_hot_3v0 | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 81.75 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_stability` |
| ss_hot_3v0 | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 81.671 | pass | `crossings.py --case ss_hot_3v0 --bench out_buffer_stability` |
| ss_hot_3v0 | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ss_hot_3v0 --bench trim_mux_dc` |
| ss_hot_3v0 | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ss_hot_3v0 --bench trim_mux_dc` |
| ss_hot_3v0 | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44505 | pass | `crossings.py --case ss_hot_3v0 --bench trim_mux_dc` |
| ss_hot_3v0 | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44505 | pass | `crossings.py --case ss_hot_3v0 --bench trim_mux_dc` |
| ss_hot_3v0 | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.71533 | pass | `crossings.py --case ss_hot_3v0 --bench trim_mux_dc` |
| ss_hot_3v0 | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.9178 | pass | `crossings.py --case ss_hot_3v0 --bench trim_mux_dc` |
| ss_hot_3v0 | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.025875 | pass | `crossings.py --case ss_hot_3v0 --bench sensor_code` |
| ss_hot_3v0 | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.026578 | pass | `crossings.py --case ss_hot_3v0 --bench sensor_code` |
| ss_hot_3v0 | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 0.7098 | pass | `crossings.py --case ss_hot_3v0 --bench sensor_code` |
| ss_hot_3v0 | out_buffer | vptat_v_0 |  | 1.4743 | recorded | `crossings.py --case ss_hot_3v0 --bench sensor_code` |
| ss_hot_3v0 | out_buffer | vptat_v_31 |  | 1.6977 | recorded | `crossings.py --case ss_hot_3v0 --bench sensor_code` |
| ss_hot_3v0 | sensor | error_c | <= 2 (specification) | 0.11071 | pass | `crossings.py --case ss_hot_3v0 --bench function` |
| ss_hot_3v0 | sensor | trim_code | 1 to 30 (design, code off both ends) | 17 | pass | `crossings.py --case ss_hot_3v0 --bench function` |
| ss_hot_3v0 | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00093255 | pass | `crossings.py --case ss_hot_3v0 --bench dcpsr` |
| ss_hot_3v0 | sensor | settle_error_pct | <= 1 (specification) | 0.18804 | pass | `crossings.py --case ss_hot_3v0 --bench startup` |
| ss_hot_3v0 | sensor | idd_ua |  | 79.317 | recorded | `crossings.py --case ss_hot_3v0 --bench startup` |
| ss_hot_3v0 | sensor | pm_deg | >= 50 (specification) | 63.234 | pass | `crossings.py --case ss_hot_3v0 --bench loop_stability` |
| ss_hot_3v0 | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.26901 | pass | `crossings.py --case ss_hot_3v0 --bench cascode_margin` |
| ss_hot_3v0 | sensor | mirror_margin_min_v |  | 0.17132 | recorded | `crossings.py --case ss_hot_3v0 --bench cascode_margin` |
| ss_hot_3v0 | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | 0.0010607 | pass | `crossings.py --case ss_hot_3v0 --bench pin_levels` |
| ss_hot_3v0 | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | 0.65818 | pass | `crossings.py --case ss_hot_3v0 --bench pin_levels` |
| ss_hot_3v6 | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 67.606 | pass | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.14374 | pass | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.14394 | pass | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.1437 | pass | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | -0.026975 | pass | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.2915 | miss | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | gm_us |  | 26.139 | recorded | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | loop_ota | idd_ua |  | 17.851 | recorded | `crossings.py --case ss_hot_3v6 --bench loop_ota_dc` |
| ss_hot_3v6 | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.031017 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_dc` |
| ss_hot_3v6 | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.012037 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_dc` |
| ss_hot_3v6 | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0014517 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_dc` |
| ss_hot_3v6 | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 1.2496 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_dc` |
| ss_hot_3v6 | out_buffer | idd_ua |  | 25.706 | recorded | `crossings.py --case ss_hot_3v6 --bench out_buffer_dc` |
| ss_hot_3v6 | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 0.00046709 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_dc` |
| ss_hot_3v6 | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 81.602 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_stability` |
| ss_hot_3v6 | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 81.672 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_stability` |
| ss_hot_3v6 | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 81.603 | pass | `crossings.py --case ss_hot_3v6 --bench out_buffer_stability` |
| ss_hot_3v6 | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ss_hot_3v6 --bench trim_mux_dc` |
| ss_hot_3v6 | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ss_hot_3v6 --bench trim_mux_dc` |
| ss_hot_3v6 | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44505 | pass | `crossings.py --case ss_hot_3v6 --bench trim_mux_dc` |
| ss_hot_3v6 | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44505 | pass | `crossings.py --case ss_hot_3v6 --bench trim_mux_dc` |
| ss_hot_3v6 | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.70925 | pass | `crossings.py --case ss_hot_3v6 --bench trim_mux_dc` |
| ss_hot_3v6 | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.86435 | pass | `crossings.py --case ss_hot_3v6 --bench trim_mux_dc` |
| ss_hot_3v6 | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.027518 | pass | `crossings.py --case ss_hot_3v6 --bench sensor_code` |
| ss_hot_3v6 | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.028259 | pass | `crossings.py --case ss_hot_3v6 --bench sensor_code` |
| ss_hot_3v6 | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 1.3087 | pass | `crossings.py --case ss_hot_3v6 --bench sensor_code` |
| ss_hot_3v6 | out_buffer | vptat_v_0 |  | 1.4743 | recorded | `crossings.py --case ss_hot_3v6 --bench sensor_code` |
| ss_hot_3v6 | out_buffer | vptat_v_31 |  | 1.6977 | recorded | `crossings.py --case ss_hot_3v6 --bench sensor_code` |
| ss_hot_3v6 | sensor | error_c | <= 2 (specification) | 0.11372 | pass | `crossings.py --case ss_hot_3v6 --bench function` |
| ss_hot_3v6 | sensor | trim_code | 1 to 30 (design, code off both ends) | 17 | pass | `crossings.py --case ss_hot_3v6 --bench function` |
| ss_hot_3v6 | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00093258 | pass | `crossings.py --case ss_hot_3v6 --bench dcpsr` |
| ss_hot_3v6 | sensor | settle_error_pct | <= 1 (specification) | 0.044854 | pass | `crossings.py --case ss_hot_3v6 --bench startup` |
| ss_hot_3v6 | sensor | idd_ua |  | 80.173 | recorded | `crossings.py --case ss_hot_3v6 --bench startup` |
| ss_hot_3v6 | sensor | pm_deg | >= 50 (specification) | 63.212 | pass | `crossings.py --case ss_hot_3v6 --bench loop_stability` |
| ss_hot_3v6 | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.26901 | pass | `crossings.py --case ss_hot_3v6 --bench cascode_margin` |
| ss_hot_3v6 | sensor | mirror_margin_min_v |  | 0.17132 | recorded | `crossings.py --case ss_hot_3v6 --bench cascode_margin` |
| ss_hot_3v6 | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | 0.00038402 | pass | `crossings.py --case ss_hot_3v6 --bench pin_levels` |
| ss_hot_3v6 | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | 1.442 | pass | `crossings.py --case ss_hot_3v6 --bench pin_levels` |
| ff_cold_3v0 | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 70.452 | pass | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.039958 | pass | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.039946 | pass | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.039984 | pass | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | 0.04999 | pass | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.13246 | pass | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | gm_us |  | 27.647 | recorded | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | loop_ota | idd_ua |  | 10.354 | recorded | `crossings.py --case ff_cold_3v0 --bench loop_ota_dc` |
| ff_cold_3v0 | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.0095701 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_dc` |
| ff_cold_3v0 | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.011886 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_dc` |
| ff_cold_3v0 | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0024389 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_dc` |
| ff_cold_3v0 | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 0.58195 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_dc` |
| ff_cold_3v0 | out_buffer | idd_ua |  | 15.121 | recorded | `crossings.py --case ff_cold_3v0 --bench out_buffer_dc` |
| ff_cold_3v0 | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 7.6816e-06 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_dc` |
| ff_cold_3v0 | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 72.31 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_stability` |
| ff_cold_3v0 | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 72.557 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_stability` |
| ff_cold_3v0 | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 72.404 | pass | `crossings.py --case ff_cold_3v0 --bench out_buffer_stability` |
| ff_cold_3v0 | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ff_cold_3v0 --bench trim_mux_dc` |
| ff_cold_3v0 | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ff_cold_3v0 --bench trim_mux_dc` |
| ff_cold_3v0 | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.45543 | pass | `crossings.py --case ff_cold_3v0 --bench trim_mux_dc` |
| ff_cold_3v0 | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.45543 | pass | `crossings.py --case ff_cold_3v0 --bench trim_mux_dc` |
| ff_cold_3v0 | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.00053814 | pass | `crossings.py --case ff_cold_3v0 --bench trim_mux_dc` |
| ff_cold_3v0 | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.00071845 | pass | `crossings.py --case ff_cold_3v0 --bench trim_mux_dc` |
| ff_cold_3v0 | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.011763 | pass | `crossings.py --case ff_cold_3v0 --bench sensor_code` |
| ff_cold_3v0 | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.012559 | pass | `crossings.py --case ff_cold_3v0 --bench sensor_code` |
| ff_cold_3v0 | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 1.3246 | pass | `crossings.py --case ff_cold_3v0 --bench sensor_code` |
| ff_cold_3v0 | out_buffer | vptat_v_0 |  | 0.86602 | recorded | `crossings.py --case ff_cold_3v0 --bench sensor_code` |
| ff_cold_3v0 | out_buffer | vptat_v_31 |  | 1.0002 | recorded | `crossings.py --case ff_cold_3v0 --bench sensor_code` |
| ff_cold_3v0 | sensor | error_c | <= 2 (specification) | 0.5866 | pass | `crossings.py --case ff_cold_3v0 --bench function` |
| ff_cold_3v0 | sensor | trim_code | 1 to 30 (design, code off both ends) | 16 | pass | `crossings.py --case ff_cold_3v0 --bench function` |
| ff_cold_3v0 | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00045026 | pass | `crossings.py --case ff_cold_3v0 --bench dcpsr` |
| ff_cold_3v0 | sensor | settle_error_pct | <= 1 (specification) | 0.016882 | pass | `crossings.py --case ff_cold_3v0 --bench startup` |
| ff_cold_3v0 | sensor | idd_ua |  | 59.857 | recorded | `crossings.py --case ff_cold_3v0 --bench startup` |
| ff_cold_3v0 | sensor | pm_deg | >= 50 (specification) | 63.055 | pass | `crossings.py --case ff_cold_3v0 --bench loop_stability` |
| ff_cold_3v0 | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.18499 | pass | `crossings.py --case ff_cold_3v0 --bench cascode_margin` |
| ff_cold_3v0 | sensor | mirror_margin_min_v |  | 0.19039 | recorded | `crossings.py --case ff_cold_3v0 --bench cascode_margin` |
| ff_cold_3v0 | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | 5.4815e-05 | pass | `crossings.py --case ff_cold_3v0 --bench pin_levels` |
| ff_cold_3v0 | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | 0.64772 | pass | `crossings.py --case ff_cold_3v0 --bench pin_levels` |
| ff_cold_3v6 | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 68.555 | pass | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.047281 | pass | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.047275 | pass | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.047298 | pass | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | 0.053014 | pass | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.18076 | pass | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | gm_us |  | 27.779 | recorded | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | loop_ota | idd_ua |  | 10.369 | recorded | `crossings.py --case ff_cold_3v6 --bench loop_ota_dc` |
| ff_cold_3v6 | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.010867 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_dc` |
| ff_cold_3v6 | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.012304 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_dc` |
| ff_cold_3v6 | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0024879 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_dc` |
| ff_cold_3v6 | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 1.1811 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_dc` |
| ff_cold_3v6 | out_buffer | idd_ua |  | 15.254 | recorded | `crossings.py --case ff_cold_3v6 --bench out_buffer_dc` |
| ff_cold_3v6 | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 3.4053e-05 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_dc` |
| ff_cold_3v6 | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 72.441 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_stability` |
| ff_cold_3v6 | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 72.699 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_stability` |
| ff_cold_3v6 | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 72.538 | pass | `crossings.py --case ff_cold_3v6 --bench out_buffer_stability` |
| ff_cold_3v6 | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ff_cold_3v6 --bench trim_mux_dc` |
| ff_cold_3v6 | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ff_cold_3v6 --bench trim_mux_dc` |
| ff_cold_3v6 | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.45543 | pass | `crossings.py --case ff_cold_3v6 --bench trim_mux_dc` |
| ff_cold_3v6 | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.45543 | pass | `crossings.py --case ff_cold_3v6 --bench trim_mux_dc` |
| ff_cold_3v6 | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.00054227 | pass | `crossings.py --case ff_cold_3v6 --bench trim_mux_dc` |
| ff_cold_3v6 | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.00070668 | pass | `crossings.py --case ff_cold_3v6 --bench trim_mux_dc` |
| ff_cold_3v6 | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.0131 | pass | `crossings.py --case ff_cold_3v6 --bench sensor_code` |
| ff_cold_3v6 | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.01388 | pass | `crossings.py --case ff_cold_3v6 --bench sensor_code` |
| ff_cold_3v6 | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 1.9238 | pass | `crossings.py --case ff_cold_3v6 --bench sensor_code` |
| ff_cold_3v6 | out_buffer | vptat_v_0 |  | 0.86602 | recorded | `crossings.py --case ff_cold_3v6 --bench sensor_code` |
| ff_cold_3v6 | out_buffer | vptat_v_31 |  | 1.0002 | recorded | `crossings.py --case ff_cold_3v6 --bench sensor_code` |
| ff_cold_3v6 | sensor | error_c | <= 2 (specification) | 0.59058 | pass | `crossings.py --case ff_cold_3v6 --bench function` |
| ff_cold_3v6 | sensor | trim_code | 1 to 30 (design, code off both ends) | 16 | pass | `crossings.py --case ff_cold_3v6 --bench function` |
| ff_cold_3v6 | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00045031 | pass | `crossings.py --case ff_cold_3v6 --bench dcpsr` |
| ff_cold_3v6 | sensor | settle_error_pct | <= 1 (specification) | none | missing | `crossings.py --case ff_cold_3v6 --bench startup` |
| ff_cold_3v6 | sensor | idd_ua |  | none | missing | `crossings.py --case ff_cold_3v6 --bench startup` |
| ff_cold_3v6 | sensor | pm_deg | >= 50 (specification) | 63.056 | pass | `crossings.py --case ff_cold_3v6 --bench loop_stability` |
| ff_cold_3v6 | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.18499 | pass | `crossings.py --case ff_cold_3v6 --bench cascode_margin` |
| ff_cold_3v6 | sensor | mirror_margin_min_v |  | 0.19039 | recorded | `crossings.py --case ff_cold_3v6 --bench cascode_margin` |
| ff_cold_3v6 | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | none | missing | `crossings.py --case ff_cold_3v6 --bench pin_levels` |
| ff_cold_3v6 | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | none | missing | `crossings.py --case ff_cold_3v6 --bench pin_levels` |
| ff_hot_3v0 | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 68.414 | pass | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.091755 | pass | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.091906 | pass | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.09176 | pass | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | 0.021289 | pass | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.21313 | miss | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | gm_us |  | 26.902 | recorded | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | loop_ota | idd_ua |  | 17.83 | recorded | `crossings.py --case ff_hot_3v0 --bench loop_ota_dc` |
| ff_hot_3v0 | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.026087 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_dc` |
| ff_hot_3v0 | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.011886 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_dc` |
| ff_hot_3v0 | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0019561 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_dc` |
| ff_hot_3v0 | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 0.75369 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_dc` |
| ff_hot_3v0 | out_buffer | idd_ua |  | 25.629 | recorded | `crossings.py --case ff_hot_3v0 --bench out_buffer_dc` |
| ff_hot_3v0 | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 0.0011805 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_dc` |
| ff_hot_3v0 | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 74.961 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_stability` |
| ff_hot_3v0 | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 75.1 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_stability` |
| ff_hot_3v0 | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 75.013 | pass | `crossings.py --case ff_hot_3v0 --bench out_buffer_stability` |
| ff_hot_3v0 | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ff_hot_3v0 --bench trim_mux_dc` |
| ff_hot_3v0 | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ff_hot_3v0 --bench trim_mux_dc` |
| ff_hot_3v0 | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44989 | pass | `crossings.py --case ff_hot_3v0 --bench trim_mux_dc` |
| ff_hot_3v0 | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44989 | pass | `crossings.py --case ff_hot_3v0 --bench trim_mux_dc` |
| ff_hot_3v0 | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.50257 | pass | `crossings.py --case ff_hot_3v0 --bench trim_mux_dc` |
| ff_hot_3v0 | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.67049 | pass | `crossings.py --case ff_hot_3v0 --bench trim_mux_dc` |
| ff_hot_3v0 | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.029286 | pass | `crossings.py --case ff_hot_3v0 --bench sensor_code` |
| ff_hot_3v0 | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.030117 | pass | `crossings.py --case ff_hot_3v0 --bench sensor_code` |
| ff_hot_3v0 | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 0.78575 | pass | `crossings.py --case ff_hot_3v0 --bench sensor_code` |
| ff_hot_3v0 | out_buffer | vptat_v_0 |  | 1.4818 | recorded | `crossings.py --case ff_hot_3v0 --bench sensor_code` |
| ff_hot_3v0 | out_buffer | vptat_v_31 |  | 1.7088 | recorded | `crossings.py --case ff_hot_3v0 --bench sensor_code` |
| ff_hot_3v0 | sensor | error_c | <= 2 (specification) | 0.5866 | pass | `crossings.py --case ff_hot_3v0 --bench function` |
| ff_hot_3v0 | sensor | trim_code | 1 to 30 (design, code off both ends) | 16 | pass | `crossings.py --case ff_hot_3v0 --bench function` |
| ff_hot_3v0 | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.0012812 | pass | `crossings.py --case ff_hot_3v0 --bench dcpsr` |
| ff_hot_3v0 | sensor | settle_error_pct | <= 1 (specification) | 0.085617 | pass | `crossings.py --case ff_hot_3v0 --bench startup` |
| ff_hot_3v0 | sensor | idd_ua |  | 98.453 | recorded | `crossings.py --case ff_hot_3v0 --bench startup` |
| ff_hot_3v0 | sensor | pm_deg | >= 50 (specification) | 63.003 | pass | `crossings.py --case ff_hot_3v0 --bench loop_stability` |
| ff_hot_3v0 | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.18499 | pass | `crossings.py --case ff_hot_3v0 --bench cascode_margin` |
| ff_hot_3v0 | sensor | mirror_margin_min_v |  | 0.19039 | recorded | `crossings.py --case ff_hot_3v0 --bench cascode_margin` |
| ff_hot_3v0 | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | none | missing | `crossings.py --case ff_hot_3v0 --bench pin_levels` |
| ff_hot_3v0 | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | none | missing | `crossings.py --case ff_hot_3v0 --bench pin_levels` |
| ss_cold_3v6 | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 68.527 | pass | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.086836 | pass | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.086835 | pass | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.086855 | pass | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | 0.013999 | pass | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.22054 | miss | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | gm_us |  | 26.923 | recorded | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | loop_ota | idd_ua |  | 10.377 | recorded | `crossings.py --case ss_cold_3v6 --bench loop_ota_dc` |
| ss_cold_3v6 | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.014073 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_dc` |
| ss_cold_3v6 | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.012037 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_dc` |
| ss_cold_3v6 | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0022185 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_dc` |
| ss_cold_3v6 | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 1.0739 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_dc` |
| ss_cold_3v6 | out_buffer | idd_ua |  | 15.178 | recorded | `crossings.py --case ss_cold_3v6 --bench out_buffer_dc` |
| ss_cold_3v6 | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 4.5131e-08 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_dc` |
| ss_cold_3v6 | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 79.291 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_stability` |
| ss_cold_3v6 | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 79.412 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_stability` |
| ss_cold_3v6 | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 79.276 | pass | `crossings.py --case ss_cold_3v6 --bench out_buffer_stability` |
| ss_cold_3v6 | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ss_cold_3v6 --bench trim_mux_dc` |
| ss_cold_3v6 | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ss_cold_3v6 --bench trim_mux_dc` |
| ss_cold_3v6 | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44959 | pass | `crossings.py --case ss_cold_3v6 --bench trim_mux_dc` |
| ss_cold_3v6 | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44959 | pass | `crossings.py --case ss_cold_3v6 --bench trim_mux_dc` |
| ss_cold_3v6 | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.00067886 | pass | `crossings.py --case ss_cold_3v6 --bench trim_mux_dc` |
| ss_cold_3v6 | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.00090005 | pass | `crossings.py --case ss_cold_3v6 --bench trim_mux_dc` |
| ss_cold_3v6 | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.012415 | pass | `crossings.py --case ss_cold_3v6 --bench sensor_code` |
| ss_cold_3v6 | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.013108 | pass | `crossings.py --case ss_cold_3v6 --bench sensor_code` |
| ss_cold_3v6 | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 1.8303 | pass | `crossings.py --case ss_cold_3v6 --bench sensor_code` |
| ss_cold_3v6 | out_buffer | vptat_v_0 |  | 0.86341 | recorded | `crossings.py --case ss_cold_3v6 --bench sensor_code` |
| ss_cold_3v6 | out_buffer | vptat_v_31 |  | 0.99555 | recorded | `crossings.py --case ss_cold_3v6 --bench sensor_code` |
| ss_cold_3v6 | sensor | error_c | <= 2 (specification) | 0.11372 | pass | `crossings.py --case ss_cold_3v6 --bench function` |
| ss_cold_3v6 | sensor | trim_code | 1 to 30 (design, code off both ends) | 17 | pass | `crossings.py --case ss_cold_3v6 --bench function` |
| ss_cold_3v6 | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00051469 | pass | `crossings.py --case ss_cold_3v6 --bench dcpsr` |
| ss_cold_3v6 | sensor | settle_error_pct | <= 1 (specification) | none | missing | `crossings.py --case ss_cold_3v6 --bench startup` |
| ss_cold_3v6 | sensor | idd_ua |  | none | missing | `crossings.py --case ss_cold_3v6 --bench startup` |
| ss_cold_3v6 | sensor | pm_deg | >= 50 (specification) | 63.23 | pass | `crossings.py --case ss_cold_3v6 --bench loop_stability` |
| ss_cold_3v6 | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.26901 | pass | `crossings.py --case ss_cold_3v6 --bench cascode_margin` |
| ss_cold_3v6 | sensor | mirror_margin_min_v |  | 0.17132 | recorded | `crossings.py --case ss_cold_3v6 --bench cascode_margin` |
| ss_cold_3v6 | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | 9.7377e-05 | pass | `crossings.py --case ss_cold_3v6 --bench pin_levels` |
| ss_cold_3v6 | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | 1.0262 | pass | `crossings.py --case ss_cold_3v6 --bench pin_levels` |
| ss_bcs | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 70.359 | pass | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.077069 | pass | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.077056 | pass | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.077105 | pass | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | 0.013846 | pass | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.17053 | pass | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | gm_us |  | 26.804 | recorded | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | loop_ota | idd_ua |  | 10.362 | recorded | `crossings.py --case ss_bcs --bench loop_ota_dc` |
| ss_bcs | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.012866 | pass | `crossings.py --case ss_bcs --bench out_buffer_dc` |
| ss_bcs | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.011687 | pass | `crossings.py --case ss_bcs --bench out_buffer_dc` |
| ss_bcs | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0021438 | pass | `crossings.py --case ss_bcs --bench out_buffer_dc` |
| ss_bcs | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 0.47472 | pass | `crossings.py --case ss_bcs --bench out_buffer_dc` |
| ss_bcs | out_buffer | idd_ua |  | 15.056 | recorded | `crossings.py --case ss_bcs --bench out_buffer_dc` |
| ss_bcs | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 2.3981e-08 | pass | `crossings.py --case ss_bcs --bench out_buffer_dc` |
| ss_bcs | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 71.971 | pass | `crossings.py --case ss_bcs --bench out_buffer_stability` |
| ss_bcs | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 72.099 | pass | `crossings.py --case ss_bcs --bench out_buffer_stability` |
| ss_bcs | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 71.968 | pass | `crossings.py --case ss_bcs --bench out_buffer_stability` |
| ss_bcs | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ss_bcs --bench trim_mux_dc` |
| ss_bcs | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ss_bcs --bench trim_mux_dc` |
| ss_bcs | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.45543 | pass | `crossings.py --case ss_bcs --bench trim_mux_dc` |
| ss_bcs | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.45543 | pass | `crossings.py --case ss_bcs --bench trim_mux_dc` |
| ss_bcs | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.00047887 | pass | `crossings.py --case ss_bcs --bench trim_mux_dc` |
| ss_bcs | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.00081778 | pass | `crossings.py --case ss_bcs --bench trim_mux_dc` |
| ss_bcs | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.015164 | pass | `crossings.py --case ss_bcs --bench sensor_code` |
| ss_bcs | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.015825 | pass | `crossings.py --case ss_bcs --bench sensor_code` |
| ss_bcs | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 1.2171 | pass | `crossings.py --case ss_bcs --bench sensor_code` |
| ss_bcs | out_buffer | vptat_v_0 |  | 0.86602 | recorded | `crossings.py --case ss_bcs --bench sensor_code` |
| ss_bcs | out_buffer | vptat_v_31 |  | 1.0002 | recorded | `crossings.py --case ss_bcs --bench sensor_code` |
| ss_bcs | sensor | error_c | <= 2 (specification) | 0.59186 | pass | `crossings.py --case ss_bcs --bench function` |
| ss_bcs | sensor | trim_code | 1 to 30 (design, code off both ends) | 16 | pass | `crossings.py --case ss_bcs --bench function` |
| ss_bcs | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00027345 | pass | `crossings.py --case ss_bcs --bench dcpsr` |
| ss_bcs | sensor | settle_error_pct | <= 1 (specification) | 0.13317 | pass | `crossings.py --case ss_bcs --bench startup` |
| ss_bcs | sensor | idd_ua |  | 59.595 | recorded | `crossings.py --case ss_bcs --bench startup` |
| ss_bcs | sensor | pm_deg | >= 50 (specification) | 64.201 | pass | `crossings.py --case ss_bcs --bench loop_stability` |
| ss_bcs | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.15835 | pass | `crossings.py --case ss_bcs --bench cascode_margin` |
| ss_bcs | sensor | mirror_margin_min_v |  | 0.19187 | recorded | `crossings.py --case ss_bcs --bench cascode_margin` |
| ss_bcs | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | 0.0001138 | pass | `crossings.py --case ss_bcs --bench pin_levels` |
| ss_bcs | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | 0.27681 | pass | `crossings.py --case ss_bcs --bench pin_levels` |
| ff_wcs | loop_ota | gain_db | >= 60 (design, 69.3 dB at tt) | 67.661 | pass | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | sys_offset_mv | magnitude <= 0.2 (design, offset budget 0.2 mV) | -0.095056 | pass | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | icm_lo_offset_mv | magnitude <= 0.2 (design, input at 0.45 V) | -0.095229 | pass | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | icm_hi_offset_mv | magnitude <= 0.2 (design, input at 1.0 V) | -0.095033 | pass | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | out_lo_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 1.25 V) | 0.02056 | pass | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | out_hi_offset_mv | magnitude <= 0.2 (design, CTRL at VDD - 0.65 V) | -0.24171 | miss | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | gm_us |  | 26.986 | recorded | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | loop_ota | idd_ua |  | 17.849 | recorded | `crossings.py --case ff_wcs --bench loop_ota_dc` |
| ff_wcs | out_buffer | offset_mv | magnitude <= 0.2 (design, 0.05 C at S_nom) | -0.027959 | pass | `crossings.py --case ff_wcs --bench out_buffer_dc` |
| ff_wcs | out_buffer | drift_mv | <= 0.2 (design, 0.05 C at S_nom) | 0.012304 | pass | `crossings.py --case ff_wcs --bench out_buffer_dc` |
| ff_wcs | out_buffer | range_dev_mv | <= 0.04 (design, 0.01 C over 0.85 to 1.75 V) | 0.0019852 | pass | `crossings.py --case ff_wcs --bench out_buffer_dc` |
| ff_wcs | out_buffer | tail_headroom_175_v | >= 0.2 (design, tail in saturation) | 1.3526 | pass | `crossings.py --case ff_wcs --bench out_buffer_dc` |
| ff_wcs | out_buffer | idd_ua |  | 25.798 | recorded | `crossings.py --case ff_wcs --bench out_buffer_dc` |
| ff_wcs | out_buffer | idd_off_ua | <= 0.1 (design, power down) | 0.0016735 | pass | `crossings.py --case ff_wcs --bench out_buffer_dc` |
| ff_wcs | out_buffer | pm_085_deg | >= 50 (specification, input 0.85 V) | 81.17 | pass | `crossings.py --case ff_wcs --bench out_buffer_stability` |
| ff_wcs | out_buffer | pm_175_deg | >= 50 (specification, input 1.75 V) | 81.269 | pass | `crossings.py --case ff_wcs --bench out_buffer_stability` |
| ff_wcs | out_buffer | pm_120_deg | >= 50 (specification, input 1.2 V) | 81.19 | pass | `crossings.py --case ff_wcs --bench out_buffer_stability` |
| ff_wcs | trim_mux | monotonic_nom | >= 1 (design, every step rises) | 1 | pass | `crossings.py --case ff_wcs --bench trim_mux_dc` |
| ff_wcs | trim_mux | monotonic_high | >= 1 (design, every step rises at 1.85 V) | 1 | pass | `crossings.py --case ff_wcs --bench trim_mux_dc` |
| ff_wcs | trim_mux | step_min_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44505 | pass | `crossings.py --case ff_wcs --bench trim_mux_dc` |
| ff_wcs | trim_mux | step_max_pct_nom | 0.3 to 0.6 (design, 0.45 % step) | 0.44505 | pass | `crossings.py --case ff_wcs --bench trim_mux_dc` |
| ff_wcs | trim_mux | tap_error_max_uv_nom | <= 20 (design, leakage 20 uV) | 0.67576 | pass | `crossings.py --case ff_wcs --bench trim_mux_dc` |
| ff_wcs | trim_mux | tap_error_max_uv_high | <= 20 (design, leakage 20 uV) | 0.79254 | pass | `crossings.py --case ff_wcs --bench trim_mux_dc` |
| ff_wcs | out_buffer | buffer_offset_mv_0 | magnitude <= 0.2 (design, code 0) | -0.024337 | pass | `crossings.py --case ff_wcs --bench sensor_code` |
| ff_wcs | out_buffer | buffer_offset_mv_31 | magnitude <= 0.2 (design, code 31) | -0.025287 | pass | `crossings.py --case ff_wcs --bench sensor_code` |
| ff_wcs | out_buffer | tail_headroom_v_31 | >= 0.2 (design, code 31) | 1.4115 | pass | `crossings.py --case ff_wcs --bench sensor_code` |
| ff_wcs | out_buffer | vptat_v_0 |  | 1.4743 | recorded | `crossings.py --case ff_wcs --bench sensor_code` |
| ff_wcs | out_buffer | vptat_v_31 |  | 1.6977 | recorded | `crossings.py --case ff_wcs --bench sensor_code` |
| ff_wcs | sensor | error_c | <= 2 (specification) | 0.10643 | pass | `crossings.py --case ff_wcs --bench function` |
| ff_wcs | sensor | trim_code | 1 to 30 (design, code off both ends) | 17 | pass | `crossings.py --case ff_wcs --bench function` |
| ff_wcs | sensor | sens_c | <= 0.1 (specification, per 100 mV) | 0.00085359 | pass | `crossings.py --case ff_wcs --bench dcpsr` |
| ff_wcs | sensor | settle_error_pct | <= 1 (specification) | 0.029316 | pass | `crossings.py --case ff_wcs --bench startup` |
| ff_wcs | sensor | idd_ua |  | 80.447 | recorded | `crossings.py --case ff_wcs --bench startup` |
| ff_wcs | sensor | pm_deg | >= 50 (specification) | 61.892 | pass | `crossings.py --case ff_wcs --bench loop_stability` |
| ff_wcs | sensor | margin_min_v | >= 0.1 (project row, cascode above saturation) | 0.29482 | pass | `crossings.py --case ff_wcs --bench cascode_margin` |
| ff_wcs | sensor | mirror_margin_min_v |  | 0.17056 | recorded | `crossings.py --case ff_wcs --bench cascode_margin` |
| ff_wcs | sensor | shift_c | <= 0.25 (project row, pins at 0.7 and 0.3 VDD) | 0.00064648 | pass | `crossings.py --case ff_wcs --bench pin_levels` |
| ff_wcs | sensor | idd_off_ua | <= 3 (project row, EN at 0.3 VDD) | 2.1958 | pass | `crossings.py --case ff_wcs --bench pin_levels` |

## Misses

| Case | Block | Figure | Limit | Value | State |
| --- | --- | --- | --- | --- | --- |
| ss_hot_3v0 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 | -0.26708 | miss |
| ss_hot_3v6 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 | -0.2915 | miss |
| ff_cold_3v6 | sensor | settle_error_pct | <= 1 | none | missing |
| ff_cold_3v6 | sensor | idd_ua |  | none | missing |
| ff_cold_3v6 | sensor | shift_c | <= 0.25 | none | missing |
| ff_cold_3v6 | sensor | idd_off_ua | <= 3 | none | missing |
| ff_hot_3v0 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 | -0.21313 | miss |
| ff_hot_3v0 | sensor | shift_c | <= 0.25 | none | missing |
| ff_hot_3v0 | sensor | idd_off_ua | <= 3 | none | missing |
| ss_cold_3v6 | loop_ota | out_hi_offset_mv | magnitude <= 0.2 | -0.22054 | miss |
| ss_cold_3v6 | sensor | settle_error_pct | <= 1 | none | missing |
| ss_cold_3v6 | sensor | idd_ua |  | none | missing |
| ff_wcs | loop_ota | out_hi_offset_mv | magnitude <= 0.2 | -0.24171 | miss |
