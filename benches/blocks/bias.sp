* sumtrip_bias block testbench
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
xbgr vdd 0 vbg vref pb valid sumtrip_bgr
vmeas vdd vddbias 0
xbias vddbias 0 pb pbc idg sumtrip_bias

* one comparator tail unit into 0.5 V
xunit unit pbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vunit unit 0 0.5

* deglitch PMOS diode
xdiode dg dg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vidg dg idg 0

.save i(vunit) i(vidg) i(vmeas)
.tran 100n 150u

.control
run
meas tran iunit avg i(vunit) from=100u to=150u
meas tran idg avg i(vidg) from=100u to=150u
meas tran ibias avg i(vmeas) from=100u to=150u
let unit_ua = iunit*1e6
let idg_na = idg*1e9
let bias_ua = ibias*1e6
echo "pbc_unit_ua = $&unit_ua"
echo "idg_na = $&idg_na"
echo "idd_bias_ua = $&bias_ua"
.endc
.end
