* sumtrip analog top: the six blocks joined, test-pin pull-downs and estimated wire loads

.subckt sumtrip_ana VDD VSS RESETB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM TCK SAR4 SAR3 SAR2 SAR1 SAR0
+ PRESET OK

* blocks
Xbgr VDD VSS VBG VREF PB VALID sumtrip_bgr
Xbias VDD VSS PB PBC IDG sumtrip_bias
Xdiv VDD VSS VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SAR4 SAR3 SAR2 SAR1 SAR0 TM sumtrip_div
Xcmp VDD VSS VTAP VREF PBC PRESET TM OK ITC sumtrip_cmp
Xrdy VDD VSS ITC VALID RESETB RDY sumtrip_rdy
Xdgl VDD VSS OK RDY IDG RESETB sumtrip_dgl

* test-pin pull-downs, about 0.5 Mohm each
* A floating TM must read as normal mode, and 1.8 V across each costs only 3.6 uA while TM is up.
XRtm TM VSS VSS sky130_fd_pr__res_high_po_0p35 l=550
XRtck TCK VSS VSS sky130_fd_pr__res_high_po_0p35 l=550

* estimated wire loads between the blocks
* Routes of about 100 um at 0.1 fF/um on met1 and met2, a little more on the long analog
* nets that cross the macro (VREF, VTAP, PB, PBC). No layout joins the blocks yet; the wiring
* inside the drawn comparator, bias generator and ready detector comes from their extraction.
Cw_vref VREF VSS 20f
Cw_vtap VTAP VSS 20f
Cw_pb PB VSS 15f
Cw_pbc PBC VSS 15f
Cw_idg IDG VSS 10f
Cw_itc ITC VSS 10f
Cw_rdy RDY VSS 10f
Cw_ok OK VSS 10f
Cw_resetb RESETB VSS 20f

.ends sumtrip_ana
