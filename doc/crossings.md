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
| id_cell | cell_offset | systematic_mv | -1 to 1 mV (cell_systematic_offset) | 0.34332 | 0.3952 | 0.31891 | 0.34332 | 0.40131 | met |
| id_cell | cell_offset | insert_error_pct | at most 10 % (finder_insert_error) | 0.312 | 0.312 | 0.312 | 0.312 | 0.313 | met |
| id_cell | cell_offset | bracket_mv | no row | 0.00305 | 0.00305 | 0.00305 | 0.00305 | 0.00305 | recorded |
| id_cell | cell_offset | resolve_ps | no row | 1909.9 | 728.49 | 1245.6 | 1185.5 | 1053.4 | recorded |
| id_cell | cell_offset | tau_ps | no row | 180.02 | 47.49 | 82.48 | 91.75 | 81.68 | recorded |
| id_cell | cell_offset | rst_fall_ps | no row | 400.79 | 175.12 | 288.87 | 269.33 | 231.78 | recorded |
| id_cell | cell_offset | runs | no row | 19 | 19 | 19 | 19 | 19 | recorded |
| id_cell | cell_offset | returned_plus5_mv | no row | 5.0156 | 5.0156 | 5.0156 | 5.0156 | 5.0156 | recorded |
| id_cell | cell_offset | returned_minus5_mv | no row | -5.0156 | -4.9844 | -4.9844 | -5.0156 | -5.0156 | recorded |
| id_cell | cell_offset | returned_plus20_mv | no row | 20.016 | 20.016 | 20.016 | 20.016 | 19.984 | recorded |
| id_cell | cell_offset | returned_minus20_mv | no row | -20.016 | -20.047 | -20.016 | -20.016 | -20.016 | recorded |
| id_cell | cell_offset | insert_runs | no row | 48 | 48 | 48 | 48 | 48 | recorded |
| id_cell | cell_offset | retries | no row | 0 | 0 | 0 | 0 | 0 | recorded |
| reset_driver | reset_driver | rst_fall | no row | 4.5294e-10 to 4.5794e-10 | 2.3541e-10 to 2.3712e-10 | 3.7966e-10 to 3.861e-10 | 3.3125e-10 to 3.3472e-10 | 2.7795e-10 to 2.8099e-10 | recorded |
| reset_driver | reset_driver | release | no row | 2.5994e-09 to 2.6022e-09 | 2.3446e-09 to 2.3463e-09 | 2.4507e-09 to 2.4539e-09 | 2.4491e-09 to 2.4515e-09 | 2.4299e-09 to 2.4319e-09 | recorded |
| reset_driver | reset_driver | rst_fall_ps | no row | 452.94 to 457.94 | 235.41 to 237.12 | 379.66 to 386.1 | 331.25 to 334.72 | 277.95 to 280.99 | recorded |
| reset_driver | reset_driver | ones_fraction | no row | 0.51562 to 0.53125 | 0.52344 to 0.53125 | 0.52344 to 0.53906 | 0.51562 to 0.52344 | 0.50781 to 0.53906 | recorded |
| reset_driver | reset_driver | resolve_ps | no row | 2275.2 to 2322.8 | 899.53 to 915.78 | 1305.8 to 1489.2 | 1532.4 to 1594.8 | 1211.1 to 1334.8 | recorded |
| reset_driver | reset_driver | latch_kick_v | no row | -0.2701 to -0.2689 | -0.24166 to -0.24065 | -0.24683 to -0.24371 | -0.26721 to -0.2653 | -0.27582 to -0.27448 | recorded |
| row_driver | row_driver | rwl_rise_ns | no row | 0.30957 | 0.12981 | 0.19479 | 0.18665 | 0.20997 | recorded |
| row_driver | row_driver | rwl_fall_ns | no row | 0.31794 | 0.13659 | 0.2136 | 0.20747 | 0.1917 | recorded |
| row_driver | row_driver | rwl_settle_ns | no row | 0.31794 | 0.13659 | 0.2136 | 0.20747 | 0.20997 | recorded |
| column_buffer | column_buffer | bl_min | no row | 1.0797 | 1.3198 | 1.0333 | 1.2 | 1.1999 | recorded |
| column_buffer | column_buffer | sense_trip_v | no row | 0.54151 | 0.6534 | 0.54063 | 0.63127 | 0.56198 | recorded |
| column_buffer | column_buffer | col_read0_v | no row | 0.00016388 | 0.00024618 | 0.00022271 | 0.00020603 | 0.00017952 | recorded |
| column_buffer | column_buffer | read1_ns | no row | 0.93288 | 0.35665 | 0.54533 | 0.55698 | 0.55922 | recorded |
| column_buffer | column_buffer | read0_margin_v | no row | 0.53823 | 0.66644 | 0.49268 | 0.56868 | 0.63794 | recorded |
| column_buffer | column_buffer | precharge_ns | no row | 0.43587 | 0.18316 | 0.27731 | 0.2575 | 0.30638 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_rise_ns | 200 to 1000 ns (vddi_rise) | 403.06 | 419.74 | 458.68 | 428.83 | 398.51 | met |
| power_header, power_control, output_clamp | power_control | ready_us | at most 1.5 us (short_enable_starts) | 0.85483 | 0.91169 | 0.89993 | 0.90011 | 0.89214 | met |
| power_header, power_control, output_clamp | power_control | dark_after_done | at least 1 (dark_after_boot) | 1 | 1 | 1 | 1 | 1 | met |
| power_header, power_control, output_clamp | power_control | supply | no row | 1.08 | 1.32 | 1.08 | 1.2 | 1.2 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_at_ready_v | no row | 1.07 | 1.3146 | 1.0696 | 1.1925 | 1.193 | recorded |
| power_header, power_control, output_clamp | power_control | clamp_delay_ns | no row | 2.1801 / 2.1715 | 0.66117 / 0.66196 | 1.3022 / 1.2918 | 1.1435 | 1.2383 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_before_burst | no row | 1.0763 | 1.318 | 1.0772 | 1.1975 | 1.197 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_burst_min | no row | 1.0395 | 1.2916 | 1.0448 | 1.1665 | 1.1648 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_droop_pct | no row | 3.4033 | 1.9962 | 2.9937 | 2.5873 | 2.685 | recorded |
| power_header, power_control, output_clamp | power_control | ready_off_ns | no row | 24.57 / 24.577 | 8.4436 / 8.4618 | 17.816 / 17.872 | 14.362 / 14.405 | 13.7 / 13.729 | recorded |
| power_header, power_control, output_clamp | power_control | vddi_late | no row | 9.9628e-05 / 9.964e-05 | 2.5184e-05 | 0.00065685 / 0.00065681 | 2.252e-05 | 2.4703e-05 / 2.4706e-05 | recorded |
| power_header, power_control, output_clamp | power_control | out_late | no row | 6.1413e-07 / 3.5652e-07 | 1.2145e-07 / -9.3564e-07 | 1.1208e-06 / 1.5175e-06 | 2.2535e-07 / -1.612e-07 | 1.2187e-07 / 5.9968e-09 | recorded |
| id_array | array_release | ones_fraction | 0.4 to 0.6 (drawn_ones_fraction, drawn_ones_fraction_corners) | 0.54688 to 0.5625 | 0.54688 to 0.55469 | 0.54688 to 0.5625 | 0.54688 to 0.57031 | 0.53906 to 0.57031 | met |
| id_array | array_release | read_ps | no row | 341.2 to 345.54 | 151.03 to 151.16 | 215.7 to 216.34 | 238.62 to 241.31 | 193.23 to 194.37 | recorded |

