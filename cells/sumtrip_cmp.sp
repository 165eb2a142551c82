* sumtrip_cmp: hysteresis comparator, PMOS pair at 0.25 V on degenerated ring loads
.subckt sumtrip_cmp VDD VSS INP INN PBC SET TM OK ITC

* tail, six units of the PBC diode, 1.5 uA
XMT1 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 TAIL PBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, ten w=25 l=1 fingers a side
* 250 um2 a side holds the pair's share of the offset near 0.53 mV. At 2.5 nA/um the
* fingers are in weak inversion (gm/ID 20 at tt), and TAIL sits 1.05 V above the inputs
* at ss, -40 C. The wells go to VDD and not to TAIL, because on TAIL the well capacitance
* slowed the decision at 0.8 mV from 1.9 to 3.4 us and kicked VREF nearly 40 % harder on
* a tap step.
XMPA1 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA2 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA3 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA4 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA5 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA6 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA7 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA8 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA9 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPA10 PA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB1 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB2 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB3 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB4 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB5 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB6 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB7 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB8 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB9 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPB10 PB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* sense fingers, two a side, a sixth of the tail into ITC
* Unit fingers beside the inputs take a fixed share of the tail, so ITC falls with the
* real tail current when the units run out of headroom.
XMSA1 PZ INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSA2 PZ INP TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSB1 PZ INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSB2 PZ INN TAIL VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* cascodes, gates on VSS
* The 250 um of pair drain per side would otherwise sit on the latch nodes, and the
* decision at 0.8 mV took 7.5 us instead of 1.9 us. With the gate on VSS each cascode
* source rests one VSG up, which leaves the pair 0.15 V of VSD and the latch nodes up to
* about 1.05 V at ss, -40 C. The sense cascode has the same current density.
XMKA NA VSS PA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMKB NB VSS PB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMKZ NZ VSS PZ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ITC mirror, two W/L 4.6 rings stacked a side, gm/ID near 25 at 0.25 uA
* The stack holds ITC within 8 % of 0.25 uA with the ITC pin anywhere from 0.3 V to 1.5 V.
XMNZ1 NZ NZ NZS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMNZ2 NZS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMNI1 ITC NZ NIS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMNI2 NIS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79

* diode loads, three l=0.5 rings a side on 11 resistor segments (490 kohm)
* The 0.33 V drop (gm R near 8) divides the rings' mismatch by about nine, so three small
* rings are enough and the latch nodes stay near 55 fF. More drop would push the cascodes
* out of saturation with a latch node high.
XMDA1 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMDA2 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMDA3 NA NA SDA VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMDB1 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMDB2 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMDB3 NB NB SDB VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XRDA1 SDA SDA1 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA2 SDA1 SDA2 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA3 SDA2 SDA3 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA4 SDA3 SDA4 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA5 SDA4 SDA5 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA6 SDA5 SDA6 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA7 SDA6 SDA7 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA8 SDA7 SDA8 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA9 SDA8 SDA9 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA10 SDA9 SDA10 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDA11 SDA10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB1 SDB SDB1 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB2 SDB1 SDB2 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB3 SDB2 SDB3 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB4 SDB3 SDB4 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB5 SDB4 SDB5 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB6 SDB5 SDB6 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB7 SDB6 SDB7 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB8 SDB7 SDB8 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB9 SDB8 SDB9 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB10 SDB9 SDB10 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRDB11 SDB10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=43.6

* cross-coupled loads, three rings a side on 10 segments
* Equal ring counts, so the hysteresis comes from the 10:11 resistor ratio alone. It moves by
* about 1 mV at the input per 1 % of that ratio, and both chains are strings of the same
* 43.6 um segment, heads included, to hold the ratio.
XMCA1 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMCA2 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMCA3 NA NB SCA VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMCB1 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMCB2 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XMCB3 NB NA SCB VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79
XRCA1 SCA SCA1 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA2 SCA1 SCA2 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA3 SCA2 SCA3 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA4 SCA3 SCA4 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA5 SCA4 SCA5 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA6 SCA5 SCA6 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA7 SCA6 SCA7 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA8 SCA7 SCA8 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA9 SCA8 SCA9 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCA10 SCA9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB1 SCB SCB1 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB2 SCB1 SCB2 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB3 SCB2 SCB3 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB4 SCB3 SCB4 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB5 SCB4 SCB5 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB6 SCB5 SCB6 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB7 SCB6 SCB7 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB8 SCB7 SCB8 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB9 SCB8 SCB9 VSS sky130_fd_pr__res_high_po_0p35 l=43.6
XRCB10 SCB9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=43.6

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
