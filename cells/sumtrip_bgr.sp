* sumtrip_bgr: Banba bandgap, VBG = 0.50 V and VREF = VBG/2
.subckt sumtrip_bgr VDD VSS VBG VREF PB

* core mirror, 0.62 uA a leg
* w=24 l=2: gm/ID 17 at tt, VSG 1.13 V at ss -40 C, so PB stays 0.2 V above VSS at VDD = 1.35 V
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPA ea PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPB eb PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPO VBG PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pnp pair 1:8
XQA VSS VSS ea sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40

* R0, 182 kohm: R1/R0 = 11 flattens VBG (+-0.27 % from -40 to 125 C)
XR0 eb qb VSS sky130_fd_pr__res_high_po_0p35 l=182

* split R1, 2 Mohm a side in four 500 um units
* The amplifier reads the bottom quarter and not the middle, so that its common mode
* (0.19 V at ss -40 C) plus VSG and the tail drop fits under 1.35 V.
XR1A1 ea ra1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1A2 ra1 ra2 VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1A3 ra2 ta VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1A4 ta VSS VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1B1 eb rb1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1B2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1B3 rb2 tb VSS sky130_fd_pr__res_high_po_0p35 l=500
XR1B4 tb VSS VSS sky130_fd_pr__res_high_po_0p35 l=500

* R3, VBG = 0.500 V at tt, VREF at the middle
XR3A VBG VREF VSS sky130_fd_pr__res_high_po_0p35 l=399.5
XR3B VREF VSS VSS sky130_fd_pr__res_high_po_0p35 l=399.5

* amplifier
* tail w=8 l=2: a third of a core leg (0.22 uA), VSD 0.1 V left at ss -40 C and 1.35 V
XMT tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair w=20 l=2 with bulk on the tail: gm/ID 18 to 22, VSG 1.06 V at ss -40 C
XMIA xa ta tail tail sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIB amp tb tail tail sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one l=2 ring each: gm/ID 24 to 30, VGS 0.46 V at tt
XMLA xa xa VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMLB amp xa VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79

* second stage into the PB diode
* six rings like XMLA carry the 0.62 uA of XMPD at the load's current density, so amp rests
* at the same VGS as xa and the amplifier has no systematic offset
XMS1 PB amp VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMS2 PB amp VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMS3 PB amp VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMS4 PB amp VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMS5 PB amp VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMS6 PB amp VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79

* dominant pole, 0.45 pF: loop crossover 150 to 400 kHz
XCC amp VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* start-up detector
* The pull-up is a 60 um long PMOS stack (0.18 uA at tt once the core runs). l=15 and not 20,
* because the kit's l=20 bin fails its parameter check at ss -40 C.
XMU1 su1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 su2 VSS su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 su3 VSS su2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 start VSS su3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=1 rings: pull start down from ea = 0.53 V at ss -40 C and 0.37 V at ff 125 C (VEB 0.78 and 0.45 V)
XMSN start ea sn VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XMSP sn good VSS VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79

* false-state check
* With both pnps off the core is two plain resistors, so the taps agree at any current and
* the amplifier can rest there with VBG near 0.2 V. The taps then sit at 0.625 VBG, above
* VREF, while a running core has them at VEB/4, below VREF. good is high only for tb < VREF.
* The pair reads tb and not ta, because 70 fF more on ta (the positive feedback side) costs
* 28 deg of phase margin.
* tail w=1 l=4: about 50 nA, the check only has to be right, not fast
XMDT dtail PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA good tb dtail dtail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB dref VREF dtail dtail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDL dref dref VSS VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XMDO good dref VSS VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79

* kick into amp
* Two l=15 PMOS limit the kick to a few hundred nA. A follower straight from VDD drove the
* core to VBG = 1.7 V, and the slew back down dropped it into the false state.
XMK1 kick1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 kick VSS kick1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST kick start amp VSS sky130_fd_pr__nfet_01v8 w=3.185 l=0.5 ad=0.0784 as=1.74135 pd=1.12 ps=12.79

.ends sumtrip_bgr
