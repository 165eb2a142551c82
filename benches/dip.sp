dip: VDD falls from 1.8 V to dip_v in 1 us, stays there 50 us and returns, and RESETB must hold and then release once
.include ../cells/sumtrip_ana.sp

.csparam dip_v = {dip_v}

* up at 10 us, released well before the fall at 150 us, back at 202 us
Vsup vsrc 0 pwl(0 0 10u {1.8 + 0} 150u {1.8 + 0} 151u {dip_v} 201u {dip_v} 202u {1.8 + 0})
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

.save v(vdd) v(resetb) v(ok) v(xdut.xrdy.gate) v(xdut.itc)

.control
* rising threshold from a slow ramp, as in the power-up bench
alter @vsup[pwl] = [ 0 1.45 10u 1.45 260u 1.70 ]
tran 50n 260u
meas tran vrise find v(vdd) when v(ok)=0.75 rise=1
set vrise = "$&vrise"

* the dip itself
alter @vsup[pwl] = [ 0 0 10u 1.8 150u 1.8 151u $&dip_v 201u $&dip_v 202u 1.8 ]
tran 50n 352u uic
meas tran resetb_before find v(resetb) at=149u
meas tran tback when v(vdd)=$vrise rise=1 td=152u
* the fall may not push the ready detector's GATE or ITC below ground
meas tran gate_low min v(xdut.xrdy.gate) from=149u to=tback
meas tran itc_low min v(xdut.itc) from=149u to=tback
let gate_min_mv = gate_low * 1000
let itc_min_mv = itc_low * 1000
let ratio = v(resetb) / (v(vdd) + 1e-3)
meas tran ratio_max max ratio from=155u to=tback
let resetb_max_pct = ratio_max * 100

* rising edges of RESETB through half of VDD once the 5 us allowed for assertion are over
* While RESETB is still on its way down, VDD can fall through twice RESETB, which is no edge.
let half = v(resetb) - 0.5 * v(vdd)
let count = length(half)
let above = half gt 0
let edges = above[1, count - 1] * (1 - above[0, count - 2]) * (time[1, count - 1] ge 155u)
let rises = floor(mean(edges) * length(edges) + 0.5)

* a release that never comes reads as 1 ms
let trelease = tback + 1m
meas tran half_max max half from=tback
if half_max > 0
  meas tran trelease when half=0 rise=1 td=tback
end
let release_us = (trelease - tback) * 1e6
if rises <> 1
  echo "dip: RESETB rose through half of VDD $&rises times after the fall, not once"
  let release_us = 1000
end
if resetb_before < 1.62
  echo "dip: RESETB was not released before the fall"
  let resetb_max_pct = 1000
  let release_us = 1000
end
echo "vrise_v = $vrise"
print resetb_max_pct
print rises
print release_us
print gate_min_mv
print itc_min_mv
.endc
.end
