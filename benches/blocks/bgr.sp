* sumtrip_bgr block testbench
* one bandgap at the corner supply, one at 1.35 V
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
xbgr vdd 0 vbg vref pb valid sumtrip_bgr

vlow suplow 0 pwl(0 0 10u 1.35)
rlow suplow vddlow 1
xlow vddlow 0 vbglow vreflow pblow validlow sumtrip_bgr

.save v(vbg) v(vref) v(vbglow) i(vsup)
.tran 100n 200u

.control
run
meas tran vbg avg v(vbg) from=150u to=200u
meas tran vref avg v(vref) from=150u to=200u
meas tran vbglow avg v(vbglow) from=150u to=200u
meas tran isup avg i(vsup) from=150u to=200u
let idd = -isup*1e6
echo "vbg_v = $&vbg"
echo "vref_v = $&vref"
echo "idd_ua = $&idd"
echo "vbg_1v35_v = $&vbglow"
.endc
.end
