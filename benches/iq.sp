iq: supply current at 1.8 V with RESETB released and TM low, from a transient
.include ../cells/sumtrip_ana.sp

Vsup vsrc 0 pwl(0 0 10u {1.8 + 0})
Rsup vsrc vdd 1
Xdut vdd 0 resetb trim4 trim3 trim2 trim1 trim0 tm tck sar4 sar3 sar2 sar1 sar0 preset ok sumtrip_ana
Cload resetb 0 2p

* mid code 16, test pins open
Rt4 vdd trim4 10k
Rt3 trim3 0 10k
Rt2 trim2 0 10k
Rt1 trim1 0 10k
Rt0 trim0 0 10k
Rs4 sar4 0 1k
Rs3 sar3 0 1k
Rs2 sar2 0 1k
Rs1 sar1 0 1k
Rs0 sar0 0 1k
Rpre preset 0 1k

.save v(vdd) v(resetb) i(vsup)

.control
tran 50n 200u uic
meas tran resetb_end find v(resetb) at=150u
meas tran iavg avg i(vsup) from=150u to=200u
let idd_ua = -iavg * 1e6
if resetb_end < 1.62
  echo "iq: RESETB was not released"
  let idd_ua = 1000
end
print idd_ua
.endc
.end
