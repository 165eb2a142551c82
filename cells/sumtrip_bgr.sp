* sumtrip_bgr: Banba bandgap, VBG = 0.50 V, VREF = VBG/2 through a 5 us low-pass
.subckt sumtrip_bgr VDD VSS VBG VREF PB VALID

* core mirror, 1.28 uA a leg at tt
* Legs w=180 l=6: 1080 um2 each, so that two legs differ by about 0.5 % (gm/ID 17 at tt,
* 22 at ss -40 C). The output leg scales VBG directly, and w=48 l=2 legs gave VBG 2.3 % of
* sigma. W/L 30 puts PB where a w=24 l=2 diode at 0.62 uA put it, so the copies in
* sumtrip_bias keep their ratios.
XMPA ea PB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=6 ad=52.2 as=52.2 pd=360.58 ps=360.58
XMPB eb PB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=6 ad=52.2 as=52.2 pd=360.58 ps=360.58
XMPO VBG PB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=6 ad=52.2 as=52.2 pd=360.58 ps=360.58
* w=96 l=2 at 2.4 uA, about twice a leg, keeps the PB pole (gm over about 13 pF of leg
* gates) above 0.5 MHz.
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* pnp array 1:24
* Five rows of five, listed row by row. The unit XQA33 sits in the centre, so both
* groups share one centroid.
XQB11 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB12 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB13 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB14 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB15 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB21 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB22 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB23 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB24 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB25 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB31 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB32 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA33 VSS VSS ea sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB34 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB35 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB41 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB42 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB43 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB44 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB45 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB51 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB52 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB53 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB54 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB55 VSS VSS qb sky130_fd_pr__pnp_05v5_W3p40L3p40

* R0, 135 kohm, where R1/R0 = 7.4 flattens VREF (+-0.10 % from -40 to 125 C at tt)
XR0 eb qb VSS sky130_fd_pr__res_high_po_0p35 l=135

* split R1, 1.0 Mohm a side in nine 111 kohm units
* The amplifier reads 4/9 of the way up, not the middle: the highest tap tried at which the
* bandgap with 3 sigma of amplifier offset of either sign is valid 30 mV below 1.35 V at
* ss, -40 C (1.315 V; 5/11 gave 1.322 V, 3/7 1.306 V, 5/12 1.299 V and 4/11 1.272 V).
* 0p69 wide, because the tap ratio of each side is as good as a 0.25 mV offset at 0p69 and
* twice that at 0p35.
XR1A1 ea ra1 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A2 ra1 ra2 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A3 ra2 ra3 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A4 ra3 ra4 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A5 ra4 ta VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A6 ta ra6 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A7 ra6 ra7 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A8 ra7 ra8 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1A9 ra8 VSS VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B1 eb rb1 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B4 rb3 rb4 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B5 rb4 tb VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B6 tb rb6 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B7 rb6 rb7 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B8 rb7 rb8 VSS sky130_fd_pr__res_high_po_0p69 l=236
XR1B9 rb8 VSS VSS sky130_fd_pr__res_high_po_0p69 l=236

* R3, VBG = 0.500 V at tt, tap at the middle
XR3A VBG half VSS sky130_fd_pr__res_high_po_0p69 l=410
XR3B half VSS VSS sky130_fd_pr__res_high_po_0p69 l=410

* VREF low-pass, 0.5 Mohm and 10.4 pF
* 5.2 us (31 kHz) at tt and about 6.3 us at ss with its high R and C. The capacitor is large
* because a tap step moves the comparator's tail and kicks VREF through the pair's gate
* charge: on 2 pF the kick was 0.9 mV and held the decision at 0.8 mV for 5 to 6 us.
XRF half VREF VSS sky130_fd_pr__res_high_po_0p35 l=500
XCF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF8 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* filter bypass after start-up
* Charging the filter through XRF draws its current out of R3, which kept VBG outside 1 %
* for 9 to 16 us after a fast ramp. A switch shorts XRF from power-up until about 19 us
* after VALID rises. bypass falls slowly, so the switch opens gradually and leaves no step.
XMFP bypass VALID VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two l=2 rings in series off check_bias, about 60 nA into 1 pF
XMFN1 bypass check_bias bypass_mid VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMFN2 bypass_mid check_bias VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XCFP bypass VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMFS half bypass VREF VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* amplifier tail, 1.2 uA at tt
XMT tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* input pair, four w=50 l=2.5 fingers a side, bulk on the tail
* 500 um2 a side for 0.38 mV of offset. W/L 80 a side keeps VSG at 1.04 V at ss -40 C.
XMIA1 load ta tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIB1 amp tb tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIB2 amp tb tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIA2 load ta tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIA3 load ta tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIB3 amp tb tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIB4 amp tb tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMIA4 load ta tail tail sky130_fd_pr__pfet_01v8 w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* loads, four l=2 rings a side on 161 kohm
* gm/ID 24 at tt and 0.10 V across the resistor (gm R = 2.4), which takes the rings' 0.51 mV
* of mismatch down to 0.21 mV at the input.
XMLA1 load load load_a VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLB1 amp load load_b VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLB2 amp load load_b VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLA2 load load load_a VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLA3 load load load_a VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLB3 amp load load_b VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLB4 amp load load_b VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMLA4 load load load_a VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XRLA load_a VSS VSS sky130_fd_pr__res_high_po_0p69 l=343
XRLB load_b VSS VSS sky130_fd_pr__res_high_po_0p69 l=343

