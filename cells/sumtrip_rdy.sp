* sumtrip_rdy: ready detector on the comparator tail copy, RESETB hold from 0.9 V

.subckt sumtrip_rdy VDD VSS ITC VALID RESETB RDY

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
* XMPIC joins it to ITC only while the detector is not ready, so a later fall of VDD
* drags the floating plate IC and not ITC below ground. Its well is KEEP, which stays up
* through the fall, so that its junctions do not couple ITC to VDD either.
XCITC VDD IC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMPIC IC READY ITC KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready when the comparator copy wins and the bandgap is valid
* logic sizes, since ITC settles close to a rail
XMPVALID VALIDN VALID VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNVALID VALIDN VALID VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMPREADY1 READYP ITC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPREADY2 READY VALIDN READYP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNREADY1 READY ITC VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMNREADY2 READY VALIDN VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* pull-down gate
* The hold PMOS passes only a few nA at 0.9 V at ss, -40 C, so the switched 0.30 pF coupling
* cap, against about 0.14 pF on GATE, carries GATE up with VDD on a 1 us ramp.
* The hold PMOS keeps it there once VDD is up and on slow ramps.
XMPHOLD GATE READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5.8 um ring: empties GATE in a few ns once ready, and at the end of a fast fall, with
* READY down to 0.3 V, still holds GATE within 10 mV of VSS at ss, -40 C (the smallest
* ring let it reach -53 mV there)
XMNRELEASE GATE READY VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 ad=1.69 as=2.10615 pd=5.2 ps=15.35
* XMPGC joins the capacitor to GATE only while the detector is not ready. Once ready, the
* plate GC floats between KEEP and VDD, so a fall of VDD to 0 V in 1 us no longer drags GATE
* to -0.24 V (ss, -40 C) through it. w=2 l=0.35 shares the charge with GATE in a few ns;
* its well is KEEP, as XMPIC's. 0.30 pF and not the 0.21 pF that GATE had alone: with XCGS
* beside it, 0.21 pF let RDY rise for a moment at 0.9 V on a 1 us ramp at tt.
XCGATE VDD GC sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMPGC GC READY GATE KEEP sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.1 pF to VSS: with the switched capacitor GATE holds only about 40 fF, and the charge
* that READY's falling edge couples in through XMNRELEASE and the PMOS gates kicked it to
* -89 mV for a fraction of a nanosecond (ss, -40 C, rdy_fall block bench); 0.1 pF takes
* that to -23 mV there.
XCGS VSS GATE sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* supply sense
* UP follows VDD while the long PMOS stack can feed the sink, and drops to VSS below
* 1.23 to 1.31 V over the corners. At l=60 the trip moves little with process, and UP
* still sits within about 0.2 V of VDD at 1.45 V. The sink copies XMNPEAK1 through six
* rings, about 50 nA.
XMPUP1 UPM1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUP2 UPM2 VSS UPM1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUP3 UPM3 VSS UPM2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUP4 UP VSS UPM3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDOWN1 UP X DOWN1 VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNDOWN2 DOWN1 X DOWN2 VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNDOWN3 DOWN2 X DOWN3 VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNDOWN4 DOWN3 X DOWN4 VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNDOWN5 DOWN4 X DOWN5 VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79
XMNDOWN6 DOWN5 X VSS VSS sky130_fd_pr__nfet_01v8 w=17.185 l=4 ad=0.0784 as=9.72135 pd=1.12 ps=68.79

* stored supply
* KEEP has its own n-well, because a well on VDD would empty it as VDD falls.
* 2 pF, so that sharing with the 0.3 pF of GATE and ITC costs KEEP only about 0.15 V
XCKEEP KEEP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* logic size, KEEP only follows VDD slowly
XMPFILL KEEP KEEP VDD KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply loss
* Once UP drops, LOST is charged from KEEP, with the whole stored supply as VSG, and its
* own ring empties RESETB. LOST carries only ring gates, so the PMOS lifts it in a few
* hundred ns even at a VSG of 1.0 V (ss, -40 C, where KEEP sits after a release at 1.62 V).
* GATE and ITC are lifted from KEEP as well, so that the detector is not ready when VDD
* returns.
XMPLOST LOST UP KEEP KEEP sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* smallest ring: holds LOST at VSS until UP is below one NMOS threshold
XMNLOST LOST UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
* 5.8 um ring: a few uA from LOST at 0.7 V against the dgl driver at a VSG of 0.85 V
XMNLOSTRESETB RESETB LOST VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 ad=1.69 as=2.10615 pd=5.2 ps=15.35
* l=0.35 keeps the leakage into ITC to picoamperes at ff, 125 C, where UP and KEEP sit near VDD
XMPLOSTGATE GATE UP KEEP KEEP sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPLOSTITC ITC UP KEEP KEEP sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESETB pull-down
* 11.2 um ring: about 150 ohm at VGS 1.8 V, so a fully on dgl driver (40 uA) leaves RESETB
* at 6 mV, and the ring still wins at 0.9 V, ss, -40 C where the driver is off
XMNPULL RESETB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=11.24 l=0.15 ad=7.0756 as=3.65655 pd=10.64 ps=26.23

* RDY out
XMPRDY RDY GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNRDY RDY GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

.ends sumtrip_rdy
