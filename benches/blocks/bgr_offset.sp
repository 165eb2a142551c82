* sumtrip_bgr start-up with amplifier offset of each sign, slow and fast ramps
* The offset is put on the delvto of XMIA, the kit's own mismatch parameter. 5.9 mV is
* 3 sigma at the input: the pair (w=20 l=2) gives 1.31 mV and the load rings (w=9.185
* l=2, times a gm ratio of about 1.3) 1.44 mV, from the kit's matching constants.
vslow supslow 0 pwl(0 0 1m {vdd})
rslow supslow vddslow 1
xsp vddslow 0 vbgsp vrefsp pbsp sumtrip_bgr
xsn vddslow 0 vbgsn vrefsn pbsn sumtrip_bgr

vfast supfast 0 pwl(0 0 1u {vdd})
rfast supfast vddfast 1
xfp vddfast 0 vbgfp vreffp pbfp sumtrip_bgr
xfn vddfast 0 vbgfn vreffn pbfn sumtrip_bgr

.save v(vddslow) v(vbgsp) v(vbgsn) v(vbgfp) v(vbgfn) v(xsp.ea) v(xsn.ea) v(xsp.eb) v(xsn.eb)

.control
let offset = 5.9e-3
let base = @m.xsp.xmia.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xsp.xmia.msky130_fd_pr__pfet_01v8[delvto] = base + offset
alter @m.xfp.xmia.msky130_fd_pr__pfet_01v8[delvto] = base + offset
alter @m.xsn.xmia.msky130_fd_pr__pfet_01v8[delvto] = base - offset
alter @m.xfn.xmia.msky130_fd_pr__pfet_01v8[delvto] = base - offset
print base
print @m.xsp.xmia.msky130_fd_pr__pfet_01v8[delvto] @m.xsn.xmia.msky130_fd_pr__pfet_01v8[delvto]
tran 20n 1.2m 0 200n

* each bandgap against its own final value, 1 % band
foreach side sp sn fp fn
  meas tran final_$side avg v(vbg$side) from=1.1m to=1.2m
end
let outsp = abs(v(vbgsp) - final_sp) - 0.01 * final_sp
let outsn = abs(v(vbgsn) - final_sn) - 0.01 * final_sn
let outfp = abs(v(vbgfp) - final_fp) - 0.01 * final_fp
let outfn = abs(v(vbgfn) - final_fn) - 0.01 * final_fn
meas tran tsp when outsp=0 cross=last
meas tran tsn when outsn=0 cross=last
meas tran tfp when outfp=0 cross=last
meas tran tfn when outfn=0 cross=last
meas tran validsp find v(vddslow) at=tsp
meas tran validsn find v(vddslow) at=tsn
let diffsp = v(xsp.ea) - v(xsp.eb)
let diffsn = v(xsn.ea) - v(xsn.eb)
meas tran deltasp avg diffsp from=1.1m to=1.2m
meas tran deltasn avg diffsn from=1.1m to=1.2m
meas tran vebsp avg v(xsp.ea) from=1.1m to=1.2m
meas tran vebsn avg v(xsn.ea) from=1.1m to=1.2m
let settlefp = (tfp - 1u) * 1e6
let settlefn = (tfn - 1u) * 1e6
echo "vbg_final_pos_v = $&final_sp"
echo "vbg_final_neg_v = $&final_sn"
echo "vdd_valid_pos_v = $&validsp"
echo "vdd_valid_neg_v = $&validsn"
echo "settle_pos_us = $&settlefp"
echo "settle_neg_us = $&settlefn"
echo "veb_a_pos_v = $&vebsp"
echo "veb_a_neg_v = $&vebsn"
echo "ea_minus_eb_pos_v = $&deltasp"
echo "ea_minus_eb_neg_v = $&deltasn"
.endc
.end
