thresh: falling and rising thresholds of VDD at mid code, at rest
.include ../cells/sumtrip_ana.sp

* VDD through the tester's 1 ohm, swept by DC so each point is at rest
Vsup vsrc 0 dc {1.8 + 0}
Rsup vsrc vdd 1
Xdut vdd 0 resetb trim4 trim3 trim2 trim1 trim0 tm tck sar4 sar3 sar2 sar1 sar0 preset ok sumtrip_ana
Cload resetb 0 2p

* mid code 16 on the static trim pins, test pins low, logic outputs at 0 as in normal mode
Rt4 vdd trim4 10k
Rt3 trim3 0 10k
Rt2 trim2 0 10k
Rt1 trim1 0 10k
Rt0 trim0 0 10k
Rtm tm 0 1k
Rtck tck 0 1k
Rs4 sar4 0 1k
Rs3 sar3 0 1k
Rs2 sar2 0 1k
Rs1 sar1 0 1k
Rs0 sar0 0 1k
Rpre preset 0 1k

.save v(vdd) v(ok)

.control
dc vsup 1.72 1.40 -0.2m
meas dc vfall find v(vdd) when v(ok)=0.75 fall=1
set vfall = "$&vfall"
dc vsup 1.40 1.72 0.2m
meas dc vrise find v(vdd) when v(ok)=0.75 rise=1
let hyst_mv = (vrise - $vfall) * 1000
let vfall_pct = $vfall / 1.560 * 100
echo "vfall_v = $vfall"
print vrise
print hyst_mv
print vfall_pct
.endc
.end
