kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[bench]]
name = "row_driver"
deck = "bench/row_driver.sp"

[[bench]]
name = "power_control"
deck = "bench/power_control.sp"

[[bench]]
name = "array_release"
deck = "bench/array_release.sp"
