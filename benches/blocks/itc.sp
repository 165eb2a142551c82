comparator tail copy ITC as the ready detector sees it: bandgap, bias and comparator, ITC held at 0.9 V

* 10 us ramp to vdd; the bandgap, the bias copies and the comparator as in the macro
VSUPPLY VDD 0 pwl(0 0 10u {vdd})
XBGR VDD 0 VBG VREF PB VALID sumtrip_bgr
XBIAS VDD 0 PB PBC IDG sumtrip_bias
* IDG's deglitch diode stand-in
XMPIDG IDG IDG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the divider tap 10 mV above VREF, where OK is high, as with VDD above the threshold
BTAP VTAP 0 V = v(VREF) + 0.01
VSET SET 0 0
VTM TM 0 0
XCMP VDD 0 VTAP VREF PBC SET TM OK ITC sumtrip_cmp
VITC ITC 0 0.9

.control
save v(VBG) i(VITC)
tran 100n 150u
meas tran iitc avg i(VITC) from=130u to=150u
meas tran vbg avg v(VBG) from=130u to=150u
let itc_ua = -iitc * 1e6
echo "itc_ua = $&itc_ua"
echo "vbg_v = $&vbg"
.endc
.end
