* sumtrip_bgr amplifier loop gain
* Blackman's impedance method at the amplifier output (node amp): a 1 A AC current is
* injected there in two copies of the cell at one DC point. In the second copy both
* amplifier inputs are AC-grounded through 1 F, which kills the loop and keeps the DC
* point, so T = Zopen / Zclosed - 1 and pm_deg = 180 + phase(T) where |T| = 1.
vsup sup 0 {vdd}
rsup sup vdd 1
xclosed vdd 0 vbgc vrefc pbc validc sumtrip_bgr
xopen vdd 0 vbgo vrefo pbo valido sumtrip_bgr

iclosed 0 xclosed.amp dc 0 ac 1
iopen 0 xopen.amp dc 0 ac 1
cka xopen.ta 0 1
ckb xopen.tb 0 1

* keep the operating point away from the core's zero-PTAT state
.nodeset v(vbgc)=0.5 v(vbgo)=0.5

.control
op
let vbg_op = v(vbgc)
echo "vbg_op_v = $&vbg_op"
ac dec 40 1 100meg
let loop = v(xopen.amp) / v(xclosed.amp) - 1
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph when loopdb=0 fall=1
meas ac gain0 find loopdb at=10
let pm = 180 + phase
let ugf_khz = ugf / 1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "loop_dc_db = $&gain0"
.endc
.end
