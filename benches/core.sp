core: comparator hysteresis at rest on the drawn core, referred to VDD at the trip point

* The comparator alone, with its neighbours' impedances in kit devices: PBC from a unit
* PMOS diode carrying the bias generator's 0.25 uA, INN from 0.25 V through the bandgap's
* VREF low-pass (0.4 Mohm with R3's tap, and 13 pF), INP through 240 kohm as from the
* divider tap, and ITC into a PMOS diode as into the ready detector's mirror.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
xcmp vdd 0 inp inn pbc set tm ok itc sumtrip_cmp

* bias stand-in; the sink keeps 0.1 V of compliance so PBC never goes below ground
Bbias pbc 0 I = 0.25u * tanh(max(v(pbc), 0) / 0.05)
XMPBC pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF and the divider tap
Vref vref 0 0.25
XRF vref inn 0 sky130_fd_pr__res_high_po_0p35 l=400
XCF inn 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
Vin vin 0 pwl(0 0.25 1 0.25)
XRtap vin inp 0 sky130_fd_pr__res_high_po_0p35 l=240

* ready detector's mirror input
XMPITC itc itc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test pins: SET presets the OK state in the falling trials, as the trim search does
Vset set 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vtm tm 0 {vdd}

.csparam vddv={vdd}

.control
set noaskquit
save v(ok) v(inp) v(inn)
let ratio = 1.560 / 0.25
let half = vddv / 2
let broken = 0

* falling threshold: INP held at x from the start, OK preset high until 2 us
* A step on INP would kick VREF through the pair's gate charge, so none is made here.
let lo = 0.22
let hi = 0.28
let k = 0
while k < 12
  let x = (lo + hi) / 2
  alter @vin[pwl] = [ 0 $&x 1 $&x ]
  tran 20n 30u
  meas tran okstart find v(ok) at=1.9u
  meas tran okend find v(ok) at=30u
  set started = $&okstart
  set result = $&okend
  setplot const
  destroy all
  if $started < half
    echo "core: OK was not preset high at $&x"
    let broken = 1
  end
  if $result > half
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
let vfall = (lo + hi) / 2

* rising threshold: every trial starts 5 mV below the falling threshold, where OK can only
* be low, steps up to x at 3 us and holds until 40 us, so that the small kick on VREF has
* settled. TM is low.
alter vtm dc = 0
alter @vset[pwl] = [ 0 0 1 0 ]
let start = vfall - 0.005
let lo = vfall
let hi = vfall + 0.03
let k = 0
while k < 12
  let x = (lo + hi) / 2
  alter @vin[pwl] = [ 0 $&start 3u $&start 3.1u $&x ]
  tran 20n 40u
  meas tran okstart find v(ok) at=2.9u
  meas tran okend find v(ok) at=40u
  set started = $&okstart
  set result = $&okend
  setplot const
  destroy all
  if $started > half
    echo "core: OK was not low below the falling threshold"
    let broken = 1
  end
  if $result > half
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
let vrise = (lo + hi) / 2

let hyst_input_mv = (vrise - vfall) * 1000
let hyst_mv = hyst_input_mv * ratio
echo "vfall_input_v = $&vfall"
echo "vrise_input_v = $&vrise"
* a trial that did not start in its state leaves the figure out, which fails the row
if broken = 0
  echo "hyst_input_mv = $&hyst_input_mv"
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
