# Crossings

This file is written by scripts/crossings.py (`make crossings`), which runs each block's shortest bench with `signoff sim` at the crossings below, outside CI. The CTIA and the CDS capacitor are simulated extracted from their layouts (capacitance only), as signoff/column.toml names them (ctia and cds_cap), and every other cell from its schematic with its estimated wire loads; each bench's section repeats the note of its run, which names the cells it took from their schematics. The crossings with res and cap against the process come from the extra corners of crossings/crossings.toml. Each bench prints every row that reads its figures, so a row that the configuration holds only at tt (step_typical, chain_current, ctia_supply_current, ctia_reset_take) or only at slow_cold (sf_gain_top) shows here as met or missed against a limit that does not apply at that crossing. A bench's section names the day and the commit of its run where they were recorded; a + marks a working tree that differed from that commit.

| crossing | corner and --at |
|---|---|
| ss, 4.5 V, -20 C, res and cap high | slow_cold |
| ss, 4.5 V, 85 C, res and cap high | slow_cold temp=85 |
| ff, 4.5 V, 85 C, res and cap low | fast_hot vdd=4.5 |
| ff, 5.5 V, -20 C, res and cap low | fast_hot temp=-20 |
| ss, 4.5 V, -20 C, res and cap low | slow_res_low |
| ss, 4.5 V, 85 C, res and cap low | slow_res_low temp=85 |
| ff, 5.5 V, -20 C, res and cap high | fast_res_high temp=-20 |
| ff, 5.5 V, 85 C, res and cap high | fast_res_high |

## skim_dc (skim and injection)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | skim_offset, met: -1.45628 nA (at least -20, at most 20) at slow_cold<br>vskim_other, met: 2.36823e-08 nA (at most 1) at slow_cold<br>skim_vsd_match, met: -2.68539 mV (at least -50, at most 50) at slow_cold<br>replica_diode_margin, met: 2.16247 V (at least 0.15) at slow_cold<br>skim_offset_fast_cold, met: -1.45628 nA (at least -20, at most 20) at slow_cold temp=-20<br>skim_offset_fast_low, met: -1.45628 nA (at least -20, at most 20) at slow_cold vdd=4.5<br>skim_offset_slow_hot, met: -4.69933 nA (at least -20, at most 20) at slow_cold temp=85<br>skim_offset_slow_warm, met: -4.59691 nA (at least -20, at most 20) at slow_cold temp=27 | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, net_na=24.833, iplace_na=26.289, offset_na=-1.4563, ipix_ua=3.2807, skim_ua=3.2793, col_v=1.0006, replica_col_v=1.0006, replica_drain_v=1.4973, skim_drain_v=1.5, copies_drain_mv=-2.6919, vsd_replica_v=2.2763, vsd_skim_v=2.2736, vsd_match_mv=-2.6854, diode_margin_v=2.1625, replica_gate_v=2.5206, ireplica_a=5.2468e-05, ioutput_a=3.2792e-06, iother_a=-2.3682e-17, iskim_vdd_a=-4.4789e-07, replica_ua=52.468, output_ratio=0.99999, vskim_other_na=2.3682e-08, skim_vdd_ua=0.44789 |
| ss, 4.5 V, 85 C, res and cap high | skim_offset, met: -4.69933 nA (at least -20, at most 20) at slow_cold temp=85.0<br>vskim_other, met: 7.32646e-08 nA (at most 1) at slow_cold temp=85.0<br>skim_vsd_match, met: -11.8326 mV (at least -50, at most 50) at slow_cold temp=85.0<br>replica_diode_margin, met: 0.431814 V (at least 0.15) at slow_cold temp=85.0<br>skim_offset_fast_cold, met: -4.69933 nA (at least -20, at most 20) at slow_cold temp=85.0<br>skim_offset_fast_low, met: -4.69933 nA (at least -20, at most 20) at slow_cold temp=85.0 vdd=4.5<br>skim_offset_slow_hot, met: -4.69933 nA (at least -20, at most 20) at slow_cold temp=85.0<br>skim_offset_slow_warm, met: -4.69933 nA (at least -20, at most 20) at slow_cold temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, net_na=19.202, iplace_na=23.901, offset_na=-4.6993, ipix_ua=10, skim_ua=9.9956, col_v=0.38061, replica_col_v=0.38063, replica_drain_v=1.4881, skim_drain_v=1.5, copies_drain_mv=-11.866, vsd_replica_v=0.67404, vsd_skim_v=0.66221, vsd_match_mv=-11.833, diode_margin_v=0.43181, replica_gate_v=0.93987, ireplica_a=0.00015993, ioutput_a=9.9956e-06, iother_a=-7.3265e-17, iskim_vdd_a=-8.1621e-07, replica_ua=159.93, output_ratio=0.99999, vskim_other_na=7.3265e-08, skim_vdd_ua=0.81621 |
| ff, 4.5 V, 85 C, res and cap low | skim_offset, met: -6.26217 nA (at least -20, at most 20) at fast_hot vdd=4.5<br>vskim_other, met: 4.69236e-08 nA (at most 1) at fast_hot vdd=4.5<br>skim_vsd_match, met: -6.845 mV (at least -50, at most 50) at fast_hot vdd=4.5<br>replica_diode_margin, met: 0.999308 V (at least 0.15) at fast_hot vdd=4.5<br>skim_offset_fast_cold, met: -1.56761 nA (at least -20, at most 20) at fast_hot temp=-20 vdd=4.5<br>skim_offset_fast_low, met: -6.26217 nA (at least -20, at most 20) at fast_hot vdd=4.5<br>skim_offset_slow_hot, met: -6.26217 nA (at least -20, at most 20) at fast_hot temp=85 vdd=4.5<br>skim_offset_slow_warm, met: -4.9342 nA (at least -20, at most 20) at fast_hot temp=27 vdd=4.5 | vb_at_current=1.2274, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2274, blind_current_ua=160, blind_voltage_v=0.37827, net_na=23.508, iplace_na=29.77, offset_na=-6.2622, ipix_ua=10.002, skim_ua=9.9954, col_v=0.38043, replica_col_v=0.38046, replica_drain_v=1.4931, skim_drain_v=1.5, copies_drain_mv=-6.8613, vsd_replica_v=1.2373, vsd_skim_v=1.2305, vsd_match_mv=-6.845, diode_margin_v=0.99931, replica_gate_v=1.5937, ireplica_a=0.00015993, ioutput_a=9.9954e-06, iother_a=-4.6924e-17, iskim_vdd_a=-9.426e-07, replica_ua=159.93, output_ratio=0.99999, vskim_other_na=4.6924e-08, skim_vdd_ua=0.9426 |
| ff, 5.5 V, -20 C, res and cap low | skim_offset, met: -1.58399 nA (at least -20, at most 20) at fast_hot temp=-20.0<br>vskim_other, met: 8.78337e-08 nA (at most 1) at fast_hot temp=-20.0<br>skim_vsd_match, met: -1.73154 mV (at least -50, at most 50) at fast_hot temp=-20.0<br>replica_diode_margin, met: 3.34153 V (at least 0.15) at fast_hot temp=-20.0<br>skim_offset_fast_cold, met: -1.58399 nA (at least -20, at most 20) at fast_hot temp=-20.0<br>skim_offset_fast_low, met: -1.56761 nA (at least -20, at most 20) at fast_hot temp=-20.0 vdd=4.5<br>skim_offset_slow_hot, met: -1.58399 nA (at least -20, at most 20) at fast_hot temp=-20.0<br>skim_offset_slow_warm, met: -1.58399 nA (at least -20, at most 20) at fast_hot temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, net_na=31.699, iplace_na=33.283, offset_na=-1.584, ipix_ua=3.2807, skim_ua=3.2791, col_v=1.0005, replica_col_v=1.0005, replica_drain_v=1.4983, skim_drain_v=1.5, copies_drain_mv=-1.7356, vsd_replica_v=3.4519, vsd_skim_v=3.4502, vsd_match_mv=-1.7315, diode_margin_v=3.3415, replica_gate_v=3.7828, ireplica_a=5.2466e-05, ioutput_a=3.2791e-06, iother_a=-8.7834e-17, iskim_vdd_a=-5.3543e-07, replica_ua=52.466, output_ratio=0.99999, vskim_other_na=8.7834e-08, skim_vdd_ua=0.53543 |
| ss, 4.5 V, -20 C, res and cap low | skim_offset, met: -1.45263 nA (at least -20, at most 20) at slow_res_low<br>vskim_other, met: 8.15718e-08 nA (at most 1) at slow_res_low<br>skim_vsd_match, met: -1.96639 mV (at least -50, at most 50) at slow_res_low<br>replica_diode_margin, met: 2.34464 V (at least 0.15) at slow_res_low<br>skim_offset_fast_cold, met: -1.45263 nA (at least -20, at most 20) at slow_res_low temp=-20<br>skim_offset_fast_low, met: -1.45263 nA (at least -20, at most 20) at slow_res_low vdd=4.5<br>skim_offset_slow_hot, met: -4.63529 nA (at least -20, at most 20) at slow_res_low temp=85<br>skim_offset_slow_warm, met: -4.54396 nA (at least -20, at most 20) at slow_res_low temp=27 | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, net_na=32.915, iplace_na=34.368, offset_na=-1.4526, ipix_ua=3.2807, skim_ua=3.2793, col_v=1.0006, replica_col_v=1.0006, replica_drain_v=1.498, skim_drain_v=1.5, copies_drain_mv=-1.971, vsd_replica_v=2.4581, vsd_skim_v=2.4562, vsd_match_mv=-1.9664, diode_margin_v=2.3446, replica_gate_v=2.7037, ireplica_a=5.2468e-05, ioutput_a=3.2792e-06, iother_a=8.1572e-17, iskim_vdd_a=-4.5138e-07, replica_ua=52.468, output_ratio=0.99999, vskim_other_na=8.1572e-08, skim_vdd_ua=0.45138 |
| ss, 4.5 V, 85 C, res and cap low | skim_offset, met: -4.63529 nA (at least -20, at most 20) at slow_res_low temp=85.0<br>vskim_other, met: 1.28268e-07 nA (at most 1) at slow_res_low temp=85.0<br>skim_vsd_match, met: -8.11917 mV (at least -50, at most 50) at slow_res_low temp=85.0<br>replica_diode_margin, met: 1.01694 V (at least 0.15) at slow_res_low temp=85.0<br>skim_offset_fast_cold, met: -4.63529 nA (at least -20, at most 20) at slow_res_low temp=85.0<br>skim_offset_fast_low, met: -4.63529 nA (at least -20, at most 20) at slow_res_low temp=85.0 vdd=4.5<br>skim_offset_slow_hot, met: -4.63529 nA (at least -20, at most 20) at slow_res_low temp=85.0<br>skim_offset_slow_warm, met: -4.63529 nA (at least -20, at most 20) at slow_res_low temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, net_na=26.413, iplace_na=31.048, offset_na=-4.6353, ipix_ua=10, skim_ua=9.9957, col_v=0.38061, replica_col_v=0.38063, replica_drain_v=1.4919, skim_drain_v=1.5, copies_drain_mv=-8.1385, vsd_replica_v=1.2579, vsd_skim_v=1.2497, vsd_match_mv=-8.1192, diode_margin_v=1.0169, replica_gate_v=1.529, ireplica_a=0.00015993, ioutput_a=9.9957e-06, iother_a=1.2827e-16, iskim_vdd_a=-8.2066e-07, replica_ua=159.93, output_ratio=0.99999, vskim_other_na=1.2827e-07, skim_vdd_ua=0.82066 |
| ff, 5.5 V, -20 C, res and cap high | skim_offset, met: -1.59072 nA (at least -20, at most 20) at fast_res_high temp=-20.0<br>vskim_other, met: 1.42276e-07 nA (at most 1) at fast_res_high temp=-20.0<br>skim_vsd_match, met: -2.64287 mV (at least -50, at most 50) at fast_res_high temp=-20.0<br>replica_diode_margin, met: 3.15755 V (at least 0.15) at fast_res_high temp=-20.0<br>skim_offset_fast_cold, met: -1.59072 nA (at least -20, at most 20) at fast_res_high temp=-20.0<br>skim_offset_fast_low, met: -1.57398 nA (at least -20, at most 20) at fast_res_high temp=-20.0 vdd=4.5<br>skim_offset_slow_hot, met: -1.59072 nA (at least -20, at most 20) at fast_res_high temp=-20.0<br>skim_offset_slow_warm, met: -1.59072 nA (at least -20, at most 20) at fast_res_high temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, net_na=23.871, iplace_na=25.462, offset_na=-1.5907, ipix_ua=3.2807, skim_ua=3.2791, col_v=1.0005, replica_col_v=1.0005, replica_drain_v=1.4973, skim_drain_v=1.5, copies_drain_mv=-2.6492, vsd_replica_v=3.2682, vsd_skim_v=3.2656, vsd_match_mv=-2.6429, diode_margin_v=3.1576, replica_gate_v=3.5978, ireplica_a=5.2466e-05, ioutput_a=3.2791e-06, iother_a=-1.4228e-16, iskim_vdd_a=-5.317e-07, replica_ua=52.466, output_ratio=0.99999, vskim_other_na=1.4228e-07, skim_vdd_ua=0.5317 |
| ff, 5.5 V, 85 C, res and cap high | skim_offset, met: -6.31561 nA (at least -20, at most 20) at fast_res_high<br>vskim_other, met: 2.0776e-07 nA (at most 1) at fast_res_high<br>skim_vsd_match, met: -9.98676 mV (at least -50, at most 50) at fast_res_high<br>replica_diode_margin, met: 1.40928 V (at least 0.15) at fast_res_high<br>skim_offset_fast_cold, met: -1.59072 nA (at least -20, at most 20) at fast_res_high temp=-20<br>skim_offset_fast_low, met: -6.3247 nA (at least -20, at most 20) at fast_res_high vdd=4.5<br>skim_offset_slow_hot, met: -6.31561 nA (at least -20, at most 20) at fast_res_high temp=85<br>skim_offset_slow_warm, met: -5.00122 nA (at least -20, at most 20) at fast_res_high temp=27 | vb_at_current=1.2272, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2272, blind_current_ua=160, blind_voltage_v=0.37827, net_na=16.832, iplace_na=23.148, offset_na=-6.3156, ipix_ua=10.002, skim_ua=9.9953, col_v=0.38023, replica_col_v=0.38025, replica_drain_v=1.49, skim_drain_v=1.5, copies_drain_mv=-10.011, vsd_replica_v=1.6464, vsd_skim_v=1.6364, vsd_match_mv=-9.9868, diode_margin_v=1.4093, replica_gate_v=2.0007, ireplica_a=0.00015993, ioutput_a=9.9953e-06, iother_a=-2.0776e-16, iskim_vdd_a=-9.5392e-07, replica_ua=159.93, output_ratio=0.99999, vskim_other_na=2.0776e-07, skim_vdd_ua=0.95392 |

