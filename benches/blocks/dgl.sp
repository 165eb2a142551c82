sumtrip_dgl block testbench: release and assertion delays, idle current

* supply through 1 ohm, cell current read by VIDD
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VIDD VDD VDDCELL 0
VGROUND VSS 0 0

* bias stand-in: ideal 54 nA out of IDG
IIDG IDG VSS 54n

* OK pulse through 10 kohm with 10 ns edges, RDY high
VOK OKDRIVE 0 pulse(0 {vdd} 10u 10n 10n 190u 400u)
ROK OKDRIVE OK 10k
VRDY RDY 0 {vdd}
VHALF HALF 0 {vdd/2}

XDGL VDDCELL VSS OK RDY IDG RESETB sumtrip_dgl
CLOAD RESETB 0 2p

.control
save v(OK) v(RESETB) v(HALF) i(VIDD)
tran 10n 210u
meas tran t_ok_rise when v(OK)=v(HALF) rise=1
meas tran t_reset_rise when v(RESETB)=v(HALF) rise=1
meas tran t_ok_fall when v(OK)=v(HALF) fall=1
meas tran t_reset_fall when v(RESETB)=v(HALF) fall=1
meas tran idd avg i(VIDD) from=180u to=200u
let release_us = (t_reset_rise - t_ok_rise)*1e6
let assert_ns = (t_reset_fall - t_ok_fall)*1e9
let idd_ua = idd*1e6
echo "release_us = $&release_us"
echo "assert_ns = $&assert_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
