* sumtrip_bgr start-up on a slow and a fast supply ramp
vslow supslow 0 pwl(0 0 1m {vdd})
rslow supslow vddslow 1
xslow vddslow 0 vbgslow vrefslow pbslow validslow sumtrip_bgr

vfast supfast 0 pwl(0 0 1u {vdd})
rfast supfast vddfast 1
xfast vddfast 0 vbgfast vreffast pbfast validfast sumtrip_bgr

.save v(vddslow) v(vbgslow) v(vbgfast)
.tran 20n 1.2m 0 200n

.control
run

* last exit from a 1 % band around the final value
meas tran finalslow avg v(vbgslow) from=1.1m to=1.2m
meas tran finalfast avg v(vbgfast) from=1.1m to=1.2m
let outslow = abs(v(vbgslow) - finalslow) - 0.01 * finalslow
let outfast = abs(v(vbgfast) - finalfast) - 0.01 * finalfast
meas tran tslow when outslow=0 cross=last
meas tran tfast when outfast=0 cross=last
meas tran vvalid find v(vddslow) at=tslow
let settle = (tfast - 1u) * 1e6
echo "vdd_valid_v = $&vvalid"
echo "settle_us = $&settle"
echo "vbg_final_v = $&finalslow"
.endc
.end
