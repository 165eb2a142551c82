sumtrip_cmp thresholds at rest, one mismatch sample a run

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
save v(ok)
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

let vfall_mv = (vfall - 0.25) * 1000
let vrise_mv = (vrise - 0.25) * 1000
let hyst_in_mv = (vrise - vfall) * 1000
echo "vfall_in_mv = $&vfall_mv"
echo "vrise_in_mv = $&vrise_mv"
echo "hyst_in_mv = $&hyst_in_mv"
.endc
.end