## Misses and failures

Every testbench ran at every crossing, and every figure that has a row met it.

## Runs

The runs were made on commit 29744ba, with these files changed in the working tree: .ci/run, Makefile, README.md, bench/array_eval.sp, bench/array_release.sp, bench/column_buffer.sp, bench/crossings.toml, bench/reset_driver.sp, bench/row_driver.sp, doc/design_notes.md, doc/design_review.rst, etaprint/cell_offset.py, etaprint/crossings.py, etaprint/memory_run.py, etaprint/offset_finder.py, layout/id_array.py, rtl/etaprint_controller.sv, signoff/etaprint.toml, signoff/id_array.toml, tests/cases/crossings/, tests/cases/crossings_garbled/, tests/cases/crossings_truncated/, tests/faults/short_reset_device.patch, tests/faults/uncleared_bit_line.patch, tests/test_cell_offset.py, tests/test_crossings.py, tests/test_offset_finder.py.
CPU is the user and system time of each `signoff sim` call and everything it started.

| testbench | command | CPU |
|---|---|---|
| cell_offset | `signoff sim bench/crossings.toml cell_offset --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/cell_offset` | 2.6 min |
| reset_driver | `signoff sim bench/crossings.toml reset_driver --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/reset_driver` | 5.4 min |
| row_driver | `signoff sim bench/crossings.toml row_driver --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/row_driver` | 0.3 min |
| column_buffer | `signoff sim bench/crossings.toml column_buffer --corner slow_hot,fast_cold,fast_hot_low,sf,fs -j 3 --out build/signoff/crossings/column_buffer` | 0.9 min |
| power_control | `signoff sim bench/crossings.toml power_control --corner slow_hot,fast_cold,fast_hot_low,sf,fs --at enable_pulse=0,1 -j 3 --out build/signoff/crossings/power_control` | 1.6 min |
| array_release | `signoff sim bench/crossings.toml array_release --corner slow_hot,fast_cold,fast_hot_low,sf,fs -D method=gear -j 3 --out build/signoff/crossings/array_release` | 9.9 min |

The CPU time of all runs adds up to 20.8 min.
