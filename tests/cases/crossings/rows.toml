[[spec]]
name = "ones_band"
figure = "array_release.ones_fraction"
min = 0.40
max = 0.55

[[spec]]
name = "rise_window"
figure = "power_control.vddi_rise_ns"
min = 200
max = 1000
unit = "ns"

[[spec]]
name = "unbounded"
figure = "row_driver.rwl_settle_ns"
stretch = true
