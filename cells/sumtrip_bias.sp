* sumtrip_bias: copies of the bandgap core current
.subckt sumtrip_bias VDD VSS PB PBC IDG

* comparator tail reference
* w=8.82 l=2 against the core's w=24 at 0.62 uA gives 0.23 uA, so that a unit copy with its
* drain at 0.5 V (more VSD than the diode) carries 0.25 uA
XMPR nd PB VDD VDD sky130_fd_pr__pfet_01v8 w=8.82 l=2 ad=2.558 as=2.558 pd=18.22 ps=18.22
* l=4 rings: gm/ID 24, matched pair for the PBC sink
XMND nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNC PBC nd VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
* the comparator's tail unit, w=1 l=8, as the diode
XMPC PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* deglitch current, 54 nA
* Own PMOS copy, four w=5.75 l=2 in series (a quarter of the core width over four lengths),
* then a 1:1 pair of two-ring stacks. A ratioed ring stack off nd drifted by 20 % over
* corners, and a single narrow PMOS copy by 30 %.
XMPG1 gp1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=2 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
XMPG2 gp2 PB gp1 VDD sky130_fd_pr__pfet_01v8 w=5.75 l=2 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
XMPG3 gp3 PB gp2 VDD sky130_fd_pr__pfet_01v8 w=5.75 l=2 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
XMPG4 gd PB gp3 VDD sky130_fd_pr__pfet_01v8 w=5.75 l=2 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
* two l=4 rings in series: W/L 2.1 at 54 nA, gm/ID near 25, and a high output resistance
XMGD1 gd gd gs VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMGD2 gs gd VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMGS1 IDG gd gi VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMGS2 gi gd VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79

.ends sumtrip_bias
