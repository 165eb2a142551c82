sumtrip_rdy block testbench: RESETB hold on a 1 us ramp, VALID gating, ready level, idle current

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

* bandgap VALID stand-in: low until 40 us, high until 70 us, low again, 10 ns edges
VVALID VALIDDRIVE 0 dc {vdd} pwl(0 0 40u 0 40.01u {vdd} 70u {vdd} 70.01u 0)
RVALID VALIDDRIVE VALID 10k

* dgl driver stand-in, fully on, and the RESETB load
XMPDRIVER RESETB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLOAD RESETB 0 2p

XRDY VDDCELL VSS ITC VALID RESETB RDY sumtrip_rdy

.csparam supply = {vdd}

* second detector with VALID low and ITC forced by a source, swept in DC
VFORCE FORCED 0 dc 0
XMPDRIVER2 RESETB2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDY2 VDD VSS FORCED VSS RESETB2 RDY2 sumtrip_rdy

.control
save v(VDD) v(RESETB) v(RDY) v(HALF) i(VIDD) i(VSINK) v(RESETB2) v(RDY2) v(XRDY.UP)
tran 5n 100u
meas tran t_hold when v(VDD)=0.9 rise=1
let resetb_pct = 100*v(RESETB)/max(v(VDD), 0.01)
meas tran resetb_max max resetb_pct from=$&t_hold to=20u
* ITC ready from 20 us while VALID is still low
meas tran valid_low_max max resetb_pct from=20.5u to=40u
meas tran t_ready when v(RDY)=v(HALF) rise=1
meas tran t_lost when v(RDY)=v(HALF) fall=1 td=40u
meas tran idd avg i(VIDD) from=60u to=70u
let ready_us = (t_ready - 40u)*1e6
let valid_assert_us = (t_lost - 70u)*1e6
let resetb_max_pct = resetb_max
let valid_low_pct = valid_low_max
let idd_ua = idd*1e6
echo "resetb_max_pct = $&resetb_max_pct"
echo "valid_low_pct = $&valid_low_pct"
echo "ready_us = $&ready_us"
echo "valid_assert_us = $&valid_assert_us"
echo "idd_ua = $&idd_ua"

* ready level at rest with VALID high, read as the current in the copy when RDY crosses half VDD
dc ISTEP 0 0.25u 0.25n
meas dc itc_flip find i(VSINK) when v(RDY)=v(HALF) rise=1
let itc_flip_ua = itc_flip*1e6
echo "itc_flip_ua = $&itc_flip_ua"

* VALID low and ITC anywhere from 0.2 V below VSS to 0.2 V above VDD
let top = supply + 0.2
dc VFORCE -0.2 $&top 5m
let rdy2_pct = 100*v(RDY2)/v(VDD)
let resetb2_pct = 100*v(RESETB2)/v(VDD)
meas dc rdy_valid_low max rdy2_pct
meas dc resetb_valid_low max resetb2_pct
let rdy_valid_low_pct = rdy_valid_low
let resetb_valid_low_pct = resetb_valid_low
echo "rdy_valid_low_pct = $&rdy_valid_low_pct"
echo "resetb_valid_low_pct = $&resetb_valid_low_pct"

* supply sense trip, VDD swept down at rest
dc VSUPPLY $&supply 0.6 -5m
let up_share = v(XRDY.UP)/v(VDD)
meas dc up_trip find v(VDD) when up_share=0.5 fall=1
let up_trip_v = up_trip
echo "up_trip_v = $&up_trip_v"
.endc
.end
