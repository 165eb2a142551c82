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

.ends sumtrip_dgl
