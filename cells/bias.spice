* Bias distribution: cascode NMOS mirrors from the bench current, and vcmi

.subckt bias ibias vcmi iota1 iota2 vdd vss

* input diode, self-biased cascode
* The bench current drops about 0.24 V across xrcascode, which holds the bottom devices
* out of triode with the cascode gates on the same input node. No loop, so no start-up.
xrcascode ibias bottom vss sky130_fd_pr__res_high_po_0p69 l=25 ; 12 kohm at 20 uA
xcascode0 bottom ibias source0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same density as the output cascodes
xdiode0 source0 bottom vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; long for matching, 10 uA a finger

* OTA1 reference, 20 uA
xmirror1 source1 bottom vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; copy of xdiode0
xcascode1 iota1 ibias source1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; holds the output near 0.8 V at ss, 1.62 V

* OTA2 reference, 10 uA
xmirror2 source2 bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; two 1 um fingers, one 2 um finger runs 7% high
xcascode2 iota2 ibias source2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; half of xcascode1

* vcmi: 60 uA into 5 kohm
xmirror3 source3 bottom vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; copy of xdiode0
xcascode3 pdiode ibias source3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same as xcascode1
xpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; low threshold for headroom at 1.62 V
xpsource vcmi pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; three times xpdiode
xrvcmi vcmi vss vss sky130_fd_pr__res_high_po_1p41 l=23 ; 5 kohm, vcmi follows the resistor corner

* vcmi decoupling, 3 pF
* The integrators' inner plates switch onto vcmi every phase. With 5 kohm the level
* recovers in about 15 ns, and the capacitor holds each kick to a few millivolts.
xdecouple1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; 750 fF unit
xdecouple2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; 750 fF unit
xdecouple3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; 750 fF unit
xdecouple4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; 750 fF unit

cwire_ibias ibias vss 10f ; wire estimate
cwire_bottom bottom vss 10f ; wire estimate
cwire_pdiode pdiode vss 5f ; wire estimate
cwire_iota1 iota1 vss 20f ; wire estimate, route to integrator1
cwire_iota2 iota2 vss 20f ; wire estimate, route to integrator2
.ends bias