* second stage into the PB diode
* Sixteen rings like the loads on a quarter of their resistor carry XMPD's current at the
* loads' density and drop, so amp rests at the same voltage as load.
XMS1 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS2 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS3 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS4 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS5 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS6 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS7 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS8 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS9 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS10 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS11 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS12 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS13 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS14 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS15 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XMS16 PB amp load_2 VSS sky130_fd_pr__nfet_01v8 w=10.715 l=2 ad=0.3844 as=5.54895 pd=2.48 ps=39.51
XRS load_2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=86

* compensation, 4.1 pF with a 120 kohm zero
* The zero sits near the pole of the pair's gates on the 0.25 Mohm taps. Crossover near
* 140 kHz with 62 to 66 deg from 1.35 to 1.98 V at tt, ss and ff, and at least 53 deg from
* -40 to 125 C at every process. At ss with 1.35 V the starved tail gives 38 kHz.
XRZ amp comp VSS sky130_fd_pr__res_high_po_0p35 l=120
XCC1 comp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC2 comp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC3 comp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC4 comp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC5 comp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* running check on the drop across R0
* The drop is dVEB (64 mV at -40 C to 109 mV at 125 C) while the pnps conduct and zero when
* they are off, whatever the tap and the offset. One ring on eb against one on qb, with the
* qb side counted three times, reads running above n kT/q ln 3 (about 0.55 dVEB).
* Equal gates can never read running, even out of the pair's input range with eb pulled
* near VDD, where the pair splits its tail evenly. The qb side also takes the short path
* to stopped, so a fast rise of the core reads stopped first.
* bias 0.11 uA, a copy of PB
XMCP check_bias PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD check_bias check_bias VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMCT check_tail check_bias VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
* l=1 rings, 2.1 mV of pair offset against 28 mV of margin at ss -40 C
XMCE sense_e eb check_tail VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XMCQ sense_q qb check_tail VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XMCLE sense_e sense_e VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLQ sense_q sense_q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOQ1 stopped sense_q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOQ2 stopped sense_q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOQ3 stopped sense_q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOE sense_n sense_e VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCND sense_n sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
XMCNO stopped sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=9.185 l=2 ad=0.0784 as=5.16135 pd=1.12 ps=36.79
* 55 fF to VDD, so that stopped rises with a fast ramp while the check has no bias yet
XCS VDD stopped sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMRP running stopped VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN running stopped VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

* start node
* Pulled up by a 45 um long PMOS stack (0.24 uA at tt while the core runs), pulled down
* once ea is up and the check reads running. l=15 and not 20, because the kit's l=20 bin
* fails its parameter check at ss -40 C.
XMU1 pull1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 pull2 VSS pull1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 start VSS pull2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN start ea start_mid VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XMSP start_mid running VSS VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79

* kicks while start is high
* 0.5 Mohm into amp (up to 3 uA) brings the second stage up, and 1 Mohm from PB (1 uA)
* gives the core and the tail current at once, so the tail is charged by the time the
* loop takes over. Both are resistor-limited: a follower straight from VDD drove VBG to 1.7 V.
XRK VDD kick VSS sky130_fd_pr__res_high_po_0p35 l=500
XMST kick start amp VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XMSK PB start pb_kick VSS sky130_fd_pr__nfet_01v8 w=5.185 l=1 ad=0.0784 as=2.88135 pd=1.12 ps=20.79
XRPK pb_kick VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000

* VALID = running and not start
* running must vouch for VALID too, since start sits low for the first microsecond of a fast
* ramp before the stack has charged it.
XMV1P startn start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV1N startn start VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMV2P validn startn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2Q validn running VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2N validn startn validn_mid VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMV2M validn_mid running VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19
XMV3P VALID validn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3N VALID validn VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.0784 as=0.94335 pd=1.12 ps=7.19

.ends sumtrip_bgr