## replica_loop (skim replica loop)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | replica_loop_margin, met: 85.5715 degrees (at least 60) at slow_cold | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, rinj_v=1.4973, pg_v=2.5206, ugf=29655, ph=-94.428, pm_deg=85.572, ugf_khz=29.655, t0_db=52.825 |
| ss, 4.5 V, 85 C, res and cap high | replica_loop_margin, met: 87.67 degrees (at least 60) at slow_cold temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, rinj_v=1.4881, pg_v=0.93987, ugf=23189, ph=-92.33, pm_deg=87.67, ugf_khz=23.189, t0_db=52.58 |
| ff, 4.5 V, 85 C, res and cap low | replica_loop_margin, met: 86.4869 degrees (at least 60) at fast_hot vdd=4.5 | vb_at_current=1.2274, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2274, blind_current_ua=160, blind_voltage_v=0.37827, rinj_v=1.4931, pg_v=1.5937, ugf=39088, ph=-93.513, pm_deg=86.487, ugf_khz=39.089, t0_db=57.257 |
| ff, 5.5 V, -20 C, res and cap low | replica_loop_margin, met: 83.8214 degrees (at least 60) at fast_hot temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, rinj_v=1.4983, pg_v=3.7828, ugf=46619, ph=-96.179, pm_deg=83.821, ugf_khz=46.619, t0_db=54.658 |
| ss, 4.5 V, -20 C, res and cap low | replica_loop_margin, met: 84.8411 degrees (at least 60) at slow_res_low | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, rinj_v=1.498, pg_v=2.7037, ugf=36446, ph=-95.159, pm_deg=84.841, ugf_khz=36.446, t0_db=59.321 |
| ss, 4.5 V, 85 C, res and cap low | replica_loop_margin, met: 87.0892 degrees (at least 60) at slow_res_low temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, rinj_v=1.4919, pg_v=1.529, ugf=29171, ph=-92.911, pm_deg=87.089, ugf_khz=29.171, t0_db=55.711 |
| ff, 5.5 V, -20 C, res and cap high | replica_loop_margin, met: 84.6484 degrees (at least 60) at fast_res_high temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, rinj_v=1.4973, pg_v=3.5978, ugf=38099, ph=-95.352, pm_deg=84.648, ugf_khz=38.099, t0_db=54.098 |
| ff, 5.5 V, 85 C, res and cap high | replica_loop_margin, met: 86.7223 degrees (at least 60) at fast_res_high | vb_at_current=1.2272, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2272, blind_current_ua=160, blind_voltage_v=0.37827, rinj_v=1.49, pg_v=2.0007, ugf=32104, ph=-93.278, pm_deg=86.722, ugf_khz=32.103, t0_db=50.69 |

## replica_startup (skim replica start-up)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | replica_startup, met: 53.697 us (at most 100) at slow_cold | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, skim_dc_ua=3.2793, settle_fast_us=53.697, settle_slow_us=0, settle_us=53.697 |
| ss, 4.5 V, 85 C, res and cap high | replica_startup, met: 30.44 us (at most 100) at slow_cold temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, skim_dc_ua=9.9956, settle_fast_us=30.44, settle_slow_us=0, settle_us=30.44 |
| ff, 4.5 V, 85 C, res and cap low | replica_startup, met: 21.989 us (at most 100) at fast_hot vdd=4.5 | vb_at_current=1.2274, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2274, blind_current_ua=160, blind_voltage_v=0.37827, skim_dc_ua=9.9954, settle_fast_us=21.989, settle_slow_us=0, settle_us=21.989 |
| ff, 5.5 V, -20 C, res and cap low | replica_startup, met: 58.667 us (at most 100) at fast_hot temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, skim_dc_ua=3.2791, settle_fast_us=58.667, settle_slow_us=0, settle_us=58.667 |
| ss, 4.5 V, -20 C, res and cap low | replica_startup, met: 43.6 us (at most 100) at slow_res_low | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, skim_dc_ua=3.2793, settle_fast_us=43.6, settle_slow_us=0, settle_us=43.6 |
| ss, 4.5 V, 85 C, res and cap low | replica_startup, met: 22.774 us (at most 100) at slow_res_low temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, skim_dc_ua=9.9957, settle_fast_us=22.774, settle_slow_us=0, settle_us=22.774 |
| ff, 5.5 V, -20 C, res and cap high | replica_startup, met: 73.524 us (at most 100) at fast_res_high temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, skim_dc_ua=3.2791, settle_fast_us=73.524, settle_slow_us=0, settle_us=73.524 |
| ff, 5.5 V, 85 C, res and cap high | replica_startup, met: 21.409 us (at most 100) at fast_res_high | vb_at_current=1.2272, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2272, blind_current_ua=160, blind_voltage_v=0.37827, skim_dc_ua=9.9953, settle_fast_us=21.409, settle_slow_us=0, settle_us=21.409 |

