dropout: VDD drops from 1.8 V to 0 V for a while and comes back; RESETB must assert and release again
.include ../cells/sumtrip_ana.sp

.csparam drop_us = {drop_us}

* released at 1.8 V, a 1 us fall to 0 V at 150 us, held for drop_us, 1 us rise back
Vsup vsrc 0 pwl(0 0 10u {1.8 + 0} 150u {1.8 + 0} 151u 0 {151e-6 + drop_us * 1e-6} 0
+ {152e-6 + drop_us * 1e-6} {1.8 + 0})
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

.save v(vdd) v(resetb) v(xdut.xrdy.gate) v(xdut.itc)

.control
let back = 152e-6 + drop_us * 1e-6
let stop = back + 150e-6
tran 100n $&stop uic
meas tran resetb_before find v(resetb) at=149u
* the fall may not push the ready detector's GATE or ITC below ground
meas tran gate_low min v(xdut.xrdy.gate) from=149u to=$&back
meas tran itc_low min v(xdut.itc) from=149u to=$&back
let gate_min_mv = gate_low * 1000
let itc_min_mv = itc_low * 1000
* after the return: RESETB below 10 % of VDD while VDD rises through 0.9 to 1.5 V, then released
let ratio = v(resetb) / (v(vdd) + 1e-3)
meas tran t09 when v(vdd)=0.9 rise=last
meas tran t15 when v(vdd)=1.5 rise=last
meas tran ratio_max max ratio from=t09 to=t15
let resetb_max_pct = ratio_max * 100

* rising edges of RESETB through half of VDD from the start of the return, once VDD is
* above 0.5 V, since both sit near 0 V while VDD is off
let half = v(resetb) - 0.5 * v(vdd)
let count = length(half)
let above = (half gt 0) * (v(vdd) gt 0.5) * (time ge back - 1u)
let edges = above[1, count - 1] * (1 - above[0, count - 2])
let rises = floor(mean(edges) * length(edges) + 0.5)

* a release that never comes reads as 1 ms
let trelease = back + 1m
meas tran half_max max half from=t09
if half_max > 0
  meas tran trelease when half=0 rise=1 td=t09
end
let release_us = (trelease - back) * 1e6
if rises <> 1
  echo "dropout: RESETB rose through half of VDD $&rises times after the return, not once"
  let release_us = 1000
end
if resetb_before < 1.62
  echo "dropout: RESETB was not released before the drop"
  let resetb_max_pct = 1000
  let release_us = 1000
end
print resetb_before
print resetb_max_pct
print rises
print release_us
print gate_min_mv
print itc_min_mv
.endc
.end
