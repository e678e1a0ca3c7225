reset_driver testbench: one release of the whole array

.csparam vdd={vdd}

* Supplies
VSUP VDDI 0 dc {vdd}
VGND VSS 0 dc 0

* Controller output through its kit buffer
VCTL CTL VSS pwl(0 {vdd} 2n {vdd} 2.2n 0)
RCTL CTL A 1k
XBUF IN A VDDI VSS sg13g2_buf_2

XDRV IN RST VDDI VSS reset_driver

* Idle read ports
RRWL0 RWL0 VSS 1k
RRWL1 RWL1 VSS 1k
RRWL2 RWL2 VSS 1k
RRWL3 RWL3 VSS 1k
RRWL4 RWL4 VSS 1k
RRWL5 RWL5 VSS 1k
RRWL6 RWL6 VSS 1k
RRWL7 RWL7 VSS 1k
RBL0 BL0 VDDI 2k
RBL1 BL1 VDDI 2k
RBL2 BL2 VDDI 2k
RBL3 BL3 VDDI 2k
RBL4 BL4 VDDI 2k
RBL5 BL5 VDDI 2k
RBL6 BL6 VDDI 2k
RBL7 BL7 VDDI 2k
RBL8 BL8 VDDI 2k
RBL9 BL9 VDDI 2k
RBL10 BL10 VDDI 2k
RBL11 BL11 VDDI 2k
RBL12 BL12 VDDI 2k
RBL13 BL13 VDDI 2k
RBL14 BL14 VDDI 2k
RBL15 BL15 VDDI 2k
RBLB0 BLB0 VDDI 2k
RBLB1 BLB1 VDDI 2k
RBLB2 BLB2 VDDI 2k
RBLB3 BLB3 VDDI 2k
RBLB4 BLB4 VDDI 2k
RBLB5 BLB5 VDDI 2k
RBLB6 BLB6 VDDI 2k
RBLB7 BLB7 VDDI 2k
RBLB8 BLB8 VDDI 2k
RBLB9 BLB9 VDDI 2k
RBLB10 BLB10 VDDI 2k
RBLB11 BLB11 VDDI 2k
RBLB12 BLB12 VDDI 2k
RBLB13 BLB13 VDDI 2k
RBLB14 BLB14 VDDI 2k
RBLB15 BLB15 VDDI 2k

XA RST RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDI VSS id_array

.control
save v(rst)
foreach r 0 1 2 3 4 5 6 7
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xa.xr{$r}c{$c}_q) v(xa.xr{$r}c{$c}_qb)
  end
end
tran 20p 12n

let half = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd
meas tran rst_fall trig v(rst) val=$&high fall=1 targ v(rst) val=$&low fall=1
meas tran release when v(rst)=$&half fall=1
let rst_fall_ps = rst_fall*1e12

* ones, slowest cell and the kick below ground
* Resolve time is taken from the stored points rather than .meas, because a
* cell that never resolves must show up as a huge time, not a stale value.
let ones = 0
let slowest = 0
let lowest = vdd
let after = time gt release
foreach r 0 1 2 3 4 5 6 7
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xa.xr{$r}c{$c}_q)
    let qb = v(xa.xr{$r}c{$c}_qb)
    let ones = ones + (q[length(q)-1] gt half)
    let apart = (abs(q - qb) gt half)*after
    let crossing = time*apart + 1*(1 - apart)
    let settle = vecmin(crossing) - release
    if settle gt slowest
      let slowest = settle
    end
    let deepest = min(vecmin(q), vecmin(qb))
    if deepest lt lowest
      let lowest = deepest
    end
  end
end
let ones_fraction = ones/128
let resolve_ps = slowest*1e12
let latch_kick_v = lowest

echo "rst_fall_ps = $&rst_fall_ps"
echo "ones_fraction = $&ones_fraction"
echo "resolve_ps = $&resolve_ps"
echo "latch_kick_v = $&latch_kick_v"
.endc
.end
