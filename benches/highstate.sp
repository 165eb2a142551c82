* sumtrip_bgr leaving the high state (VBG near VDD) beside one started from a ramp
* The .ic lines put xhigh where a DC sweep after a trim transient once found the bandgap:
* output leg and core legs at full current, PB at 0 V and the amplifier output at VDD.
vsup supply 0 {vdd}
rsup supply vdd 1
xhigh vdd 0 vbg_high vref_high pb_high valid_high sumtrip_bgr
.ic v(vbg_high)={vdd-0.05} v(pb_high)=0 v(xhigh.amp)={vdd} v(xhigh.eb)={vdd-0.1} v(xhigh.ea)=0.9

vramp supply_ramp 0 pwl(0 0 10u {vdd})
rramp supply_ramp vdd_ramp 1
xref vdd_ramp 0 vbg_ref vref_ref pb_ref valid_ref sumtrip_bgr

.save v(vdd) v(vbg_high) v(valid_high) v(vbg_ref)
.tran 20n 300u 0 200n

.control
run

* last exit from a 1 % band around the final value
meas tran final avg v(vbg_high) from=250u to=300u
meas tran reference avg v(vbg_ref) from=250u to=300u
meas tran validlow min v(valid_high) from=250u to=300u
meas tran supply avg v(vdd) from=250u to=300u
let outside = abs(v(vbg_high) - final) - 0.01 * final
meas tran settled when outside=0 cross=last
let settle = settled * 1e6
let error = (final / reference - 1) * 100
let valid = validlow / supply
echo "settle_us = $&settle"
echo "vbg_final_v = $&final"
echo "vbg_ref_v = $&reference"
echo "vbg_error_pct = $&error"
echo "valid_low_ratio = $&valid"
.endc
.end
