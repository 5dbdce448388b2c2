* First integrator: input sampling, DAC and OTA1 with its CMFB

* DAC unit. A reference inverter picks vrefp (select_b low) or vrefn while the plate is at
* vcm, and a transmission gate joins them while connect is high. sel moves only while
* phi2d is low, so the inverter's own edges never reach the plate.
.subckt dac_unit inner select_b connect connect_b phi1d_boost vcm vrefp vrefn vdd vss
xcap inner outer sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
* unit Cu = 80 fF, sets U = 0.8 V Cu / Ci1
xreset outer phi1d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boosted gate, 80 fF settles in well under 1 ns
xconnect_n outer connect reference vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* passes vrefn, about 1.3 kohm at 1.62 V, below the inverter's NMOS
xconnect_p outer connect_b reference vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* passes vrefp, about 1.8 kohm at 1.62 V, below the inverter's PMOS
xrefp reference select_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low threshold because vrefp leaves only 1.3 V of gate drive at 1.62 V and -40 C
xrefn reference select_b vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vrefn at 0.5 V gives a full volt of gate drive

cwire_outer outer vss 8f
* bottom-plate parasitic and wire estimate
cwire_reference reference vss 2f ; wire estimate
.ends dac_unit

* DAC connect gating. connect rises with the boosted phi2d, which resets up, so that the
* DAC's charge and Cs1's reach the summing node together, and falls with phi2d. The
* boosted phase is sensed through an NMOS whose gate is at vdd, so the logic never sees
* the boosted level. That NMOS passes only vdd less a threshold, so a skewed inverter
* reads the sensed node and a keeper restores it to vdd. With a plain NMOS the sensed
* node stopped at 0.8 V at ss, 1.62 V, -40 C, and connect never rose.
.subckt dac_connect phi2d phi2d_boost connect connect_b vdd vss
xsense phi2d_boost vdd sensed vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low threshold: about 1.1 V at 1.62 V, and beats the keeper
xread_n sensed_b sensed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low threshold and strong: the inverter trips near 0.5 V
xread_p sensed_b sensed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, long channel
xkeeper sensed sensed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, long channel: restores the sensed node to vdd, and loses to xsense
xnand_na early_b phi2d nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair
xnand_nb nand_mid sensed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as xnand_na
xnand_pa early_b phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pair
xnand_pb early_b sensed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as xnand_pa
xdrive_n connect early_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18 NMOS gates and the next inverter, about 70 fF
xdrive_p connect early_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the NMOS
xdrive_b_n connect_b connect vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 18 low-threshold PMOS gates, about 250 fF
xdrive_b_p connect_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* twice the NMOS
cwire_sensed sensed vss 1f
cwire_sensed_b sensed_b vss 10f
* wire estimate and load; with 2 fF the sensed edge pushed it 0.1 V below vss
cwire_early_b early_b vss 2f
cwire_connect connect vss 20f
cwire_connect_b connect_b vss 20f
* route across the DAC, estimate
.ends dac_connect

* Minimum inverter for the sel path
.subckt sel_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=2.16 ps=2.16
* drives one reference inverter and the next inverter
cwire_out out vss 2f ; wire estimate
.ends sel_inverter

.subckt integrator1 vinp vinn up un ota_outp ota_outn x1p x1n vcm vcmi vrefp vrefn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost ibias vdd vss

* input sampling
xinput_p vinp up phi1d phi1d_b vdd vss bootstrap_switch
xinput_n vinn un phi1d phi1d_b vdd vss bootstrap_switch
xreset_up up phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_un un phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 150 ohm into Cs1 plus the summers' u units, 1.6 pF

* Cs1, seven units per side
xcs_p1 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_p2 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_p3 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_p4 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_p5 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_p6 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_p7 sample_p up sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n1 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n2 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n3 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n4 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n5 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n6 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcs_n7 sample_n un sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

* inner plates: vcmi in phi1, summing node in phi2
xinner_p sample_p phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinner_n sample_n phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.3 pF to vcmi within the slow phi1
xtransfer_p sample_p phi2 summing_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtransfer_n sample_n phi2 summing_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* in the loop: about 100 ohm with 1.3 pF puts its pole near 1.2 GHz

* Ci1, seven units per side, from the summing node to the output plate
xci_p1 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_p2 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_p3 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_p4 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_p5 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_p6 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_p7 summing_p x1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n1 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n2 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n3 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n4 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n5 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n6 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xci_n7 summing_n x1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

* The p path feeds the OTA's inverting input, so x1p rises with vinp.
xota summing_n summing_p ota_outp ota_outn x1p x1n vcm ibias phi1 phi1_b phi2 phi2_b phi1d_boost phi2d_boost vdd vss ota1

* sel buffers
xsel_b0 sel0 sel_b0 vdd vss sel_inverter
xsel_b1 sel1 sel_b1 vdd vss sel_inverter
xsel_b2 sel2 sel_b2 vdd vss sel_inverter
xsel_b3 sel3 sel_b3 vdd vss sel_inverter
xsel_b4 sel4 sel_b4 vdd vss sel_inverter
xsel_b5 sel5 sel_b5 vdd vss sel_inverter
xsel_b6 sel6 sel_b6 vdd vss sel_inverter
xsel_b7 sel7 sel_b7 vdd vss sel_inverter
xsel_a0 sel_b0 sel_a0 vdd vss sel_inverter
xsel_a1 sel_b1 sel_a1 vdd vss sel_inverter
xsel_a2 sel_b2 sel_a2 vdd vss sel_inverter
xsel_a3 sel_b3 sel_a3 vdd vss sel_inverter
xsel_a4 sel_b4 sel_a4 vdd vss sel_inverter
xsel_a5 sel_b5 sel_a5 vdd vss sel_inverter
xsel_a6 sel_b6 sel_a6 vdd vss sel_inverter
xsel_a7 sel_b7 sel_a7 vdd vss sel_inverter

xconnect phi2d phi2d_boost connect connect_b vdd vss dac_connect

* DAC, positive side: a selected unit takes vrefp
xdac_p0 sample_p sel_b0 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p1 sample_p sel_b1 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p2 sample_p sel_b2 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p3 sample_p sel_b3 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p4 sample_p sel_b4 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p5 sample_p sel_b5 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p6 sample_p sel_b6 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p7 sample_p sel_b7 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_p8 sample_p vss connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit

* DAC, negative side: a selected unit takes vrefn
xdac_n0 sample_n sel_a0 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n1 sample_n sel_a1 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n2 sample_n sel_a2 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n3 sample_n sel_a3 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n4 sample_n sel_a4 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n5 sample_n sel_a5 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n6 sample_n sel_a6 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n7 sample_n sel_a7 connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
xdac_n8 sample_n vdd connect connect_b phi1d_boost vcm vrefp vrefn vdd vss dac_unit
* The fixed unit takes the same sense as a selected one, so k selected units give 2k - 7 units of U.

cwire_up up vss 30f
cwire_un un vss 30f
* input route to the summers, estimate
cwire_sample_p sample_p vss 15f
cwire_sample_n sample_n vss 15f
cwire_summing_p summing_p vss 10f
cwire_summing_n summing_n vss 10f
cwire_x1p x1p vss 20f
cwire_x1n x1n vss 20f
cwire_outp ota_outp vss 5f
cwire_outn ota_outn vss 5f
* plates and OTA outputs, estimate
.ends integrator1
