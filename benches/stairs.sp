stairs: steady brown-out, VDD held 200 us at each 25 mV step from 0.9 to 1.5 V and back
.include ../cells/sumtrip_ana.sp

* Every level lies below the falling threshold, so RESETB must stay low throughout,
* including at the levels where the comparator can no longer decide.
Vsup vsrc 0 pwl(0 0 1u 0.9)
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

.save v(vdd) v(resetb) v(ok)

.control
* staircase up from 0.9 V to 1.5 V and back down, 1 us edges
let n = 25
let levels = vector(2 * n - 1)
let t = 0
set points = "0 0 1u 0.9"
let k = 0
while k < 2 * n - 1
  if k < n
    let v = 0.9 + 0.025 * k
  else
    let v = 0.9 + 0.025 * (2 * n - 2 - k)
  end
  let tstart = 1e-6 + 200e-6 * k
  let tend = tstart + 199e-6
  set points = "$points $&tstart $&v $&tend $&v"
  let k = k + 1
end
alter @vsup[pwl] = [ $points ]
let stop = 1e-6 + 200e-6 * (2 * n - 1)
tran 1u $&stop uic
let ratio = v(resetb) / (v(vdd) + 1e-3)
meas tran ratio_max max ratio from=2u to=$&stop
let resetb_max_pct = ratio_max * 100
print resetb_max_pct
.endc
.end