## trimdac (trim DAC)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | trim_range_down, met: 161.604 nA (at least 150) at slow_cold<br>trim_range_up, met: 159.488 nA (at least 150) at slow_cold | range_down_na=161.6, range_up_na=159.49, lsb_na=2.5283, dnl_worst_lsb=0.10985, step_mid_worst_lsb=0.10985, skim_mid_ua=9.9955 |
| ss, 4.5 V, 85 C, res and cap high | trim_range_down, met: 160.86 nA (at least 150) at slow_cold temp=85.0<br>trim_range_up, met: 158.453 nA (at least 150) at slow_cold temp=85.0 | range_down_na=160.86, range_up_na=158.45, lsb_na=2.5143, dnl_worst_lsb=0.11813, step_mid_worst_lsb=0.11813, skim_mid_ua=9.9955 |
| ff, 4.5 V, 85 C, res and cap low | trim_range_down, met: 159.282 nA (at least 150) at fast_hot vdd=4.5<br>trim_range_up, met: 156.824 nA (at least 150) at fast_hot vdd=4.5 | range_down_na=159.28, range_up_na=156.82, lsb_na=2.489, dnl_worst_lsb=0.018717, step_mid_worst_lsb=0.018717, skim_mid_ua=9.9953 |
| ff, 5.5 V, -20 C, res and cap low | trim_range_down, met: 160.71 nA (at least 150) at fast_hot temp=-20.0<br>trim_range_up, met: 158.351 nA (at least 150) at fast_hot temp=-20.0 | range_down_na=160.71, range_up_na=158.35, lsb_na=2.5123, dnl_worst_lsb=0.05753, step_mid_worst_lsb=0.05753, skim_mid_ua=9.9952 |
| ss, 4.5 V, -20 C, res and cap low | trim_range_down, met: 163.282 nA (at least 150) at slow_res_low<br>trim_range_up, met: 161.135 nA (at least 150) at slow_res_low | range_down_na=163.28, range_up_na=161.13, lsb_na=2.5545, dnl_worst_lsb=0.10971, step_mid_worst_lsb=0.10971, skim_mid_ua=9.9955 |
| ss, 4.5 V, 85 C, res and cap low | trim_range_down, met: 162.257 nA (at least 150) at slow_res_low temp=85.0<br>trim_range_up, met: 159.826 nA (at least 150) at slow_res_low temp=85.0 | range_down_na=162.26, range_up_na=159.83, lsb_na=2.5361, dnl_worst_lsb=0.11791, step_mid_worst_lsb=0.11791, skim_mid_ua=9.9955 |
| ff, 5.5 V, -20 C, res and cap high | trim_range_down, met: 158.865 nA (at least 150) at fast_res_high temp=-20.0<br>trim_range_up, met: 156.533 nA (at least 150) at fast_res_high temp=-20.0 | range_down_na=158.87, range_up_na=156.53, lsb_na=2.4834, dnl_worst_lsb=0.057639, step_mid_worst_lsb=0.057639, skim_mid_ua=9.9951 |
| ff, 5.5 V, 85 C, res and cap high | trim_range_down, met: 157.866 nA (at least 150) at fast_res_high<br>trim_range_up, met: 155.475 nA (at least 150) at fast_res_high | range_down_na=157.87, range_up_na=155.47, lsb_na=2.4672, dnl_worst_lsb=0.064003, step_mid_worst_lsb=0.064003, skim_mid_ua=9.9952 |

## startup (bias)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | bias_startup, met: 23.503 us (at most 100) at slow_cold | ib_ctia_ua=3.1694, ib_cds_ua=1.2677, ib_sf_ua=1.2677, iplace_na=26.289, supply_a=5.5995e-05, idd_ua=55.995, settle_fast_us=23.503, settle_slow_us=0, settle_us=23.503 |
| ss, 4.5 V, 85 C, res and cap high | bias_startup, met: 25.467 us (at most 100) at slow_cold temp=85.0 | ib_ctia_ua=5.1909, ib_cds_ua=2.0764, ib_sf_ua=2.0764, iplace_na=23.901, supply_a=9.1307e-05, idd_ua=91.307, settle_fast_us=25.467, settle_slow_us=0, settle_us=25.467 |
| ff, 4.5 V, 85 C, res and cap low | bias_startup, met: 19.011 us (at most 100) at fast_hot vdd=4.5 | ib_ctia_ua=8.552, ib_cds_ua=3.4207, ib_sf_ua=3.4207, iplace_na=29.77, supply_a=0.00014999, idd_ua=149.99, settle_fast_us=19.011, settle_slow_us=0, settle_us=19.011 |
| ff, 5.5 V, -20 C, res and cap low | bias_startup, met: 16.959 us (at most 100) at fast_hot temp=-20.0 | ib_ctia_ua=5.1208, ib_cds_ua=2.048, ib_sf_ua=2.048, iplace_na=33.283, supply_a=9.1763e-05, idd_ua=91.763, settle_fast_us=16.959, settle_slow_us=0, settle_us=16.959 |
| ss, 4.5 V, -20 C, res and cap low | bias_startup, met: 18.322 us (at most 100) at slow_res_low | ib_ctia_ua=5.6902, ib_cds_ua=2.276, ib_sf_ua=2.276, iplace_na=34.368, supply_a=9.9989e-05, idd_ua=99.989, settle_fast_us=18.322, settle_slow_us=0, settle_us=18.322 |
| ss, 4.5 V, 85 C, res and cap low | bias_startup, met: 21.322 us (at most 100) at slow_res_low temp=85.0 | ib_ctia_ua=9.0507, ib_cds_ua=3.6202, ib_sf_ua=3.6202, iplace_na=31.048, supply_a=0.00015835, idd_ua=158.35, settle_fast_us=21.322, settle_slow_us=0, settle_us=21.322 |
| ff, 5.5 V, -20 C, res and cap high | bias_startup, met: 23.362 us (at most 100) at fast_res_high temp=-20.0 | ib_ctia_ua=2.867, ib_cds_ua=1.1464, ib_sf_ua=1.1464, iplace_na=25.462, supply_a=5.1813e-05, idd_ua=51.813, settle_fast_us=23.362, settle_slow_us=0, settle_us=23.362 |
| ff, 5.5 V, 85 C, res and cap high | bias_startup, met: 22.577 us (at most 100) at fast_res_high | ib_ctia_ua=4.65, ib_cds_ua=1.8598, ib_sf_ua=1.8598, iplace_na=23.148, supply_a=8.3424e-05, idd_ua=83.424, settle_fast_us=22.577, settle_slow_us=0, settle_us=22.577 |

## placement_loop (bias)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | placement_phase_margin, met: 82.9656 deg (at least 60) at slow_cold | iplace_na=26.289, loop_phase_dc_deg=-0.072777, loop_gain_db=50.504, ugf=2.7198e+05, ph=-97.034, pm_deg=82.966, ugf_khz=271.98 |
| ss, 4.5 V, 85 C, res and cap high | placement_phase_margin, met: 82.2606 deg (at least 60) at slow_cold temp=85.0 | iplace_na=23.901, loop_phase_dc_deg=-0.066355, loop_gain_db=50.565, ugf=2.987e+05, ph=-97.739, pm_deg=82.261, ugf_khz=298.7 |
| ff, 4.5 V, 85 C, res and cap low | placement_phase_margin, met: 79.6316 deg (at least 60) at fast_hot vdd=4.5 | iplace_na=29.77, loop_phase_dc_deg=-0.037449, loop_gain_db=51.763, ugf=6.1953e+05, ph=-100.37, pm_deg=79.632, ugf_khz=619.53 |
| ff, 5.5 V, -20 C, res and cap low | placement_phase_margin, met: 80.0003 deg (at least 60) at fast_hot temp=-20.0 | iplace_na=33.283, loop_phase_dc_deg=-0.038794, loop_gain_db=52.253, ugf=6.3412e+05, ph=-100, pm_deg=80, ugf_khz=634.12 |
| ss, 4.5 V, -20 C, res and cap low | placement_phase_margin, met: 80.6516 deg (at least 60) at slow_res_low | iplace_na=34.368, loop_phase_dc_deg=-0.043222, loop_gain_db=51.809, ugf=5.4408e+05, ph=-99.348, pm_deg=80.652, ugf_khz=544.08 |
| ss, 4.5 V, 85 C, res and cap low | placement_phase_margin, met: 80.2675 deg (at least 60) at slow_res_low temp=85.0 | iplace_na=31.048, loop_phase_dc_deg=-0.042654, loop_gain_db=51.458, ugf=5.265e+05, ph=-99.732, pm_deg=80.267, ugf_khz=526.5 |
| ff, 5.5 V, -20 C, res and cap high | placement_phase_margin, met: 82.4962 deg (at least 60) at fast_res_high temp=-20.0 | iplace_na=25.462, loop_phase_dc_deg=-0.06624, loop_gain_db=50.933, ugf=3.1261e+05, ph=-97.504, pm_deg=82.496, ugf_khz=312.61 |
| ff, 5.5 V, 85 C, res and cap high | placement_phase_margin, met: 81.7603 deg (at least 60) at fast_res_high | iplace_na=23.148, loop_phase_dc_deg=-0.060322, loop_gain_db=50.896, ugf=3.3992e+05, ph=-98.24, pm_deg=81.76, ugf_khz=339.92 |

## ctia_loop (CTIA)

