Etaprint drawn array: one release of the extracted array alone, read through its own ports

.param vdd=1.2

XARRAY rst rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vddi 0 id_array

* supply through 2 Ohm
VSUPPLY supply 0 {vdd}
RSUPPLY supply vddi 2

* reset, released at 5 ns
* 10 Ohm and an 80 ps ramp give the reset line a fall of about 0.1 ns, like the reset driver's.
VRST rst_src 0 pwl(0 {vdd} 5n {vdd} 5.08n 0)
RRST rst_src rst 10

* row lines, high until 2 ns and then once each for a read
VRWL0 rwl0_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 15n 0 15.2n {vdd} 20n {vdd} 20.2n 0)
RRWL0 rwl0_src rwl0 1k
VRWL1 rwl1_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 25n 0 25.2n {vdd} 30n {vdd} 30.2n 0)
RRWL1 rwl1_src rwl1 1k
VRWL2 rwl2_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 35n 0 35.2n {vdd} 40n {vdd} 40.2n 0)
RRWL2 rwl2_src rwl2 1k
VRWL3 rwl3_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 45n 0 45.2n {vdd} 50n {vdd} 50.2n 0)
RRWL3 rwl3_src rwl3 1k
VRWL4 rwl4_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 55n 0 55.2n {vdd} 60n {vdd} 60.2n 0)
RRWL4 rwl4_src rwl4 1k
VRWL5 rwl5_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 65n 0 65.2n {vdd} 70n {vdd} 70.2n 0)
RRWL5 rwl5_src rwl5 1k
VRWL6 rwl6_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 75n 0 75.2n {vdd} 80n {vdd} 80.2n 0)
RRWL6 rwl6_src rwl6 1k
VRWL7 rwl7_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 85n 0 85.2n {vdd} 90n {vdd} 90.2n 0)
RRWL7 rwl7_src rwl7 1k

* clear until the release, precharge from halfway to the first read
* The precharge turns off as a row rises and back on 0.5 ns after the row falls, so the bit lines
* still hold their read levels when the post script samples them at the row's fall.
VCLEAR clear_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
RCLEAR clear_src clear 1k
VPRE pre_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0
+ 15n 0 15.1n {vdd} 20.5n {vdd} 20.6n 0
+ 25n 0 25.1n {vdd} 30.5n {vdd} 30.6n 0
+ 35n 0 35.1n {vdd} 40.5n {vdd} 40.6n 0
+ 45n 0 45.1n {vdd} 50.5n {vdd} 50.6n 0
+ 55n 0 55.1n {vdd} 60.5n {vdd} 60.6n 0
+ 65n 0 65.1n {vdd} 70.5n {vdd} 70.6n 0
+ 75n 0 75.1n {vdd} 80.5n {vdd} 80.6n 0
+ 85n 0 85.1n {vdd} 90.5n {vdd} 90.6n 0
+ )
RPRE pre_src pre_n 1k

* load of one bit line, sized as in the column buffer
.subckt bit_line_load LINE PRE_N CLEAR VDDI VSS
XPRECHARGE LINE PRE_N VDDI VDDI sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCLEAR LINE CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSEN sense LINE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSENSEP sense LINE VDDI VDDI sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends bit_line_load

XLOAD0 bl0 pre_n clear vddi 0 bit_line_load
XLOADB0 blb0 pre_n clear vddi 0 bit_line_load
XLOAD1 bl1 pre_n clear vddi 0 bit_line_load
XLOADB1 blb1 pre_n clear vddi 0 bit_line_load
XLOAD2 bl2 pre_n clear vddi 0 bit_line_load
XLOADB2 blb2 pre_n clear vddi 0 bit_line_load
XLOAD3 bl3 pre_n clear vddi 0 bit_line_load
XLOADB3 blb3 pre_n clear vddi 0 bit_line_load
XLOAD4 bl4 pre_n clear vddi 0 bit_line_load
XLOADB4 blb4 pre_n clear vddi 0 bit_line_load
XLOAD5 bl5 pre_n clear vddi 0 bit_line_load
XLOADB5 blb5 pre_n clear vddi 0 bit_line_load
XLOAD6 bl6 pre_n clear vddi 0 bit_line_load
XLOADB6 blb6 pre_n clear vddi 0 bit_line_load
XLOAD7 bl7 pre_n clear vddi 0 bit_line_load
XLOADB7 blb7 pre_n clear vddi 0 bit_line_load
XLOAD8 bl8 pre_n clear vddi 0 bit_line_load
XLOADB8 blb8 pre_n clear vddi 0 bit_line_load
XLOAD9 bl9 pre_n clear vddi 0 bit_line_load
XLOADB9 blb9 pre_n clear vddi 0 bit_line_load
XLOAD10 bl10 pre_n clear vddi 0 bit_line_load
XLOADB10 blb10 pre_n clear vddi 0 bit_line_load
XLOAD11 bl11 pre_n clear vddi 0 bit_line_load
XLOADB11 blb11 pre_n clear vddi 0 bit_line_load
XLOAD12 bl12 pre_n clear vddi 0 bit_line_load
XLOADB12 blb12 pre_n clear vddi 0 bit_line_load
XLOAD13 bl13 pre_n clear vddi 0 bit_line_load
XLOADB13 blb13 pre_n clear vddi 0 bit_line_load
XLOAD14 bl14 pre_n clear vddi 0 bit_line_load
XLOADB14 blb14 pre_n clear vddi 0 bit_line_load
XLOAD15 bl15 pre_n clear vddi 0 bit_line_load
XLOADB15 blb15 pre_n clear vddi 0 bit_line_load

.control
save rst vddi rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
save bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
save blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
* The operating point is solved in the state that the end of a reset leaves: cells in reset, rows
* high and bit lines clear. A failed solve falls back to a transient operating point, and the post
* script refuses such a run.
tran 20p 95n 0 0.5n
rusage time tranpoints traniter
linearize
set wr_singlescale
set wr_vecnames
wrdata array.txt v(rst) v(vddi)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)
.endc
.end
