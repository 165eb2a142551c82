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

.save v(vdd) v(resetb)

.control
let back = 152e-6 + drop_us * 1e-6
let stop = back + 150e-6
tran 100n $&stop uic
meas tran resetb_before find v(resetb) at=149u
* after the return: RESETB below 10 % of VDD while VDD rises through 0.9 to 1.5 V, then released
let ratio = v(resetb) / (v(vdd) + 1e-3)
meas tran t09 when v(vdd)=0.9 rise=last
meas tran t15 when v(vdd)=1.5 rise=last
meas tran ratio_max max ratio from=t09 to=t15
meas tran trelease when v(resetb)=0.9 rise=last
let resetb_max_pct = ratio_max * 100
let release_us = (trelease - back) * 1e6
print resetb_before
print resetb_max_pct
print release_us
.endc
.end
