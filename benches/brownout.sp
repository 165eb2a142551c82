brownout: VDD step from 1.8 to 1.45 V in 1 us, time until RESETB is low for good
.include ../cells/sumtrip_ana.sp

* released at 1.8 V, then the step at 150 us, held for 100 us
Vsup vsrc 0 pwl(0 0 10u {1.8 + 0} 150u {1.8 + 0} 151u 1.45 260u 1.45)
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
tran 20n 260u uic
meas tran resetb_before find v(resetb) at=149u
meas tran resetb_low min v(resetb) from=150u to=260u
* RESETB must be up before the step, and must stay down after its last fall
if resetb_low < 0.145
  meas tran tlow when v(resetb)=0.145 fall=last
  let assert_us = (tlow - 150e-6) * 1e6
  meas tran resetb_after max v(resetb) from=tlow to=260u
  if resetb_after > 0.15
    echo "brownout: RESETB rose again after the step"
    let assert_us = 1000
  end
else
  echo "brownout: RESETB never fell after the step"
  let assert_us = 1000
end
if resetb_before < 1.62
  echo "brownout: RESETB was not released before the step"
  let assert_us = 1000
end
print assert_us
.endc
.end
