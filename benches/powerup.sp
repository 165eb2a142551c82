powerup: RESETB from 0.9 V to the rising threshold, and its release, on a 0 to 1.8 V ramp
.include ../cells/sumtrip_ana.sp

.csparam ramp_us = {ramp_us}

* 0 to 1.8 V from an all-zero state through the tester's 1 ohm
Vsup vsrc 0 pwl(0 0 {ramp_us * 1e-6} {1.8 + 0})
Rsup vsrc vdd 1
Xdut vdd 0 resetb trim4 trim3 trim2 trim1 trim0 tm tck sar4 sar3 sar2 sar1 sar0 preset ok sumtrip_ana
Cload resetb 0 2p

* mid code 16, test pins left open as in the field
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

.save v(vdd) v(resetb) v(ok)

.control
* rising threshold from a slow ramp upward at 1 mV/us; its few millivolts of delay
* error move the start of the release timing by 2 us at most (1 ms ramp)
alter @vsup[pwl] = [ 0 1.45 10u 1.45 260u 1.70 ]
tran 50n 260u
meas tran vrise find v(vdd) when v(ok)=0.75 rise=1
set vrise = "$&vrise"

* the power-up itself, from an all-zero state
let rampend = ramp_us * 1e-6
alter @vsup[pwl] = [ 0 0 $&rampend 1.8 ]
let stop = ramp_us * 1e-6 + 150e-6
let step = ramp_us * 1e-9 + 20e-9
tran $&step $&stop uic
let ratio = v(resetb) / (v(vdd) + 1e-3)
meas tran t09 when v(vdd)=0.9 rise=1
meas tran tcross when v(vdd)=$vrise rise=1
meas tran ratio_max max ratio from=t09 to=tcross
let resetb_max_pct = ratio_max * 100

* rising edges of RESETB through half of VDD once VDD is above 0.5 V
let half = v(resetb) - 0.5 * v(vdd)
let count = length(half)
let above = (half gt 0) * (v(vdd) gt 0.5)
let edges = above[1, count - 1] * (1 - above[0, count - 2])
let rises = floor(mean(edges) * length(edges) + 0.5)

* a release that never comes reads as 1 ms
let trelease = tcross + 1m
meas tran half_max max half from=t09
if half_max > 0
  meas tran trelease when half=0 rise=1 td=t09
end
let release_us = (trelease - tcross) * 1e6
if rises <> 1
  echo "powerup: RESETB rose through half of VDD $&rises times, not once"
  let release_us = 1000
end
echo "vrise_v = $vrise"
print resetb_max_pct
print rises
print release_us
.endc
.end
