* sumtrip_dgl: release delay on OK, Schmitt trigger and RESETB driver

.subckt sumtrip_dgl VDD VSS OK RDY IDG RESETB

* charge current mirror
* w=2 l=2 gives VSG 0.85 V at 54 nA (tt) and 1.10 V (ss, -40 C). The length keeps the copy
* within a few percent while CHARGE swings from 0 to the trip point.
XMPIDG IDG IDG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCHARGE CHARGE IDG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timing capacitor
* 30.2 um square is 1.84 pF, which 54 nA takes to the 1.17 V trip point in 40 us at 1.8 V
XCTIME CHARGE VSS sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2

* discharge unless OK and RDY
* logic sizes, with l=0.5 PMOS for low leakage at 125 C
XMPOK DISCHARGE OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRDY DISCHARGE RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOK DISCHARGE OK NAND VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMNRDY NAND RDY VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
* smallest ring empties 1.84 pF in about 10 ns
XMNDISCHARGE CHARGE DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* Schmitt trigger
* The input ring sits on a ring diode against a narrow short PMOS, so the rising threshold
* is VDD less one PMOS VSG, 0.63 to 0.68 VDD over the corners, and the slow ramp draws
* little crossbar current. The short PMOS still passes about 2 nA there at ss, -40 C,
* enough to lift LEVEL with the ramp. A long PMOS passes only picoamperes there, and the
* trip then comes 0.2 V early.
* Once tripped, HYSTERESIS shorts the diode and the falling threshold is 0.41 VDD.
XMPSENSE SENSE CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small input ring (15 fF) to stay off the timing capacitance
XMNSENSE SENSE CHARGE LEVEL VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMNLEVEL LEVEL LEVEL VSS VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMNHYSTERESIS LEVEL TRIPPED VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
* logic sizes
XMPTRIP TRIPPED SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTRIP TRIPPED SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* RESETB driver
XMPBUFFER HOLD TRIPPED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBUFFER HOLD TRIPPED VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
* The 40 uA PMOS raises 2 pF in about 50 ns and stays weak enough for the rdy pull-down.
* The 3 um ring drops it in a few ns.
XMPDRIVER RESETB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDRIVER RESETB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3.08 l=0.15 ad=0.3844 as=1.33095 pd=2.48 ps=9.91

* supply loss
* A VDD that collapses within the comparator delay leaves RESETB and CHARGE near 0.6 V,
* since they follow it down only through well diodes, and RESETB then rises with the ramp.
* KEEP stores the supply, and GONE rises from it once VDD falls a PMOS VSG below KEEP,
* turning on the two rings that empty them. Both KEEP PMOS sit in their own n-well on
* KEEP, because a well on VDD would empty KEEP as VDD falls.
* 0.2 pF, over ten times the load on GONE
XCKEEP KEEP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* logic size, KEEP only follows VDD slowly
XMPFILL KEEP KEEP VDD KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short, to lift GONE while VDD is still falling
XMPGONE GONE VDD KEEP KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two l=4 rings in series hold GONE low at rest and stay weak against XMPGONE
XMNIDLE1 GONE VDD IDLE VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNIDLE2 IDLE VDD VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
* smallest ring empties 1.84 pF from 1 V in about 0.2 us
XMNLOSTCHARGE CHARGE GONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
* driver ring size
XMNLOSTRESETB RESETB GONE VSS VSS sky130_fd_pr__nfet_01v8 w=3.08 l=0.15 ad=0.3844 as=1.33095 pd=2.48 ps=9.91

.ends sumtrip_dgl