Run 2026-12-23 at 933227a.

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | ctia_phase_margin, met: 80.9031 deg (at least 60) at slow_cold<br>ctia_reset_phase_margin, met: 74.3409 deg (at least 60) at slow_cold<br>ctia_open_loop_gain, met: 85.7863 dB (at least 80) at slow_cold<br>ctia_bias_loop_margin, met: 94.629 deg (at least 60) at slow_cold<br>ctia_supply_current, met: 33.9771 uA (at most 58) at slow_cold<br>ctia_reset_take, missed: 13.0363 uA (at least 20) at slow_cold<br>ctia_reset_take_hot, met: 21.9582 uA (at least 20) at slow_cold temp=85<br>signoff sim exited 1 | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, dc_out_reset_v=1.5002, ugf=1.904e+06..2.8724e+06, ph=-105.66..-99.097, pm_reset_deg=74.341, ugf_reset_mhz=2.8724, itake=1.3011e-05, reset_take_ua=13.036, dc_out_integrate_v=1.5003, pm_integrate_deg=80.903, ugf_integrate_mhz=1.904, cfb_pf=4.1881, cfb_integrate_pf=4.1881, a0_db=85.786, ugfb=2.7891e+05, phb=-85.371, pm_bias_deg=94.629, ugf_bias_khz=278.91, t0_bias_db=46.753, iddp=3.0808e-05, ibp=3.1694e-06, idd_ua=33.977 |
| ss, 4.5 V, 85 C, res and cap high | ctia_phase_margin, met: 80.248 deg (at least 60) at slow_cold temp=85.0<br>ctia_reset_phase_margin, met: 71.63 deg (at least 60) at slow_cold temp=85.0<br>ctia_open_loop_gain, met: 84.8856 dB (at least 80) at slow_cold temp=85.0<br>ctia_bias_loop_margin, met: 94.1794 deg (at least 60) at slow_cold temp=85.0<br>ctia_supply_current, met: 55.6752 uA (at most 58) at slow_cold temp=85.0<br>ctia_reset_take, met: 21.9582 uA (at least 20) at slow_cold temp=85.0<br>ctia_reset_take_hot, met: 21.9582 uA (at least 20) at slow_cold temp=85.0 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, dc_out_reset_v=1.5003, ugf=2.4539e+06..3.6598e+06, ph=-108.37..-99.752, pm_reset_deg=71.63, ugf_reset_mhz=3.6598, itake=2.1939e-05, reset_take_ua=21.958, dc_out_integrate_v=1.5006, pm_integrate_deg=80.248, ugf_integrate_mhz=2.4539, cfb_pf=4.1881, cfb_integrate_pf=4.1881, a0_db=84.886, ugfb=3.0609e+05, phb=-85.821, pm_bias_deg=94.179, ugf_bias_khz=306.09, t0_bias_db=46.111, iddp=5.0484e-05, ibp=5.1909e-06, idd_ua=55.675 |
| ff, 4.5 V, 85 C, res and cap low | ctia_phase_margin, met: 78.245 deg (at least 60) at fast_hot vdd=4.5<br>ctia_reset_phase_margin, met: 66.5719 deg (at least 60) at fast_hot vdd=4.5<br>ctia_open_loop_gain, met: 85.415 dB (at least 80) at fast_hot vdd=4.5<br>ctia_bias_loop_margin, met: 96.0925 deg (at least 60) at fast_hot vdd=4.5<br>ctia_supply_current, missed: 91.6022 uA (at most 58) at fast_hot vdd=4.5<br>ctia_reset_take, met: 35.8053 uA (at least 20) at fast_hot vdd=4.5<br>ctia_reset_take_hot, met: 35.8053 uA (at least 20) at fast_hot temp=85 vdd=4.5<br>signoff sim exited 1 | vb_at_current=1.2274, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2274, blind_current_ua=160, blind_voltage_v=0.37827, dc_out_reset_v=1.5003, ugf=4.3376e+06..6.7204e+06, ph=-113.43..-101.75, pm_reset_deg=66.572, ugf_reset_mhz=6.7204, itake=3.5782e-05, reset_take_ua=35.805, dc_out_integrate_v=1.5006, pm_integrate_deg=78.245, ugf_integrate_mhz=4.3376, cfb_pf=3.32, cfb_integrate_pf=3.32, a0_db=85.415, ugfb=5.0999e+05, phb=-83.908, pm_bias_deg=96.093, ugf_bias_khz=509.99, t0_bias_db=44.913, iddp=8.305e-05, ibp=8.552e-06, idd_ua=91.602 |
| ff, 5.5 V, -20 C, res and cap low | ctia_phase_margin, met: 77.9154 deg (at least 60) at fast_hot temp=-20.0<br>ctia_reset_phase_margin, met: 69.0519 deg (at least 60) at fast_hot temp=-20.0<br>ctia_open_loop_gain, met: 88.3367 dB (at least 80) at fast_hot temp=-20.0<br>ctia_bias_loop_margin, met: 96.3695 deg (at least 60) at fast_hot temp=-20.0<br>ctia_supply_current, met: 55.4341 uA (at most 58) at fast_hot temp=-20.0<br>ctia_reset_take, met: 22.0336 uA (at least 20) at fast_hot temp=-20.0<br>ctia_reset_take_hot, met: 22.0336 uA (at least 20) at fast_hot temp=-20.0 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, dc_out_reset_v=1.5013, ugf=3.5133e+06..5.5243e+06, ph=-110.95..-102.08, pm_reset_deg=69.052, ugf_reset_mhz=5.5243, itake=2.2002e-05, reset_take_ua=22.034, dc_out_integrate_v=1.5016, pm_integrate_deg=77.915, ugf_integrate_mhz=3.5133, cfb_pf=3.32, cfb_integrate_pf=3.32, a0_db=88.337, ugfb=4.8969e+05, phb=-83.631, pm_bias_deg=96.37, ugf_bias_khz=489.69, t0_bias_db=46.604, iddp=5.0313e-05, ibp=5.1208e-06, idd_ua=55.434 |
| ss, 4.5 V, -20 C, res and cap low | ctia_phase_margin, met: 79.2655 deg (at least 60) at slow_res_low<br>ctia_reset_phase_margin, met: 69.4344 deg (at least 60) at slow_res_low<br>ctia_open_loop_gain, met: 87.3574 dB (at least 80) at slow_res_low<br>ctia_bias_loop_margin, met: 96.0595 deg (at least 60) at slow_res_low<br>ctia_supply_current, missed: 60.9206 uA (at most 58) at slow_res_low<br>ctia_reset_take, met: 23.7779 uA (at least 20) at slow_res_low<br>ctia_reset_take_hot, met: 38.0394 uA (at least 20) at slow_res_low temp=85<br>signoff sim exited 1 | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, dc_out_reset_v=1.5001, ugf=3.6522e+06..5.7502e+06, ph=-110.57..-100.73, pm_reset_deg=69.434, ugf_reset_mhz=5.7502, itake=2.3745e-05, reset_take_ua=23.778, dc_out_integrate_v=1.5003, pm_integrate_deg=79.266, ugf_integrate_mhz=3.6522, cfb_pf=3.32, cfb_integrate_pf=3.32, a0_db=87.357, ugfb=4.9839e+05, phb=-83.94, pm_bias_deg=96.059, ugf_bias_khz=498.39, t0_bias_db=46.705, iddp=5.523e-05, ibp=5.6902e-06, idd_ua=60.921 |
| ss, 4.5 V, 85 C, res and cap low | ctia_phase_margin, met: 79.1133 deg (at least 60) at slow_res_low temp=85.0<br>ctia_reset_phase_margin, met: 65.8572 deg (at least 60) at slow_res_low temp=85.0<br>ctia_open_loop_gain, met: 85.2831 dB (at least 80) at slow_res_low temp=85.0<br>ctia_bias_loop_margin, met: 95.509 deg (at least 60) at slow_res_low temp=85.0<br>ctia_supply_current, missed: 96.7842 uA (at most 58) at slow_res_low temp=85.0<br>ctia_reset_take, met: 38.0394 uA (at least 20) at slow_res_low temp=85.0<br>ctia_reset_take_hot, met: 38.0394 uA (at least 20) at slow_res_low temp=85.0<br>signoff sim exited 1 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, dc_out_reset_v=1.5002, ugf=4.5274e+06..6.9728e+06, ph=-114.14..-100.89, pm_reset_deg=65.857, ugf_reset_mhz=6.9728, itake=3.8013e-05, reset_take_ua=38.039, dc_out_integrate_v=1.5002, pm_integrate_deg=79.113, ugf_integrate_mhz=4.5274, cfb_pf=3.32, cfb_integrate_pf=3.32, a0_db=85.283, ugfb=5.138e+05, phb=-84.491, pm_bias_deg=95.509, ugf_bias_khz=513.8, t0_bias_db=45.016, iddp=8.7733e-05, ibp=9.0507e-06, idd_ua=96.784 |
| ff, 5.5 V, -20 C, res and cap high | ctia_phase_margin, met: 79.7074 deg (at least 60) at fast_res_high temp=-20.0<br>ctia_reset_phase_margin, met: 73.4491 deg (at least 60) at fast_res_high temp=-20.0<br>ctia_open_loop_gain, met: 86.8065 dB (at least 80) at fast_res_high temp=-20.0<br>ctia_bias_loop_margin, met: 94.8066 deg (at least 60) at fast_res_high temp=-20.0<br>ctia_supply_current, met: 31.1047 uA (at most 58) at fast_res_high temp=-20.0<br>ctia_reset_take, missed: 12.2871 uA (at least 20) at fast_res_high temp=-20.0<br>ctia_reset_take_hot, missed: 12.2871 uA (at least 20) at fast_res_high temp=-20.0<br>signoff sim exited 1 | vb_at_voltage=2.1397, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, dc_out_reset_v=1.5013, ugf=1.8563e+06..2.7921e+06, ph=-106.55..-100.29, pm_reset_deg=73.449, ugf_reset_mhz=2.7921, itake=1.2263e-05, reset_take_ua=12.287, dc_out_integrate_v=1.5012, pm_integrate_deg=79.707, ugf_integrate_mhz=1.8563, cfb_pf=4.1881, cfb_integrate_pf=4.1881, a0_db=86.806, ugfb=2.7517e+05, phb=-85.193, pm_bias_deg=94.807, ugf_bias_khz=275.17, t0_bias_db=46.617, iddp=2.8238e-05, ibp=2.867e-06, idd_ua=31.105 |
| ff, 5.5 V, 85 C, res and cap high | ctia_phase_margin, met: 78.7579 deg (at least 60) at fast_res_high<br>ctia_reset_phase_margin, met: 71.2468 deg (at least 60) at fast_res_high<br>ctia_open_loop_gain, met: 86.0153 dB (at least 80) at fast_res_high<br>ctia_bias_loop_margin, met: 94.497 deg (at least 60) at fast_res_high<br>ctia_supply_current, met: 50.531 uA (at most 58) at fast_res_high<br>ctia_reset_take, met: 20.0304 uA (at least 20) at fast_res_high<br>ctia_reset_take_hot, met: 20.0304 uA (at least 20) at fast_res_high temp=85 | vb_at_current=1.2272, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2272, blind_current_ua=160, blind_voltage_v=0.37827, dc_out_reset_v=1.5021, ugf=2.3625e+06..3.5258e+06, ph=-108.75..-101.24, pm_reset_deg=71.247, ugf_reset_mhz=3.5258, itake=2.0014e-05, reset_take_ua=20.03, dc_out_integrate_v=1.5024, pm_integrate_deg=78.758, ugf_integrate_mhz=2.3625, cfb_pf=4.1881, cfb_integrate_pf=4.1881, a0_db=86.015, ugfb=2.9739e+05, phb=-85.503, pm_bias_deg=94.497, ugf_bias_khz=297.39, t0_bias_db=45.898, iddp=4.5881e-05, ibp=4.65e-06, idd_ua=50.531 |

