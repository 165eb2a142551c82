noise: threshold noise at the trip point from .noise, an estimate referred to VDD
.include ../cells/sumtrip_ana.sp

* ngspice's transients are noiseless, so this is an estimate from small-signal noise. The
* macro sits at its trip point: a servo moves VDD from Vcentre by half the difference of the
* comparator's latch nodes, within 0.1 V, and a secant search on Vcentre brings that
* difference to zero. The comparator has hysteresis, so its balance lies on the branch
* between its thresholds. The servo's limit keeps VDD where the bandgap holds, because a
* latched comparator with VDD pulled to 1.25 V and VREF gone was also a solution at ss,
* -40 C. A servo behind a long time constant would leave it open in the noise sweep, but
* at ss, -40 C Newton then fails and ngspice's transient fallback ends in a latched state,
* so the servo acts at once and the sweep below takes it out again: with H the gain from
* Vac to the latch nodes with the servo closed, the open comparator's gain is
* H / (1 + H / 2) and its output noise is the closed-loop noise divided by |1 + H / 2|.
* The noise of the bandgap, the VREF low-pass, the divider and the comparator is read at
* the latch nodes, weighted there by the comparator's own bandwidth, and referred to VDD by
* the open gain from VDD to those nodes at 1 Hz.
Vcentre centre 0 dc {1.56 + 0}
Bsup vservo 0 v = v(centre) + 0.1 * tanh(5 * (v(xdut.xcmp.na) - v(xdut.xcmp.nb)))
Vac vsup vservo dc 0 ac 1
Rsup vsup vdd 1
Xdut vdd 0 resetb trim4 trim3 trim2 trim1 trim0 tm tck sar4 sar3 sar2 sar1 sar0 preset ok sumtrip_ana
Cload resetb 0 2p

* Newton starts each operating point at balance, not in one of the latched states
.nodeset v(xdut.xcmp.na)=0.55 v(xdut.xcmp.nb)=0.55 v(vdd)=1.58 v(vsup)=1.58 v(vservo)=1.58

* mid code 16, test pins low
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
Rtm tm 0 1k
Rtck tck 0 1k

.control
set noaskquit
op
let x = v(centre)
set va = $&x
let x = v(xdut.xcmp.na) - v(xdut.xcmp.nb)
set da = $&x
let x = v(vdd)
set vb = $&x
alter vcentre dc = $vb
op
let x = v(xdut.xcmp.na) - v(xdut.xcmp.nb)
set db = $&x
repeat 6
  let x = abs($db)
  if x < 1e-4
    break
  end
  let x = abs(($db) - ($da))
  if x < 1e-9
    break
  end
  let x = ($vb) - ($db) * (($vb) - ($va)) / (($db) - ($da))
  set vc = $&x
  set va = $vb
  set da = $db
  set vb = $vc
  alter vcentre dc = $vb
  op
  let x = v(xdut.xcmp.na) - v(xdut.xcmp.nb)
  set db = $&x
end
let balance = v(xdut.xcmp.na) - v(xdut.xcmp.nb)
let trip = v(vdd)
echo "vdd_trip_v = $&trip"
echo "balance_v = $&balance"
set balance_v = $&balance

noise v(xdut.xcmp.na, xdut.xcmp.nb) vac dec 20 1 100meg
setplot previous
set spectrum = "$curplot"
ac dec 20 1 100meg
let closed = v(xdut.xcmp.na) - v(xdut.xcmp.nb)
let loop = mag(1 + 0.5 * closed)
let open = mag(closed) / loop
let latch = {$spectrum}.onoise_spectrum / loop

* trapezoids over the sweep
let f = real(frequency)
let power = latch * latch
let points = length(f)
let strips = (f[1, points - 1] - f[0, points - 2]) * (power[1, points - 1] + power[0, points - 2]) / 2
let latch_noise = sqrt(mean(strips) * (points - 1))
let gain_low = open[0]
let vdd_sigma_mv = latch_noise / gain_low * 1e3
let vdd_3sigma_mv = 3 * vdd_sigma_mv
echo "latch_noise_rms_v = $&latch_noise"
echo "gain_from_vdd = $&gain_low"
echo "vdd_sigma_mv = $&vdd_sigma_mv"
* off balance the latch's gain and noise mean nothing, so no figure is printed
if abs($balance_v) < 0.005
  echo "vdd_3sigma_mv = $&vdd_3sigma_mv"
else
  echo "noise: the comparator did not settle at its balance point"
end
.endc
.end
