Etaprint common-centroid array: one release through the drivers and header, read through the array's ports

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

XARRAY rst rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vddi 0 id_array_cc

* drivers, column buffers, header and the release, shared with every drawn array
.include $ROOT/bench/array_release_body.sp
.end