## ctia_headroom (CTIA headroom)

Run 2026-12-23 at 933227a.

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | ctia_headroom, met: 0.151767 V (at least 0.1) at slow_cold<br>ctia_headroom_low_supply, met: 0.151767 V (at least 0.1) at slow_cold vdd=4.5<br>ctia_headroom_fast_cold, met: 0.151767 V (at least 0.1) at slow_cold temp=-20<br>ctia_headroom_slow_hot, met: 0.130774 V (at least 0.1) at slow_cold temp=85 | devices_checked=154, vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, margin_reset_v=0.15183, margin_mid_v=0.15183, margin_low_v=0.15189, margin_high_v=0.15177, margin_v=0.15177, margin_reach_v=0.14689 |
| ss, 4.5 V, 85 C, res and cap high | ctia_headroom, met: 0.130774 V (at least 0.1) at slow_cold temp=85.0<br>ctia_headroom_low_supply, met: 0.130774 V (at least 0.1) at slow_cold temp=85.0 vdd=4.5<br>ctia_headroom_fast_cold, met: 0.130774 V (at least 0.1) at slow_cold temp=85.0<br>ctia_headroom_slow_hot, met: 0.130774 V (at least 0.1) at slow_cold temp=85.0 | devices_checked=154, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, margin_reset_v=0.13341, margin_mid_v=0.13341, margin_low_v=0.13077, margin_high_v=0.13341, margin_v=0.13077, margin_reach_v=0.13341 |
| ff, 4.5 V, 85 C, res and cap low | ctia_headroom, met: 0.121306 V (at least 0.1) at fast_hot vdd=4.5<br>ctia_headroom_low_supply, met: 0.121306 V (at least 0.1) at fast_hot vdd=4.5<br>ctia_headroom_fast_cold, met: 0.150825 V (at least 0.1) at fast_hot temp=-20 vdd=4.5<br>ctia_headroom_slow_hot, met: 0.121306 V (at least 0.1) at fast_hot temp=85 vdd=4.5 | devices_checked=154, vb_v=1.2274, blind_current_ua=160, blind_voltage_v=0.37827, margin_reset_v=0.12368, margin_mid_v=0.12368, margin_low_v=0.12131, margin_high_v=0.12368, margin_v=0.12131, margin_reach_v=0.068455 |
| ff, 5.5 V, -20 C, res and cap low | ctia_headroom, met: 0.149707 V (at least 0.1) at fast_hot temp=-20.0<br>ctia_headroom_low_supply, met: 0.150825 V (at least 0.1) at fast_hot temp=-20.0 vdd=4.5<br>ctia_headroom_fast_cold, met: 0.149707 V (at least 0.1) at fast_hot temp=-20.0<br>ctia_headroom_slow_hot, met: 0.149707 V (at least 0.1) at fast_hot temp=-20.0 | devices_checked=154, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, margin_reset_v=0.15165, margin_mid_v=0.15165, margin_low_v=0.14971, margin_high_v=0.15165, margin_v=0.14971, margin_reach_v=0.15165 |
| ss, 4.5 V, -20 C, res and cap low | ctia_headroom, met: 0.148561 V (at least 0.1) at slow_res_low<br>ctia_headroom_low_supply, met: 0.148561 V (at least 0.1) at slow_res_low vdd=4.5<br>ctia_headroom_fast_cold, met: 0.148561 V (at least 0.1) at slow_res_low temp=-20<br>ctia_headroom_slow_hot, met: 0.119486 V (at least 0.1) at slow_res_low temp=85 | devices_checked=154, vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, margin_reset_v=0.14986, margin_mid_v=0.14986, margin_low_v=0.14856, margin_high_v=0.14986, margin_v=0.14856, margin_reach_v=0.14986 |
| ss, 4.5 V, 85 C, res and cap low | ctia_headroom, met: 0.119486 V (at least 0.1) at slow_res_low temp=85.0<br>ctia_headroom_low_supply, met: 0.119486 V (at least 0.1) at slow_res_low temp=85.0 vdd=4.5<br>ctia_headroom_fast_cold, met: 0.119486 V (at least 0.1) at slow_res_low temp=85.0<br>ctia_headroom_slow_hot, met: 0.119486 V (at least 0.1) at slow_res_low temp=85.0 | devices_checked=154, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, margin_reset_v=0.12169, margin_mid_v=0.12169, margin_low_v=0.11949, margin_high_v=0.12169, margin_v=0.11949, margin_reach_v=0.048957 |
| ff, 5.5 V, -20 C, res and cap high | ctia_headroom, met: 0.155305 V (at least 0.1) at fast_res_high temp=-20.0<br>ctia_headroom_low_supply, met: 0.147689 V (at least 0.1) at fast_res_high temp=-20.0 vdd=4.5<br>ctia_headroom_fast_cold, met: 0.155305 V (at least 0.1) at fast_res_high temp=-20.0<br>ctia_headroom_slow_hot, met: 0.155305 V (at least 0.1) at fast_res_high temp=-20.0 | devices_checked=154, vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, margin_reset_v=0.15537, margin_mid_v=0.15537, margin_low_v=0.15542, margin_high_v=0.1553, margin_v=0.1553, margin_reach_v=0.14927 |
| ff, 5.5 V, 85 C, res and cap high | ctia_headroom, met: 0.132941 V (at least 0.1) at fast_res_high<br>ctia_headroom_low_supply, met: 0.133042 V (at least 0.1) at fast_res_high vdd=4.5<br>ctia_headroom_fast_cold, met: 0.155305 V (at least 0.1) at fast_res_high temp=-20<br>ctia_headroom_slow_hot, met: 0.132941 V (at least 0.1) at fast_res_high temp=85 | devices_checked=154, vb_v=1.2272, blind_current_ua=160, blind_voltage_v=0.37827, margin_reset_v=0.1358, margin_mid_v=0.1358, margin_low_v=0.13294, margin_high_v=0.1358, margin_v=0.13294, margin_reach_v=0.1358 |

