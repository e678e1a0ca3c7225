signoff sim bench/crossings.toml row_driver --corner slow_hot,fast_cold -j 3 --out build/signoff/crossings/row_driver
