sumtrip_cmp decision after a tap step against the VREF filter capacitance

* supply and cell current sense
Vsup vsup 0 DC {vdd}
Rsup vsup vdd 1
Vcell vdd vcell 0

* bias stand-in, one unit diode on PBC
* The 0.25 uA sink gets a 0.1 V compliance so PBC never goes below ground at low VDD.
Bbias pbc 0 I = 0.25u * tanh(max(v(pbc), 0) / 0.05)
XMB pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF stand-in, 0.25 V behind a low-pass of 8 us
* A tap step moves TAIL, and the pair's gate charge kicks VREF. The runs below keep the
* filter's time constant and trade its resistance for capacitance.
Vref vref 0 DC 0.25
Rref vref inn 4meg
Cref inn 0 2p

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
save v(ok) v(set) v(inn)
let half = vddv / 2

* falling threshold at rest, as in the block testbench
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
let vfall_mv = (vfall - 0.25) * 1000
echo "vfall_in_mv = $&vfall_mv"

* 0.8 mV past it after a 16-code step down at SET rise, for 2, 5 and 10 pF
let x = vfall - 0.8m
alter vbase dc = $&x
alter vstep pulse = [ 0.0135 0 2u 10n 10n 1 2 ]
let tstop = 43u
foreach farads 2p 5p 10p
  let c = $farads
  let r = 8u / c
  alter cref = $&c
  alter rref = $&r
  tran 10n $&tstop
  meas tran tdec trig v(set) val=$&half fall=1 targ v(ok) val=$&half fall=1
  meas tran innset find v(inn) at=3u
  set result = $&tdec
  set level = $&innset
  setplot const
  destroy all
  let t_us = $result * 1e6
  let kick_mv = (0.25 - $level) * 1000
  echo "t_decide_step_us_$farads = $&t_us"
  echo "vref_kick_mv_$farads = $&kick_mv"
end

* 0.8 mV short of it after a 16-code step up: OK must still be high at the sample, 4 us
* after SET falls, or the search drops a bit it should keep
let x = vfall + 0.8m
alter vbase dc = $&x
alter vstep pulse = [ -0.0135 0 2u 10n 10n 1 2 ]
let tstop = 7u
foreach farads 2p 5p 10p
  let c = $farads
  let r = 8u / c
  alter cref = $&c
  alter rref = $&r
  tran 10n $&tstop
  meas tran oksample find v(ok) at=$&tstop
  set result = $&oksample
  setplot const
  destroy all
  let kept = $result gt half
  echo "ok_kept_up_step_$farads = $&kept"
end
.endc
.end
