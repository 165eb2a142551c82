* sumtrip_cmp: hysteresis comparator, PMOS pair at 0.25 V
.subckt sumtrip_cmp VDD VSS INP INN PBC SET TM OK ITC

* tail, six units of the PBC diode, 1.5 uA
XMT1 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, five fingers a side, bulk on TAIL
* At 125 nA a finger W/L 5 sits at gm/ID 17 (tt) and 22 (ss, -40 C), with VSG 0.89 V and
* 1.05 V, which leaves the tail units some headroom at 1.35 V.
XMP1A NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1B NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1C NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1D NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1E NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2A NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2B NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2C NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2D NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2E NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sense fingers, a sixth of the tail into ITC
* A sixth finger beside each input takes a fixed share of the tail, so ITC falls with the
* real tail current when the units run out of headroom.
XMP1F NZ INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2F NZ INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ITC mirror, two W/L 4.6 rings stacked a side, gm/ID near 25 at 0.25 uA
* The stack holds ITC within 8 % of 0.25 uA with the ITC pin anywhere from 0.3 V to 1.5 V.
XMNZ1 NZ NZ NZS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMNZ2 NZS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMNI1 ITC NZ NIS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMNI2 NIS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79

* diode loads, eight rings a side on 125 kohm
* At 40 to 80 nA a ring the rings sit at gm/ID near 24. The source resistor (gm R of 1 to 2)
* cuts the one-sigma spread of the falling threshold from 4.8 mV to 2.1 mV and that of the
* hysteresis from 5.6 mV to 1.7 mV. Short rings keep the gate area, and with it the decision
* time, small.
XMDA1 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA2 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA3 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA4 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA5 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA6 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA7 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDA8 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB1 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB2 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB3 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB4 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB5 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB6 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB7 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMDB8 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XRSDA SDA VSS VSS sky130_fd_pr__res_high_po_0p35 l=125
XRSDB SDB VSS VSS sky130_fd_pr__res_high_po_0p35 l=125

* cross-coupled loads, nine rings a side on 111 kohm
* Rings and resistors both at 9 to 8 set 7.6 mV of hysteresis at the input (tt). Diode and
* cross loads use one ring size so that the ratio does not move with the width bins.
XMCA1 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA2 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA3 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA4 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA5 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA6 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA7 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA8 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCA9 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB1 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB2 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB3 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB4 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB5 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB6 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB7 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB8 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMCB9 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XRSCA SCA VSS VSS sky130_fd_pr__res_high_po_0p35 l=111
XRSCB SCB VSS VSS sky130_fd_pr__res_high_po_0p35 l=111

* second stage, NMOS pair on a 0.125 uA tail from NZ
* A pair rather than copies of the loads, because the load gates sit a resistor drop higher.
XMS1 NX NA S2 VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMS2 NY NB S2 VSS sky130_fd_pr__nfet_01v8 w=2.185 l=0.25 ad=0.0784 as=1.17135 pd=1.12 ps=8.79
XMST1 S2 NZ S21 VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMST2 S21 NZ S22 VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMST3 S22 NZ S23 VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMST4 S23 NZ VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMS3 NX NX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 NY NX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset gate, FORCE high when SET and TM
* Logic PMOS are 0.35 um long because at 0.15 um one off device leaks 0.2 uA at ff, 125 C.
XMG1 GN SET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 GN TM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3 GN SET NG VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMG4 NG TM VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMG5 FORCE GN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG6 FORCE GN VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* preset switch, smallest ring
* Pulling NA low puts the latch itself in the OK state, so after SET falls OK can only fall
* below the falling threshold.
XMF NA FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* output, OK = not NY or FORCE
XMO1 OK NY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 OK GN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 OK NY NO VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMO4 NO GN VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
.ends sumtrip_cmp
