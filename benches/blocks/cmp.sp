sumtrip_cmp block testbench

* supply and cell current sense
Vsup vsup 0 DC {vdd}
Rsup vsup vdd 1
Vcell vdd vcell 0

* bias stand-in, one unit diode on PBC
* The 0.25 uA sink gets a 0.1 V compliance so PBC never goes below ground at low VDD.
Bbias pbc 0 I = 0.25u * tanh(max(v(pbc), 0) / 0.05)
XMB pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF stand-in, 0.25 V behind the bandgap's low-pass (4 Mohm, 2 pF)
Vref vref 0 DC 0.25
XRref vref inn 0 sky130_fd_pr__res_high_po_0p35 l=4000
XCref inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* divider tap stand-in, 240 kohm and the switch tree's 0.36 pF
* The step source adds an offset to the base level until 2 us (a code change at SET rise).
Vbase inb 0 DC 0.25
Vstep ins inb PULSE(0 0 2u 10n 10n 1 2)
Rtap ins inp 240k
Ctap inp 0 0.36p

* SET held until 3 us, TM high for the preset trials and low for rising trials
Vset set 0 PULSE({vdd} 0 3u 10n 10n 1 2)
Vtm tm 0 DC {vdd}

* ITC held at 0.9 V in place of the ready detector
Vitc itc 0 DC 0.9

X1 vcell 0 inp inn pbc set tm ok itc sumtrip_cmp
Cok ok 0 20f

.csparam vddv={vdd}

.control
option noinit
set noaskquit
save v(ok) v(set) v(inp) v(pbc) i(vcell) i(vitc)
let half = vddv / 2

* falling threshold, each trial preset by SET
* Thresholds are found at rest. INP is held from the start, SET falls at 3 us and OK is
* read 20 us later. 14 halvings of the 60 mV window leave 4 uV.
let tstop = 23u
let lo = 0.22
let hi = 0.28
let k = 0
while k < 14
  let x = (lo + hi) / 2
  alter vbase dc = $&x
  tran 100n $&tstop
  meas tran okend find v(ok) at=$&tstop
  set result = $&okend
  setplot const
  destroy all
  if $result > half
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
let vfall = (lo + hi) / 2

* rising threshold, each trial from OK low
* INP starts 12 mV low and steps up at 0.2 us. The step kicks VREF through the pair, and
* the 4 Mohm filter needs about 40 us to bring that near 10 uV, hence the longer hold.
alter vtm dc = 0
alter vstep pulse = [ -0.012 0 0.2u 10n 10n 1 2 ]
let tstop = 40u
let lo = 0.22
let hi = 0.28
let k = 0
while k < 14
  let x = (lo + hi) / 2
  alter vbase dc = $&x
  tran 100n $&tstop
  meas tran okend find v(ok) at=$&tstop
  set result = $&okend
  setplot const
  destroy all
  if $result > half
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
let vrise = (lo + hi) / 2

* decision at 0.8 mV past the falling threshold, tap settled
alter vtm dc = $&vddv
alter vstep pulse = [ 0 0 2u 10n 10n 1 2 ]
let tstop = 23u
let x = vfall - 0.8m
alter vbase dc = $&x
tran 10n $&tstop
meas tran tdec trig v(set) val=$&half fall=1 targ v(ok) val=$&half fall=1
set result = $&tdec
setplot const
destroy all
let t_decide_us = $result * 1e6

* same decision after a 16-code tap step down at SET rise (13.5 mV at the input)
* This is the first trial of a search that starts from code 0.
alter vstep pulse = [ 0.0135 0 2u 10n 10n 1 2 ]
let tstop = 43u
tran 10n $&tstop
meas tran tdec trig v(set) val=$&half fall=1 targ v(ok) val=$&half fall=1
meas tran tapset find v(inp) at=2.99u
set result = $&tdec
set residue = $&tapset
setplot const
destroy all
let t_decide_step_us = $result * 1e6
let tap_residue_mv = ($residue - x) * 1000

* idle currents with OK high, INP 38 mV above VREF as at VDD 1.8 V against 1.56 V
alter vtm dc = 0
alter vstep pulse = [ 0 0 2u 10n 10n 1 2 ]
alter vbase dc = 0.288
let tstop = 23u
tran 20n $&tstop
meas tran iitc avg i(vitc) from=15u to=$&tstop
meas tran icell avg i(vcell) from=15u to=$&tstop
set result = $&iitc
set current = $&icell
setplot const
destroy all
let itc_ua = -$result * 1e6
let idd_ua = $current * 1e6

* least VDD that still decides both ways, 10 mV past VREF, within 4 us
let tcheck = 7u
let vlo = 0.9
let vhi = vddv
let pbc_at = 0
let k = 0
while k < 9
  let v = (vlo + vhi) / 2
  let hv = v / 2
  alter vsup dc = $&v
  alter vset pulse = [ $&v 0 3u 10n 10n 1 2 ]
  alter vtm dc = $&v
  alter vbase dc = 0.24
  tran 20n $&tcheck
  meas tran okdown find v(ok) at=$&tcheck
  set down = $&okdown
  setplot const
  destroy all
  alter vtm dc = 0
  alter vbase dc = 0.26
  tran 20n $&tcheck
  meas tran okup find v(ok) at=$&tcheck
  meas tran pbcv find v(pbc) at=$&tcheck
  set up = $&okup
  set pbcnow = $&pbcv
  setplot const
  destroy all
  if $down < hv & $up > hv
    let vhi = v
    let pbc_at = $pbcnow
  else
    let vlo = v
  end
  let k = k + 1
end

* the divider's ratio at the trip point takes the hysteresis to VDD
let vfall_mv = (vfall - 0.25) * 1000
let vrise_mv = (vrise - 0.25) * 1000
let hyst_in_mv = (vrise - vfall) * 1000
let hyst_vdd_mv = hyst_in_mv * 6.24
echo "vfall_in_mv = $&vfall_mv"
echo "vrise_in_mv = $&vrise_mv"
echo "hyst_in_mv = $&hyst_in_mv"
echo "hyst_vdd_mv = $&hyst_vdd_mv"
echo "t_decide_us = $&t_decide_us"
echo "t_decide_step_us = $&t_decide_step_us"
echo "tap_residue_mv = $&tap_residue_mv"
echo "itc_ua = $&itc_ua"
echo "idd_ua = $&idd_ua"
echo "vdd_min_v = $&vhi"
echo "pbc_at_vdd_min_v = $&pbc_at"
.endc
.end
