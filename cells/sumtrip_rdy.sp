* sumtrip_rdy: ready detector on the comparator tail copy, RESETB hold from 0.9 V

.subckt sumtrip_rdy VDD VSS ITC RESETB RDY

* own reference
* Peaking current source. XRSUPPLY sets about 0.29 uA into X, and XRPEAK drops about
* n kT/q (38 mV), near the peak of the copy in XMNPEAK2 against that current. The ready
* level then falls only 11 % from 1.62 to 1.35 V at ss, -40 C, where a plain
* (VDD - VSG)/R reference lost 40 %, and it never depends on PB.
* 4.5 Mohm
XRSUPPLY VDD X VSS sky130_fd_pr__res_high_po_0p35 l=4500
* 130 kohm
XRPEAK X PEAK VSS sky130_fd_pr__res_high_po_0p35 l=130
* l=4 rings, weak inversion at 0.1 to 0.3 uA (gm/ID 24 at tt)
XMNPEAK1 PEAK X VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNPEAK2 REF PEAK VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
* w=2 l=0.5 at 0.125 uA: VSG 0.89 V (tt), 1.05 V (ss, -40 C)
XMPREF REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPITC ITC REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ITC starts high
* Below about 1.1 V at ss, -40 C the reference is off, and only this 53 fF against about
* 10 fF on ITC carries ITC up with VDD, so the detector starts in the not-ready state.
XCITC VDD ITC sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ready when the comparator copy wins
* logic sizes, since ITC settles close to a rail
XMPREADY READY ITC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNREADY READY ITC VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* pull-down gate
* The hold PMOS passes only a few nA at 0.9 V at ss, -40 C, so the 0.21 pF coupling cap,
* against about 30 fF on GATE, carries GATE up with VDD on a 1 us ramp (94 % of VDD at 0.9 V).
* The hold PMOS keeps it there once VDD is up and on slow ramps.
XMPHOLD GATE READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* smallest ring: empties GATE in a few ns once ready
XMNRELEASE GATE READY VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XCGATE VDD GATE sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* restart on supply loss
* A VDD that collapses within the comparator delay couples GATE and ITC below ground, and
* the next ramp would then find the detector ready with GATE short of the hold level.
* KEEP stores the supply in its own n-well and lifts both as VDD goes, so the ramp starts
* from the not-ready state of a cold start.
* 0.5 pF against about 0.3 pF on GATE and ITC
XCKEEP KEEP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* logic size, KEEP only follows VDD slowly
XMPFILL KEEP KEEP VDD KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short, for the most current from the small VSG left at ss, -40 C
XMPLOST GATE VDD KEEP KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLOSTITC ITC VDD KEEP KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESETB pull-down
* 11.2 um ring: about 150 ohm at VGS 1.8 V, so a fully on dgl driver (40 uA) leaves RESETB
* at 6 mV, and the ring still wins at 0.9 V, ss, -40 C where the driver is off
XMNPULL RESETB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=11.24 l=0.15 ad=7.0756 as=3.65655 pd=10.64 ps=26.23

* RDY out
XMPRDY RDY GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNRDY RDY GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

.ends sumtrip_rdy
