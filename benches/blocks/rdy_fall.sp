sumtrip_rdy block testbench: GATE and ITC against ground when the detector leaves ready and when VDD falls to 0 V

* 1 us ramp to vdd, a 1 us fall to 0 V at 60 us
VSUPPLY SUPPLY 0 pwl(0 0 1u {vdd} 60u {vdd} 61u 0 90u 0)
RSUPPLY SUPPLY VDD 1
VGROUND VSS 0 0

* comparator stand-in through a ring mirror, 0.25 uA from 5 us
ISTEP 0 MIRROR dc 0 pwl(0 0 5u 0 5.01u 0.25u)
XMNDIODE MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNCOPY ITC MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79

* bandgap VALID stand-in: high from 10 to 30 us and again from 35 us, with 10 ns edges,
* so that READY falls at 30 us and the detector is ready again before the fall
BVALID VALID 0 V = v(VDD) * (min(1, max(0, (time - 10u) / 10n)) - min(1, max(0, (time - 30u) / 10n))
+ + min(1, max(0, (time - 35u) / 10n)))

* dgl driver stand-in, fully on, and the RESETB load
XMPDRIVER RESETB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLOAD RESETB 0 2p

XRDY VDD VSS ITC VALID RESETB RDY sumtrip_rdy

.options reltol=1e-4
.control
save v(VDD) v(XRDY.GATE) v(ITC) v(RDY)
tran 1n 90u
meas tran ready_before find v(RDY) at=29u
meas tran kick min v(XRDY.GATE) from=29.9u to=31u
meas tran gate_fall min v(XRDY.GATE) from=59.9u to=90u
meas tran itc_fall min v(ITC) from=59.9u to=90u
let kick_mv = kick * 1000
let gate_fall_mv = gate_fall * 1000
let itc_fall_mv = itc_fall * 1000
let ready_before_v = ready_before
echo "ready_before_v = $&ready_before_v"
echo "kick_mv = $&kick_mv"
echo "gate_fall_mv = $&gate_fall_mv"
echo "itc_fall_mv = $&itc_fall_mv"
.endc
.end
