ripple: 100 mVpp at 1 MHz on 1.70 V after release; any fall of RESETB is a false reset
.include ../cells/sumtrip_ana.sp

* ramp to 1.70 V, released by 100 us, then 50 us of ripple
Vsup vsrc vmid pwl(0 0 10u 1.70)
Vrip vmid 0 sin(0 0.05 1meg 100u)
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
tran 10n 150u uic
meas tran resetb_start find v(resetb) at=100u
meas tran resetb_low min v(resetb) from=100u to=150u
meas tran ok_low min v(ok) from=100u to=150u
let false_resets = 0
if resetb_start < 1.53
  echo "ripple: RESETB was not released before the ripple"
  let false_resets = 1000
end
* one or more RESETB falls below half of the lowest VDD is counted as one
if resetb_low < 0.825
  let false_resets = 1
end
print ok_low
print false_resets
.endc
.end
