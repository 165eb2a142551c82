sumtrip_rdy block testbench: RESETB hold on a 1 us ramp, ready level, idle current

* supply ramp 0 to vdd in 1 us through 1 ohm, cell current read by VIDD
VSUPPLY SUPPLY 0 dc {vdd} pwl(0 0 1u {vdd})
RSUPPLY SUPPLY VDD 1
VIDD VDD VDDCELL 0
VGROUND VSS 0 0
VHALF HALF 0 {vdd/2}

* comparator stand-in, 0 to 0.25 uA at 20 us
* An ideal sink would drag ITC below VSS once it outruns the reference, so the step
* reaches ITC through a ring mirror, as the comparator's own copy does.
ISTEP 0 MIRROR dc 0 pwl(0 0 20u 0 20.01u 0.25u)
XMNDIODE MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNCOPY SINK MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
VSINK ITC SINK 0

* dgl driver stand-in, fully on, and the RESETB load
XMPDRIVER RESETB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLOAD RESETB 0 2p

XRDY VDDCELL VSS ITC RESETB RDY sumtrip_rdy

.control
save v(VDD) v(RESETB) v(RDY) v(HALF) i(VIDD) i(VSINK)
tran 5n 60u
meas tran t_hold when v(VDD)=0.9 rise=1
let resetb_pct = 100*v(RESETB)/max(v(VDD), 0.01)
meas tran resetb_max max resetb_pct from=$&t_hold to=20u
meas tran t_ready when v(RDY)=v(HALF) rise=1
meas tran idd avg i(VIDD) from=50u to=60u
let ready_us = (t_ready - 20u)*1e6
let resetb_max_pct = resetb_max
let idd_ua = idd*1e6
echo "resetb_max_pct = $&resetb_max_pct"
echo "ready_us = $&ready_us"
echo "idd_ua = $&idd_ua"

* ready level at rest, read as the current in the copy when RDY crosses half VDD
dc ISTEP 0 0.25u 0.25n
meas dc itc_flip find i(VSINK) when v(RDY)=v(HALF) rise=1
let itc_flip_ua = itc_flip*1e6

echo "itc_flip_ua = $&itc_flip_ua"
.endc
.end