## cds_loop (CDS amplifier)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | cds_amp_phase_margin, met: 86.2381 deg (at least 60) at slow_cold<br>sf_gain, met: 0.99482 (at least 0.99) at slow_cold vdd=4.5<br>sf_gain_top, met: 0.993891 (at least 0.99) at slow_cold | out_b1_v=0.99972, out_b2_v=2.8997, pad_b1v0_v=2.2119, pad_b2v9_v=4.1036, sf_gain_1=0.99582, sf_gain_2=0.99482, sf_gain_b1v0=0.99582, sf_gain_b2v9=0.99482, sf_gain=0.99482, a0_1=97.597, a0_2=98.739, ugf_1=9.8869e+05, ugf_2=9.2662e+05, phu_1=-92.971, phu_2=-93.762, pm_b1v0_deg=87.029, pm_b2v9_deg=86.238, pm_deg=86.238, ugf_mhz=0.98869, ugf_b2v9_mhz=0.92662, a0_b1v0_db=97.597, a0_b2v9_db=98.739, a0_db=97.597, sf_gain_top=0.99389, sf_gain_4v2=0.99389 |
| ss, 4.5 V, 85 C, res and cap high | cds_amp_phase_margin, met: 85.5137 deg (at least 60) at slow_cold temp=85.0<br>sf_gain, met: 0.995013 (at least 0.99) at slow_cold temp=85.0 vdd=4.5<br>sf_gain_top, met: 0.990986 (at least 0.99) at slow_cold temp=85.0 | out_b1_v=0.99951, out_b2_v=2.8995, pad_b1v0_v=2.0926, pad_b2v9_v=3.9845, sf_gain_1=0.99589, sf_gain_2=0.99501, sf_gain_b1v0=0.99589, sf_gain_b2v9=0.99501, sf_gain=0.99501, a0_1=94.113, a0_2=96.105, ugf_1=1.1864e+06, ugf_2=1.1292e+06, phu_1=-94.129, phu_2=-94.486, pm_b1v0_deg=85.871, pm_b2v9_deg=85.514, pm_deg=85.514, ugf_mhz=1.1864, ugf_b2v9_mhz=1.1292, a0_b1v0_db=94.113, a0_b2v9_db=96.105, a0_db=94.113, sf_gain_top=0.99099, sf_gain_4v2=0.99099 |
| ff, 4.5 V, 85 C, res and cap low | cds_amp_phase_margin, met: 78.5501 deg (at least 60) at fast_hot vdd=4.5<br>sf_gain, met: 0.995025 (at least 0.99) at fast_hot vdd=4.5<br>sf_gain_top, missed: 0.986352 (at least 0.99) at fast_hot vdd=4.5<br>signoff sim exited 1 | out_b1_v=0.99934, out_b2_v=2.8994, pad_b1v0_v=2.0537, pad_b2v9_v=3.9458, sf_gain_1=0.99592, sf_gain_2=0.99502, sf_gain_b1v0=0.99591, sf_gain_b2v9=0.99503, sf_gain=0.99503, a0_1=91.885, a0_2=94.652, ugf_1=2.2138e+06, ugf_2=2.1289e+06, phu_1=-101.45, phu_2=-101.32, pm_b1v0_deg=78.55, pm_b2v9_deg=78.682, pm_deg=78.55, ugf_mhz=2.2138, ugf_b2v9_mhz=2.1289, a0_b1v0_db=91.885, a0_b2v9_db=94.653, a0_db=91.885, sf_gain_top=0.98635, sf_gain_4v2=0.98635 |
| ff, 5.5 V, -20 C, res and cap low | cds_amp_phase_margin, met: 82.0834 deg (at least 60) at fast_hot temp=-20.0<br>sf_gain, met: 0.995065 (at least 0.99) at fast_hot temp=-20.0 vdd=4.5<br>sf_gain_top, met: 0.995412 (at least 0.99) at fast_hot temp=-20.0 | out_b1_v=0.99965, out_b2_v=2.8997, pad_b1v0_v=2.1618, pad_b2v9_v=4.054, sf_gain_1=0.99596, sf_gain_2=0.99554, sf_gain_b1v0=0.99596, sf_gain_b2v9=0.99554, sf_gain=0.99554, a0_1=94.185, a0_2=98.34, ugf_1=1.9026e+06, ugf_2=1.8177e+06, phu_1=-97.386, phu_2=-97.917, pm_b1v0_deg=82.614, pm_b2v9_deg=82.083, pm_deg=82.083, ugf_mhz=1.9026, ugf_b2v9_mhz=1.8177, a0_b1v0_db=94.185, a0_b2v9_db=98.34, a0_db=94.185, sf_gain_top=0.99541, sf_gain_4v2=0.99541 |
| ss, 4.5 V, -20 C, res and cap low | cds_amp_phase_margin, met: 79.8404 deg (at least 60) at slow_res_low<br>sf_gain, met: 0.994339 (at least 0.99) at slow_res_low vdd=4.5<br>sf_gain_top, met: 0.993096 (at least 0.99) at slow_res_low | out_b1_v=0.99964, out_b2_v=2.8997, pad_b1v0_v=2.2497, pad_b2v9_v=4.1417, sf_gain_1=0.99596, sf_gain_2=0.99434, sf_gain_b1v0=0.99596, sf_gain_b2v9=0.99434, sf_gain=0.99434, a0_1=96.24, a0_2=97.803, ugf_1=1.9074e+06, ugf_2=1.8125e+06, phu_1=-99.849, phu_2=-100.16, pm_b1v0_deg=80.151, pm_b2v9_deg=79.84, pm_deg=79.84, ugf_mhz=1.9074, ugf_b2v9_mhz=1.8125, a0_b1v0_db=96.24, a0_b2v9_db=97.803, a0_db=96.24, sf_gain_top=0.9931, sf_gain_4v2=0.9931 |
| ss, 4.5 V, 85 C, res and cap low | cds_amp_phase_margin, met: 76.2264 deg (at least 60) at slow_res_low temp=85.0<br>sf_gain, met: 0.994331 (at least 0.99) at slow_res_low temp=85.0 vdd=4.5<br>sf_gain_top, missed: 0.984816 (at least 0.99) at slow_res_low temp=85.0<br>signoff sim exited 1 | out_b1_v=0.99933, out_b2_v=2.8994, pad_b1v0_v=2.1435, pad_b2v9_v=4.0355, sf_gain_1=0.99593, sf_gain_2=0.99433, sf_gain_b1v0=0.99592, sf_gain_b2v9=0.99433, sf_gain=0.99433, a0_1=91.611, a0_2=94.586, ugf_1=2.145e+06, ugf_2=2.0707e+06, phu_1=-103.77, phu_2=-103.73, pm_b1v0_deg=76.226, pm_b2v9_deg=76.269, pm_deg=76.226, ugf_mhz=2.145, ugf_b2v9_mhz=2.0707, a0_b1v0_db=91.611, a0_b2v9_db=94.586, a0_db=91.611, sf_gain_top=0.98482, sf_gain_4v2=0.98482 |
| ff, 5.5 V, -20 C, res and cap high | cds_amp_phase_margin, met: 88.6248 deg (at least 60) at fast_res_high temp=-20.0<br>sf_gain, met: 0.995081 (at least 0.99) at fast_res_high temp=-20.0 vdd=4.5<br>sf_gain_top, met: 0.99526 (at least 0.99) at fast_res_high temp=-20.0 | out_b1_v=0.99972, out_b2_v=2.8997, pad_b1v0_v=2.1259, pad_b2v9_v=4.0178, sf_gain_1=0.99583, sf_gain_2=0.99541, sf_gain_b1v0=0.99583, sf_gain_b2v9=0.99541, sf_gain=0.99541, a0_1=95.575, a0_2=99.139, ugf_1=9.8131e+05, ugf_2=9.2224e+05, phu_1=-90.348, phu_2=-91.375, pm_b1v0_deg=89.652, pm_b2v9_deg=88.625, pm_deg=88.625, ugf_mhz=0.98131, ugf_b2v9_mhz=0.92224, a0_b1v0_db=95.575, a0_b2v9_db=99.139, a0_db=95.575, sf_gain_top=0.99526, sf_gain_4v2=0.99526 |
| ff, 5.5 V, 85 C, res and cap high | cds_amp_phase_margin, met: 87.8907 deg (at least 60) at fast_res_high<br>sf_gain, met: 0.995245 (at least 0.99) at fast_res_high vdd=4.5<br>sf_gain_top, met: 0.995241 (at least 0.99) at fast_res_high | out_b1_v=0.99952, out_b2_v=2.8995, pad_b1v0_v=2.0028, pad_b2v9_v=3.8948, sf_gain_1=0.99583, sf_gain_2=0.99552, sf_gain_b1v0=0.99583, sf_gain_b2v9=0.99552, sf_gain=0.99552, a0_1=91.99, a0_2=96.678, ugf_1=1.1753e+06, ugf_2=1.1212e+06, phu_1=-91.556, phu_2=-92.109, pm_b1v0_deg=88.444, pm_b2v9_deg=87.891, pm_deg=87.891, ugf_mhz=1.1753, ugf_b2v9_mhz=1.1212, a0_b1v0_db=91.99, a0_b2v9_db=96.678, a0_db=91.99, sf_gain_top=0.99524, sf_gain_4v2=0.99524 |

## cds_hold (CDS sample and hold)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | cds_hold_error, met: 0.0433 % (at most 0.1) at slow_cold<br>chain_current, met: 16.4492 uA (at most 28) at slow_cold<br>cds_hold_division, met: 0.997346 (at least 0.995) at slow_cold | b_pre_flat=1.4998, b_held_flat=1.4992, a_clamp=1.5, b_clamp=1.4998, a_pre=2.5, b_pre=2.4971, b_held=2.497, b_late=2.497, out_held=3.7026, icds=-7.6719e-06, isf=-8.7773e-06, b_pre_down=0.50247, b_held_down=0.50168, gain_ba=0.99735, hold_error_pct=0.0433, hold_error_down_pct=0.02537, step_error_pct=0.2762, pedestal_mv=-0.541, clamp_offset_mv=-0.219, b_held_v=2.497, out_held_v=3.7026, droop_uv=-9, icds_ua=7.6719, isf_ua=8.7773, chain_ua=16.449 |
| ss, 4.5 V, 85 C, res and cap high | cds_hold_error, met: 0.0438 % (at most 0.1) at slow_cold temp=85.0<br>chain_current, met: 27.123 uA (at most 28) at slow_cold temp=85.0<br>cds_hold_division, met: 0.99732 (at least 0.995) at slow_cold temp=85.0 | b_pre_flat=1.4998, b_held_flat=1.4992, a_clamp=1.5, b_clamp=1.4998, a_pre=2.5, b_pre=2.4971, b_held=2.497, b_late=2.497, out_held=3.5834, icds=-1.2599e-05, isf=-1.4524e-05, b_pre_down=0.50252, b_held_down=0.50172, gain_ba=0.99732, hold_error_pct=0.0438, hold_error_down_pct=0.02751, step_error_pct=0.2767, pedestal_mv=-0.525, clamp_offset_mv=-0.224, b_held_v=2.497, out_held_v=3.5834, droop_uv=-8, icds_ua=12.599, isf_ua=14.524, chain_ua=27.123 |
| ff, 4.5 V, 85 C, res and cap low | cds_hold_error, met: 0.0548 % (at most 0.1) at fast_hot vdd=4.5<br>chain_current, missed: 44.7588 uA (at most 28) at fast_hot vdd=4.5<br>cds_hold_division, met: 0.996413 (at least 0.995) at fast_hot vdd=4.5<br>signoff sim exited 1 | b_pre_flat=1.4997, b_held_flat=1.499, a_clamp=1.5, b_clamp=1.4997, a_pre=2.5, b_pre=2.4961, b_held=2.496, b_late=2.496, out_held=3.5436, icds=-2.0787e-05, isf=-2.3972e-05, b_pre_down=0.50345, b_held_down=0.50242, gain_ba=0.99641, hold_error_pct=0.0548, hold_error_down_pct=0.03574, step_error_pct=0.3714, pedestal_mv=-0.675, clamp_offset_mv=-0.302, b_held_v=2.496, out_held_v=3.5436, droop_uv=-15, icds_ua=20.787, isf_ua=23.972, chain_ua=44.759 |
| ff, 5.5 V, -20 C, res and cap low | cds_hold_error, met: 0.055 % (at most 0.1) at fast_hot temp=-20.0<br>chain_current, met: 27.6316 uA (at most 28) at fast_hot temp=-20.0<br>cds_hold_division, met: 0.996502 (at least 0.995) at fast_hot temp=-20.0 | b_pre_flat=1.4996, b_held_flat=1.4986, a_clamp=1.5, b_clamp=1.4996, a_pre=2.5, b_pre=2.4961, b_held=2.4956, b_late=2.4956, out_held=3.6514, icds=-1.2831e-05, isf=-1.48e-05, b_pre_down=0.50322, b_held_down=0.5019, gain_ba=0.9965, hold_error_pct=0.055, hold_error_down_pct=0.02986, step_error_pct=0.3969, pedestal_mv=-1.021, clamp_offset_mv=-0.383, b_held_v=2.4956, out_held_v=3.6514, droop_uv=-11, icds_ua=12.831, isf_ua=14.8, chain_ua=27.632 |
| ss, 4.5 V, -20 C, res and cap low | cds_hold_error, met: 0.0527 % (at most 0.1) at slow_res_low<br>chain_current, missed: 29.534 uA (at most 28) at slow_res_low<br>cds_hold_division, met: 0.996617 (at least 0.995) at slow_res_low<br>signoff sim exited 1 | b_pre_flat=1.4997, b_held_flat=1.4991, a_clamp=1.5, b_clamp=1.4997, a_pre=2.5, b_pre=2.4963, b_held=2.4962, b_late=2.4962, out_held=3.7398, icds=-1.3777e-05, isf=-1.5757e-05, b_pre_down=0.50315, b_held_down=0.50218, gain_ba=0.99662, hold_error_pct=0.0527, hold_error_down_pct=0.03032, step_error_pct=0.3527, pedestal_mv=-0.671, clamp_offset_mv=-0.276, b_held_v=2.4962, out_held_v=3.7398, droop_uv=-15, icds_ua=13.777, isf_ua=15.757, chain_ua=29.534 |
| ss, 4.5 V, 85 C, res and cap low | cds_hold_error, met: 0.0532 % (at most 0.1) at slow_res_low temp=85.0<br>chain_current, missed: 47.2047 uA (at most 28) at slow_res_low temp=85.0<br>cds_hold_division, met: 0.996557 (at least 0.995) at slow_res_low temp=85.0<br>signoff sim exited 1 | b_pre_flat=1.4997, b_held_flat=1.4991, a_clamp=1.5, b_clamp=1.4997, a_pre=2.5, b_pre=2.4963, b_held=2.4962, b_late=2.4961, out_held=3.6335, icds=-2.1934e-05, isf=-2.5271e-05, b_pre_down=0.50329, b_held_down=0.50232, gain_ba=0.99656, hold_error_pct=0.0532, hold_error_down_pct=0.03272, step_error_pct=0.3561, pedestal_mv=-0.65, clamp_offset_mv=-0.282, b_held_v=2.4962, out_held_v=3.6335, droop_uv=-15, icds_ua=21.934, isf_ua=25.271, chain_ua=47.205 |
| ff, 5.5 V, -20 C, res and cap high | cds_hold_error, met: 0.0461 % (at most 0.1) at fast_res_high temp=-20.0<br>chain_current, met: 15.58 uA (at most 28) at fast_res_high temp=-20.0<br>cds_hold_division, met: 0.997238 (at least 0.995) at fast_res_high temp=-20.0 | b_pre_flat=1.4997, b_held_flat=1.4989, a_clamp=1.5, b_clamp=1.4997, a_pre=2.5, b_pre=2.4969, b_held=2.4966, b_late=2.4966, out_held=3.6162, icds=-7.2088e-06, isf=-8.3713e-06, b_pre_down=0.50253, b_held_down=0.50145, gain_ba=0.99724, hold_error_pct=0.0461, hold_error_down_pct=0.02545, step_error_pct=0.3128, pedestal_mv=-0.827, clamp_offset_mv=-0.306, b_held_v=2.4966, out_held_v=3.6162, droop_uv=-4, icds_ua=7.2088, isf_ua=8.3713, chain_ua=15.58 |
| ff, 5.5 V, 85 C, res and cap high | cds_hold_error, met: 0.046 % (at most 0.1) at fast_res_high<br>chain_current, met: 25.1634 uA (at most 28) at fast_res_high<br>cds_hold_division, met: 0.997221 (at least 0.995) at fast_res_high | b_pre_flat=1.4997, b_held_flat=1.4989, a_clamp=1.5, b_clamp=1.4997, a_pre=2.5, b_pre=2.4969, b_held=2.4966, b_late=2.4966, out_held=3.4931, icds=-1.165e-05, isf=-1.3513e-05, b_pre_down=0.50259, b_held_down=0.5015, gain_ba=0.99722, hold_error_pct=0.046, hold_error_down_pct=0.02827, step_error_pct=0.3119, pedestal_mv=-0.8, clamp_offset_mv=-0.313, b_held_v=2.4966, out_held_v=3.4931, droop_uv=-2, icds_ua=11.65, isf_ua=13.513, chain_ua=25.163 |

