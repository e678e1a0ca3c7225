# Blocks at the crossings of the supply and temperature ranges

This file is written by `make crossings` through etaprint/crossings.py, from the runs in
build/signoff/crossings. Change bench/crossings.toml or the script rather than this file.

Before the corners count as closed, we run each block's shortest testbench once at the crossings
that the supply range (1.08 to 1.32 V) and the temperature range (-40 to 125 C) allow, beside the
three corners that CI signs off (tt, slow_cold and fast_hot). The passives (res, cap and hbt) sit at
the opposite corner to the transistors, bcs with slow transistors and wcs with fast ones. The skewed
corners sf and fs have no slow or fast side, so their passives stay typical. They run at the typical
supply and at 25 C, so that the skew alone moves their figures against tt.

| corner | transistors | supply | temperature | res, cap, hbt |
|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 125 C | bcs |
| fast_cold | ff | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 125 C | wcs |
| sf | sf | 1.2 V | 25 C | typ |
| fs | fs | 1.2 V | 25 C | typ |

The limit of a figure is that of every row in signoff/*.toml that holds the same figure of the same
testbench, applied here at each crossing. A figure without such a row is recorded with its value alone.
The two testbenches that release the whole array draw dies 1 and 2 (seeds 1 and 2), because signoff
draws no fewer than two, and their figures give the range over both dies. power_control runs with
enable left high and with a 1 us enable pulse (enable_pulse 0 and 1), and where the two differ both
are given in that order. Measures in plain seconds (named *_s) are left out, because each deck prints
them scaled as well.
id_array and id_cell are simulated from the extracted layout, and every other block as its schematic.

## Results

| block | testbench | figure | limit | slow_hot | fast_cold | fast_hot_low | sf | fs | status |
|---|---|---|---|---|---|---|---|---|---|
| id_cell | cell_offset | systematic_mv | -1 to 1 mV (cell_systematic_offset) | 0.17242 | 0.20294 | 0.16937 | 0.16632 | 0.21515 | met |
| id_cell | cell_offset | insert_error_pct | at most 10 % (finder_insert_error) | 0.313 | 0.313 | 0.312 | 0.312 | 0.312 | met |
| id_cell | cell_offset | bracket_mv | no row | 0.00305 | 0.00305 | 0.00305 | 0.00305 | 0.00305 | recorded |
| id_cell | cell_offset | resolve_ps | no row | 2746.5 | 998.92 | 1693.2 | 1741.5 | 1446.2 | recorded |
| id_cell | cell_offset | tau_ps | no row | 291.09 | 79.03 | 122.92 | 148.23 | 107.45 | recorded |
| id_cell | cell_offset | rst_fall_ps | no row | 678.13 | 292.25 | 486.45 | 453.91 | 389.18 | recorded |
| id_cell | cell_offset | runs | no row | 19 | 19 | 19 | 19 | 19 | recorded |
| id_cell | cell_offset | returned_plus5_mv | no row | 5.0156 | 5.0156 | 5.0156 | 5.0156 | 5.0156 | recorded |
| id_cell | cell_offset | returned_minus5_mv | no row | -5.0156 | -5.0156 | -5.0156 | -5.0156 | -5.0156 | recorded |
| id_cell | cell_offset | returned_plus20_mv | no row | 20.016 | 20.016 | 20.016 | 20.016 | 20.016 | recorded |
| id_cell | cell_offset | returned_minus20_mv | no row | -20.016 | -20.016 | -20.016 | -20.016 | -20.016 | recorded |
| id_cell | cell_offset | insert_runs | no row | 48 | 48 | 48 | 48 | 48 | recorded |
| id_cell | cell_offset | retries | no row | 0 | 0 | 0 | 0 | 0 | recorded |
| reset_driver | reset_driver | rst_fall | no row | 7.1862e-10 to 7.2628e-10 | 3.7264e-10 to 3.7566e-10 | 6.0185e-10 to 6.1146e-10 | 5.2857e-10 to 5.3368e-10 | 4.3654e-10 to 4.4101e-10 | recorded |
| reset_driver | reset_driver | release | no row | 2.688e-09 to 2.6913e-09 | 2.3891e-09 to 2.391e-09 | 2.5246e-09 to 2.5287e-09 | 2.5171e-09 to 2.5201e-09 | 2.4777e-09 to 2.4801e-09 | recorded |
| reset_driver | reset_driver | rst_fall_ps | no row | 718.62 to 726.28 | 372.64 to 375.66 | 601.85 to 611.46 | 528.57 to 533.68 | 436.54 to 441.01 | recorded |
| reset_driver | reset_driver | ones_fraction | no row | 0.51562 to 0.53125 | 0.52344 to 0.53125 | 0.52344 to 0.53125 | 0.51562 to 0.53906 | 0.51562 to 0.53906 | recorded |
| reset_driver | reset_driver | resolve_ps | no row | 2925 to 3452.9 | 1177.6 to 1215.8 | 1811.2 to 1833.5 | 1921.7 to 1926.8 | 1601.7 to 1785.9 | recorded |
| reset_driver | reset_driver | latch_kick_v | no row | -0.28031 to -0.27752 | -0.24572 to -0.24393 | -0.24857 to -0.24652 | -0.27656 to -0.27399 | -0.28213 to -0.27941 | recorded |
| row_driver | row_driver | rwl_rise_ns | no row | 0.30957 | 0.12981 | 0.19479 | 0.18665 | 0.20997 | recorded |
| row_driver | row_driver | rwl_fall_ns | no row | 0.31794 | 0.13659 | 0.2136 | 0.20747 | 0.1917 | recorded |
| row_driver | row_driver | rwl_settle_ns | no row | 0.31794 | 0.13659 | 0.2136 | 0.20747 | 0.20997 | recorded |
| column_buffer | column_buffer | bl_min | no row | 1.0797 | 1.3198 | 1.0333 | 1.2 | 1.1999 | recorded |
| column_buffer | column_buffer | sense_trip_v | no row | 0.54151 | 0.6534 | 0.54063 | 0.63127 | 0.56198 | recorded |
| column_buffer | column_buffer | col_read0_v | no row | 0.00016388 | 0.00024618 | 0.00022271 | 0.00020603 | 0.00017952 | recorded |
| column_buffer | column_buffer | read1_ns | no row | 0.93288 | 0.35665 | 0.54533 | 0.55698 | 0.55922 | recorded |
| column_buffer | column_buffer | read0_margin_v | no row | 0.53823 | 0.66644 | 0.49268 | 0.56868 | 0.63794 | recorded |
| column_buffer | column_buffer | precharge_ns | no row | 0.43587 | 0.18316 | 0.27731 | 0.2575 | 0.30638 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_rise_ns | 200 to 1000 ns (vddi_rise) | 435.54 | 455.46 | 481.33 | 465.57 | 440.21 | met |
| power_header, power_control, output_clamp | power_control | ready_us | at most 1.5 us (short_enable_starts) | 0.78052 | 0.91759 | 0.8092 | 0.89893 | 0.90108 | met |
| power_header, power_control, output_clamp | power_control | vddi_at_ready_pct | at least 90 % (ready_once_header_on) | 85.822 | 99.814 | 83.881 | 99.074 | 99.481 | missed at fast_hot_low enable_pulse=0.0, fast_hot_low enable_pulse=1.0, slow_hot enable_pulse=0.0, slow_hot enable_pulse=1.0 |
| power_header, power_control, output_clamp | power_control | dark_after_done | at least 1 (dark_after_boot) | 1 | 1 | 1 | 1 | 1 | met |
| power_header, power_control, output_clamp | power_control | vddi_over_vdd_mv | at most 0 mV (vddi_below_vdd_at_turn_off) | -23.865 | -46.922 | -37.394 | -38.536 | -30.03 | met |
| power_header, power_control, output_clamp | power_control | supply | no row | 1.08 | 1.32 | 1.08 | 1.2 | 1.2 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_at_ready_v | no row | 0.92688 | 1.3175 | 0.90592 | 1.1889 | 1.1938 | recorded |
| power_header, power_control, output_clamp | power_control | clamp_delay_ns | no row | 2.2528 | 0.67681 | 1.3119 | 1.2187 | 1.2368 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_before_burst | no row | 1.0741 | 1.319 | 1.0699 | 1.1987 | 1.1967 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_burst_min | no row | 1.0183 | 1.2437 | 1.006 | 1.1316 | 1.1324 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_droop_pct | no row | 5.1697 | 5.6997 | 5.9176 | 5.5884 | 5.3647 | recorded |
| power_header, power_control, output_clamp | power_control | ready_off_ns | no row | 25.12 / 25.173 | 8.8924 / 8.9034 | 18.51 / 18.534 | 14.837 / 14.839 | 14.41 / 14.421 | recorded |
| power_header, power_control, output_clamp | power_control | t_last_done | no row | 1.2051e-05 | 1.2051e-05 | 1.2051e-05 | 1.2051e-05 | 1.2051e-05 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_late | no row | 3.0876e-05 | 4.8219e-05 | 3.2824e-05 | 4.3086e-05 | 4.2979e-05 | recorded |
| power_header, power_control, output_clamp | power_control | out_late | no row | 3.2842e-07 | 1.128e-07 | 2.232e-06 | 1.5298e-07 | 6.0586e-08 | recorded |
| power_header, power_control, output_clamp | power_control | t_first_done | no row | 1.2051e-05 | 1.2051e-05 | 1.2051e-05 | 1.2051e-05 | 1.2051e-05 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_after_off_max | no row | 1.0561 | 1.2731 | 1.0426 | 1.1615 | 1.17 | recorded |
| power_header, power_control, output_clamp | power_control | vdd_after_off | no row | 1.08 | 1.32 | 1.08 | 1.2 | 1.2 | recorded |
| id_array | array_release | ones_fraction | 0.4 to 0.6 (drawn_ones_fraction, drawn_ones_fraction_corners, cc_ones_fraction) | 0.46875 to 0.48438 | 0.45312 to 0.5 | 0.46094 to 0.5 | 0.46875 to 0.48438 | 0.46094 to 0.5 | met |
| id_array | array_release | read_ps | no row | 461.69 to 481.04 | 156.5 to 161.92 | 250.31 to 261.67 | 276.55 to 288.25 | 241.01 to 249.64 | recorded |
| id_array | array_release | rst_fall_ps | no row | 737.42 to 740.47 | 379.17 to 380.73 | 616.77 to 623.25 | 543.7 to 546.59 | 442.36 to 444.65 | recorded |
| id_array | array_release | vddi_at_release_v | no row | 1.0556 to 1.0557 | 1.2834 | 1.0441 to 1.0442 | 1.1681 | 1.1741 to 1.1742 | recorded |
| id_array | array_release | vddi_droop_mv | no row | 59.17 to 59.5 | 70.64 to 71 | 63.77 to 64.1 | 65.17 to 65.47 | 65.65 to 66.02 | recorded |

## Misses and failures

- power_control.vddi_at_ready_pct at slow_hot enable_pulse=0.0 is 85.822, outside row ready_once_header_on (at least 90 %, signoff/etaprint.toml)
- power_control.vddi_at_ready_pct at slow_hot enable_pulse=1.0 is 85.822, outside row ready_once_header_on (at least 90 %, signoff/etaprint.toml)
- power_control.vddi_at_ready_pct at fast_hot_low enable_pulse=0.0 is 83.881, outside row ready_once_header_on (at least 90 %, signoff/etaprint.toml)
- power_control.vddi_at_ready_pct at fast_hot_low enable_pulse=1.0 is 83.881, outside row ready_once_header_on (at least 90 %, signoff/etaprint.toml)

## Runs

The runs were made on commit f410e08, with a clean working tree.
CPU is the user and system time of each `signoff sim` call and everything it started.

| testbench | command | CPU |
|---|---|---|
| cell_offset | `signoff sim bench/crossings.toml cell_offset --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/cell_offset` | 5.4 min |
| reset_driver | `signoff sim bench/crossings.toml reset_driver --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/reset_driver` | 12.2 min |
| row_driver | `signoff sim bench/crossings.toml row_driver --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/row_driver` | 0.6 min |
| column_buffer | `signoff sim bench/crossings.toml column_buffer --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/column_buffer` | 2.2 min |
| power_control | `signoff sim bench/crossings.toml power_control --corner slow_hot,fast_cold,fast_hot_low,sf,fs --at enable_pulse=0,1 -j 3 --out build/signoff/crossings/power_control` | 23.8 min |
| array_release | `signoff sim bench/crossings.toml array_release --corner slow_hot,fast_cold,fast_hot_low,sf,fs -D method=gear -j 3 --out build/signoff/crossings/array_release` | 37.6 min |

The CPU time of all runs adds up to 81.9 min.
