sumtrip_div block testbench

* supply and cell current sense
Vsup vsup 0 DC {vdd}
Rsup vsup vdd 1
Vcell vdd vcell 0

* trim code through 100 ohm, as pulses so that a code step can be applied
Vt0 trims0 0 PULSE(0 0 1u 10n 10n 1 2)
Rt0 trims0 trim0 100
Vt1 trims1 0 PULSE(0 0 1u 10n 10n 1 2)
Rt1 trims1 trim1 100
Vt2 trims2 0 PULSE(0 0 1u 10n 10n 1 2)
Rt2 trims2 trim2 100
Vt3 trims3 0 PULSE(0 0 1u 10n 10n 1 2)
Rt3 trims3 trim3 100
Vt4 trims4 0 PULSE(0 0 1u 10n 10n 1 2)
Rt4 trims4 trim4 100

* SAR code and test mode
Vs0 sar0 0 DC 0
Vs1 sar1 0 DC 0
Vs2 sar2 0 DC 0
Vs3 sar3 0 DC 0
Vs4 sar4 0 DC 0
Vtm tm 0 DC 0

X1 vcell 0 vtap trim4 trim3 trim2 trim1 trim0 sar4 sar3 sar2 sar1 sar0 tm sumtrip_div

* comparator input stand-in, the pair gates by AC analysis
Cin vtap 0 50f

.csparam vddv={vdd}

.control
option noinit
save v(vtap) v(trim4) i(vcell)

* ratios on TRIM at codes 0, 15 and 31
foreach code 0 15 31
  let c = $code
  let k = 0
  while k < 5
    let level = vddv * (floor(c / 2^k) - 2 * floor(c / 2^(k + 1)))
    alter vt$&k pulse = [ $&level $&level 1u 10n 10n 1 2 ]
    let k = k + 1
  end
  tran 10n 4u
  meas tran vt avg v(vtap) from=3u to=4u
  meas tran id avg i(vcell) from=3u to=4u
  set tap = $&vt
  set current = $&id
  setplot const
  destroy all
  let ratio = vddv / $tap
  let error_mv = (ratio - 5.93 - 0.02 * c) * 250
  echo "ratio_c$code = $&ratio"
  echo "ratio_error_mv_c$code = $&error_mv"
  if c = 15
    let idiv_ua = $current * 1e6
  end
end

* ratio on SAR at code 22 with TRIM at 0
* An uneven code, so a swapped pair of bits shows up.
let k = 0
while k < 5
  alter vt$&k pulse = [ 0 0 1u 10n 10n 1 2 ]
  let k = k + 1
end
alter vs1 dc = $&vddv
alter vs2 dc = $&vddv
alter vs4 dc = $&vddv
alter vtm dc = $&vddv
tran 10n 4u
meas tran vt avg v(vtap) from=3u to=4u
set tap = $&vt
setplot const
destroy all
let ratio = vddv / $tap
let error_mv = (ratio - 5.93 - 0.02 * 22) * 250
echo "ratio_sar_c22 = $&ratio"
echo "ratio_error_mv_sar_c22 = $&error_mv"
alter vtm dc = 0

* settling, code 0 to 31 on TRIM at 1 us
* The tail from 10 % to 1 % of the step gives the time constant, past the fast charge sharing.
let k = 0
while k < 5
  alter vt$&k pulse = [ 0 $&vddv 1u 10n 10n 1 2 ]
  let k = k + 1
end
tran 1n 3u
meas tran v0 avg v(vtap) from=0.8u to=1u
meas tran v1 avg v(vtap) from=2.8u to=3u
let step = v0 - v1
let v10 = v1 + 0.1 * step
let v01 = v1 + 0.01 * step
let vband = v1 + 0.05m
let half = vddv / 2
meas tran t10 trig v(trim4) val=$&half rise=1 targ v(vtap) val=$&v10 cross=last
meas tran t01 trig v(trim4) val=$&half rise=1 targ v(vtap) val=$&v01 cross=last
meas tran tset trig v(trim4) val=$&half rise=1 targ v(vtap) val=$&vband cross=last
let tau_ns = (t01 - t10) / ln(10) * 1e9
let tsettle_ns = tset * 1e9
echo "idiv_ua = $&idiv_ua"
echo "tau_ns = $&tau_ns"
echo "tsettle_50uv_ns = $&tsettle_ns"
.endc
.end