## cds_reject (CDS reset rejection)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | cds_reject, met: 3.36 % (at most 5) at slow_cold<br>cds_clamp_pedestal, met: -0.918 mV (at least -3, at most 3) at slow_cold | out_zero=2.2679, b_open=1.4991, vref_open=1.5, b_held=1.0563, out_valid=2.268, out_late=2.2679, b_clamp_error_mv=-0.918, out_held_v=2.2679, b_held_v=1.0563, out_settle_mv=0.046, out_down=2.267, reject_down_pct=3.2833, out_up=2.269, reject_up_pct=3.36, reject_pct=3.36 |
| ss, 4.5 V, 85 C, res and cap high | cds_reject, met: 3.58 % (at most 5) at slow_cold temp=85.0<br>cds_clamp_pedestal, met: -1.091 mV (at least -3, at most 3) at slow_cold temp=85.0 | out_zero=2.1485, b_open=1.4989, vref_open=1.5, b_held=1.0562, out_valid=2.1485, out_late=2.1485, b_clamp_error_mv=-1.091, out_held_v=2.1485, b_held_v=1.0562, out_settle_mv=0.031, out_down=2.1474, reject_down_pct=3.5133, out_up=2.1496, reject_up_pct=3.58, reject_pct=3.58 |
| ff, 4.5 V, 85 C, res and cap low | cds_reject, met: 0.1 % (at most 5) at fast_hot vdd=4.5<br>cds_clamp_pedestal, met: -1.118 mV (at least -3, at most 3) at fast_hot vdd=4.5 | out_zero=1.995, b_open=1.4989, vref_open=1.5, b_held=0.94106, out_valid=1.995, out_late=1.995, b_clamp_error_mv=-1.118, out_held_v=1.995, b_held_v=0.94106, out_settle_mv=0.015, out_down=1.995, reject_down_pct=0.093333, out_up=1.995, reject_up_pct=0.1, reject_pct=0.1 |
| ff, 5.5 V, -20 C, res and cap low | cds_reject, met: 0.0566667 % (at most 5) at fast_hot temp=-20.0<br>cds_clamp_pedestal, met: -1.065 mV (at least -3, at most 3) at fast_hot temp=-20.0 | out_zero=2.1029, b_open=1.4989, vref_open=1.5, b_held=0.94081, out_valid=2.1029, out_late=2.1029, b_clamp_error_mv=-1.065, out_held_v=2.1029, b_held_v=0.94081, out_settle_mv=0.009, out_down=2.1029, reject_down_pct=0.05, out_up=2.1029, reject_up_pct=0.056667, reject_pct=0.056667 |
| ss, 4.5 V, -20 C, res and cap low | cds_reject, met: 0.123333 % (at most 5) at slow_res_low<br>cds_clamp_pedestal, met: -1.042 mV (at least -3, at most 3) at slow_res_low | out_zero=2.191, b_open=1.499, vref_open=1.5, b_held=0.941, out_valid=2.191, out_late=2.191, b_clamp_error_mv=-1.042, out_held_v=2.191, b_held_v=0.941, out_settle_mv=0.008, out_down=2.1909, reject_down_pct=0.11333, out_up=2.191, reject_up_pct=0.12333, reject_pct=0.12333 |
| ss, 4.5 V, 85 C, res and cap low | cds_reject, met: 0.43 % (at most 5) at slow_res_low temp=85.0<br>cds_clamp_pedestal, met: -1.219 mV (at least -3, at most 3) at slow_res_low temp=85.0 | out_zero=2.0846, b_open=1.4988, vref_open=1.5, b_held=0.9409, out_valid=2.0847, out_late=2.0846, b_clamp_error_mv=-1.219, out_held_v=2.0846, b_held_v=0.9409, out_settle_mv=0.01, out_down=2.0845, reject_down_pct=0.41, out_up=2.0848, reject_up_pct=0.43, reject_pct=0.43 |
| ff, 5.5 V, -20 C, res and cap high | cds_reject, met: 2.24 % (at most 5) at fast_res_high temp=-20.0<br>cds_clamp_pedestal, met: -0.926 mV (at least -3, at most 3) at fast_res_high temp=-20.0 | out_zero=2.1818, b_open=1.4991, vref_open=1.5, b_held=1.0561, out_valid=2.1819, out_late=2.1818, b_clamp_error_mv=-0.926, out_held_v=2.1818, b_held_v=1.0561, out_settle_mv=0.066, out_down=2.1811, reject_down_pct=2.2133, out_up=2.1825, reject_up_pct=2.24, reject_pct=2.24 |
| ff, 5.5 V, 85 C, res and cap high | cds_reject, met: 1.56333 % (at most 5) at fast_res_high<br>cds_clamp_pedestal, met: -1.026 mV (at least -3, at most 3) at fast_res_high | out_zero=2.0586, b_open=1.499, vref_open=1.5, b_held=1.0561, out_valid=2.0586, out_late=2.0586, b_clamp_error_mv=-1.026, out_held_v=2.0586, b_held_v=1.0561, out_settle_mv=0.046, out_down=2.0581, reject_down_pct=1.55, out_up=2.0591, reject_up_pct=1.5633, reject_pct=1.5633 |

## step (whole column)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | step_typical, missed: 206.357 mV (at least 225.04, at most 238.96) at slow_cold<br>step_corners, met: -0.486953 % (at least -6, at most 6) at slow_cold<br>cds_division, met: 0.997186 (at least 0.995) at slow_cold<br>step_fast_cold, met: -0.486953 % (at least -6, at most 6) at slow_cold temp=-20<br>step_slow_hot, met: -0.467714 % (at least -6, at most 6) at slow_cold temp=85<br>signoff sim exited 1 | vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, step_mv=206.36, gain_error_pct=-0.48695, cds_division=0.99719, ipix_step_na=14.518, step_scale=1.0332, cint_pf=4.1955, out_dark_v=2.3683, ctia_reset_offset_mv=0.248, b_clamp_error_mv=-0.969, col_error_mv=0.001 |
| ss, 4.5 V, 85 C, res and cap high | step_typical, missed: 206.397 mV (at least 225.04, at most 238.96) at slow_cold temp=85.0<br>step_corners, met: -0.467714 % (at least -6, at most 6) at slow_cold temp=85.0<br>cds_division, met: 0.997179 (at least 0.995) at slow_cold temp=85.0<br>step_fast_cold, met: -0.467714 % (at least -6, at most 6) at slow_cold temp=85.0<br>step_slow_hot, met: -0.467714 % (at least -6, at most 6) at slow_cold temp=85.0<br>signoff sim exited 1 | vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, step_mv=206.4, gain_error_pct=-0.46771, cds_division=0.99718, ipix_step_na=13.255, step_scale=1.1317, cint_pf=4.1955, out_dark_v=2.326, ctia_reset_offset_mv=0.3, b_clamp_error_mv=-0.709, col_error_mv=0 |
| ff, 4.5 V, 85 C, res and cap low | step_typical, missed: 260.411 mV (at least 225.04, at most 238.96) at fast_hot vdd=4.5<br>step_corners, met: -0.403479 % (at least -6, at most 6) at fast_hot vdd=4.5<br>cds_division, met: 0.996316 (at least 0.995) at fast_hot vdd=4.5<br>step_fast_cold, met: -0.638683 % (at least -6, at most 6) at fast_hot temp=-20 vdd=4.5<br>step_slow_hot, met: -0.403479 % (at least -6, at most 6) at fast_hot temp=85 vdd=4.5<br>signoff sim exited 1 | vb_v=1.2274, blind_current_ua=160, blind_voltage_v=0.37827, step_mv=260.41, gain_error_pct=-0.40348, cds_division=0.99632, ipix_step_na=13.268, step_scale=1.1305, cint_pf=3.3274, out_dark_v=2.1432, ctia_reset_offset_mv=0.327, b_clamp_error_mv=-1.516, col_error_mv=0 |
| ff, 5.5 V, -20 C, res and cap low | step_typical, missed: 259.764 mV (at least 225.04, at most 238.96) at fast_hot temp=-20.0<br>step_corners, met: -0.650663 % (at least -6, at most 6) at fast_hot temp=-20.0<br>cds_division, met: 0.996366 (at least 0.995) at fast_hot temp=-20.0<br>step_fast_cold, met: -0.650663 % (at least -6, at most 6) at fast_hot temp=-20.0<br>step_slow_hot, met: -0.650663 % (at least -6, at most 6) at fast_hot temp=-20.0<br>signoff sim exited 1 | vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, step_mv=259.76, gain_error_pct=-0.65066, cds_division=0.99637, ipix_step_na=14.52, step_scale=1.0331, cint_pf=3.3274, out_dark_v=2.1104, ctia_reset_offset_mv=1.486, b_clamp_error_mv=-2.357, col_error_mv=0 |
| ss, 4.5 V, -20 C, res and cap low | step_typical, missed: 259.947 mV (at least 225.04, at most 238.96) at slow_res_low<br>step_corners, met: -0.580994 % (at least -6, at most 6) at slow_res_low<br>cds_division, met: 0.996557 (at least 0.995) at slow_res_low<br>step_fast_cold, met: -0.580994 % (at least -6, at most 6) at slow_res_low temp=-20<br>step_slow_hot, met: -0.312021 % (at least -6, at most 6) at slow_res_low temp=85<br>signoff sim exited 1 | vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, step_mv=259.95, gain_error_pct=-0.58099, cds_division=0.99656, ipix_step_na=14.519, step_scale=1.0331, cint_pf=3.3274, out_dark_v=2.1768, ctia_reset_offset_mv=0.218, b_clamp_error_mv=-2.477, col_error_mv=0 |
| ss, 4.5 V, 85 C, res and cap low | step_typical, missed: 260.65 mV (at least 225.04, at most 238.96) at slow_res_low temp=85.0<br>step_corners, met: -0.312021 % (at least -6, at most 6) at slow_res_low temp=85.0<br>cds_division, met: 0.996513 (at least 0.995) at slow_res_low temp=85.0<br>step_fast_cold, met: -0.312021 % (at least -6, at most 6) at slow_res_low temp=85.0<br>step_slow_hot, met: -0.312021 % (at least -6, at most 6) at slow_res_low temp=85.0<br>signoff sim exited 1 | vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, step_mv=260.65, gain_error_pct=-0.31202, cds_division=0.99651, ipix_step_na=13.256, step_scale=1.1316, cint_pf=3.3274, out_dark_v=2.1824, ctia_reset_offset_mv=0.27, b_clamp_error_mv=-1.916, col_error_mv=0 |
| ff, 5.5 V, -20 C, res and cap high | step_typical, missed: 206.2 mV (at least 225.04, at most 238.96) at fast_res_high temp=-20.0<br>step_corners, met: -0.56256 % (at least -6, at most 6) at fast_res_high temp=-20.0<br>cds_division, met: 0.996985 (at least 0.995) at fast_res_high temp=-20.0<br>step_fast_cold, met: -0.56256 % (at least -6, at most 6) at fast_res_high temp=-20.0<br>step_slow_hot, met: -0.56256 % (at least -6, at most 6) at fast_res_high temp=-20.0<br>signoff sim exited 1 | vb_v=2.1397, blind_current_ua=52.492, blind_voltage_v=1, step_mv=206.2, gain_error_pct=-0.56256, cds_division=0.99699, ipix_step_na=14.519, step_scale=1.0331, cint_pf=4.1955, out_dark_v=2.2958, ctia_reset_offset_mv=1.539, b_clamp_error_mv=-0.936, col_error_mv=0.001 |
| ff, 5.5 V, 85 C, res and cap high | step_typical, missed: 206.604 mV (at least 225.04, at most 238.96) at fast_res_high<br>step_corners, met: -0.367857 % (at least -6, at most 6) at fast_res_high<br>cds_division, met: 0.996902 (at least 0.995) at fast_res_high<br>step_fast_cold, met: -0.56256 % (at least -6, at most 6) at fast_res_high temp=-20<br>step_slow_hot, met: -0.367857 % (at least -6, at most 6) at fast_res_high temp=85<br>signoff sim exited 1 | vb_v=1.2272, blind_current_ua=160, blind_voltage_v=0.37827, step_mv=206.6, gain_error_pct=-0.36786, cds_division=0.9969, ipix_step_na=13.277, step_scale=1.1298, cint_pf=4.1955, out_dark_v=2.2688, ctia_reset_offset_mv=2.305, b_clamp_error_mv=-0.547, col_error_mv=0 |

## swing (whole column)

Netlists: every other cell from its schematic (these runs predate the kept note); ctia and cds_cap extracted where the bench uses them.

| crossing | rows | figures |
|---|---|---|
| ss, 4.5 V, -20 C, res and cap high | linear_swing, met: 2.982 V (at least 2.2) at slow_cold temp=-20 vdd=4.5<br>linear_swing_hot, met: 2.734 V (at least 2.2) at slow_cold temp=85 vdd=4.5 | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.491, blind_voltage_v=1, ipix=3.2129e-06..3.4306e-06, vout=1.4341..4.4161, vref_level=1.5, swing_rows=16, linear_swing_v=2.982, swing_points=16, swing_low_v=-0.04772, swing_high_v=2.92 |
| ss, 4.5 V, 85 C, res and cap high | linear_swing, met: 2.734 V (at least 2.2) at slow_cold temp=85.0 vdd=4.5<br>linear_swing_hot, met: 2.734 V (at least 2.2) at slow_cold temp=85.0 vdd=4.5 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, ipix=9.9378e-06..1.0137e-05, vout=1.4711..4.2052, vref_level=1.5, swing_rows=16, linear_swing_v=2.734, swing_points=16, swing_low_v=-0.02482, swing_high_v=2.708 |
| ff, 4.5 V, 85 C, res and cap low | linear_swing, met: 2.977 V (at least 2.2) at fast_hot temp=-20 vdd=4.5<br>linear_swing_hot, met: 2.758 V (at least 2.2) at fast_hot temp=85 vdd=4.5 | vb_at_voltage=2.1398, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1398, blind_current_ua=52.492, blind_voltage_v=1, ipix=3.2129e-06..3.4306e-06, vout=1.2501..4.4978, vref_level=1.4999, swing_rows=16, linear_swing_v=2.977, swing_points=13, swing_low_v=-0.05653, swing_high_v=2.947 |
| ff, 5.5 V, -20 C, res and cap low | linear_swing, met: 2.977 V (at least 2.2) at fast_hot temp=-20.0 vdd=4.5<br>linear_swing_hot, met: 2.977 V (at least 2.2) at fast_hot temp=-20.0 vdd=4.5 | vb_at_voltage=2.1398, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1398, blind_current_ua=52.492, blind_voltage_v=1, ipix=3.2129e-06..3.4306e-06, vout=1.2501..4.4978, vref_level=1.4999, swing_rows=16, linear_swing_v=2.977, swing_points=13, swing_low_v=-0.05653, swing_high_v=2.947 |
| ss, 4.5 V, -20 C, res and cap low | linear_swing, met: 2.761 V (at least 2.2) at slow_res_low temp=-20 vdd=4.5<br>linear_swing_hot, met: 2.992 V (at least 2.2) at slow_res_low temp=85 vdd=4.5 | vb_at_voltage=2.1775, blind_current=5.2491e-05, blind_voltage=1, vb_v=2.1775, blind_current_ua=52.492, blind_voltage_v=1, ipix=3.2129e-06..3.4306e-06, vout=1.3429..4.499, vref_level=1.4999, swing_rows=16, linear_swing_v=2.761, swing_points=12, swing_low_v=0.006665, swing_high_v=2.773 |
| ss, 4.5 V, 85 C, res and cap low | linear_swing, met: 2.992 V (at least 2.2) at slow_res_low temp=85.0 vdd=4.5<br>linear_swing_hot, met: 2.992 V (at least 2.2) at slow_res_low temp=85.0 vdd=4.5 | vb_at_current=1.2656, blind_current=0.00016, blind_voltage=0.37827, vb_v=1.2656, blind_current_ua=160, blind_voltage_v=0.37827, ipix=9.9378e-06..1.0137e-05, vout=1.3145..4.4552, vref_level=1.4999, swing_rows=16, linear_swing_v=2.992, swing_points=14, swing_low_v=-0.1648, swing_high_v=2.829 |
| ff, 5.5 V, -20 C, res and cap high | linear_swing, met: 2.991 V (at least 2.2) at fast_res_high temp=-20.0 vdd=4.5<br>linear_swing_hot, met: 2.991 V (at least 2.2) at fast_res_high temp=-20.0 vdd=4.5 | vb_at_voltage=2.1398, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1398, blind_current_ua=52.492, blind_voltage_v=1, ipix=3.2129e-06..3.4306e-06, vout=1.3587..4.3498, vref_level=1.5, swing_rows=16, linear_swing_v=2.991, swing_points=16, swing_low_v=-0.1224, swing_high_v=2.846 |
| ff, 5.5 V, 85 C, res and cap high | linear_swing, met: 2.991 V (at least 2.2) at fast_res_high temp=-20 vdd=4.5<br>linear_swing_hot, met: 2.733 V (at least 2.2) at fast_res_high temp=85 vdd=4.5 | vb_at_voltage=2.1398, blind_current=5.2492e-05, blind_voltage=1, vb_v=2.1398, blind_current_ua=52.492, blind_voltage_v=1, ipix=3.2129e-06..3.4306e-06, vout=1.3587..4.3498, vref_level=1.5, swing_rows=16, linear_swing_v=2.991, swing_points=16, swing_low_v=-0.1224, swing_high_v=2.846 |
