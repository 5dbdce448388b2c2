* Second-integrator OTA: ota1 scaled down, integrating in phi1

.subckt ota2 inp inn outp outn sensep sensen vcm ibias phi1 phi1_b phi2 phi2_b phi1d_boost phi2d_boost vdd vss

* reference diode, one 10 uA unit, sunk by the bias block
xreference ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; half the ota1 unit, same density
xreference_hold ibias vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 500 fF holds the PMOS gates to vdd against the CMFB swaps

* cascode gate bias
xcascode_feed cascode_gate ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; one unit
xcascode_shift cascode_gate cascode_diode vss sky130_fd_pr__res_high_po_0p35 l=24 ; 22 kohm, the same 0.22 V step as ota1
xcascode_diode cascode_diode cascode_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; density of the cascodes

* input stage, 40 uA tail
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.5 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54 ; four units
xinput_p fold_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; about the ota1 density, 16 fF of gate against Ci2 = 100 fF
xinput_n fold_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matched to xinput_p

* fold: NMOS sinks, NMOS cascodes, PMOS loads
xsink_p fold_p first_cm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 30 uA, ota1 density
xsink_n fold_n first_cm vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; matched to xsink_p
xcascode_p first_p cascode_gate fold_p vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; ota1 density
xcascode_n first_n cascode_gate fold_n vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; matched to xcascode_p
xfold_p first_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; one unit
xfold_n first_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; one unit

* first-stage common mode, as in ota1
xsplit_p first_p first_cm vss sky130_fd_pr__res_high_po_0p35 l=400 ; 370 kohm, scaled with the lower current
xsplit_n first_n first_cm vss sky130_fd_pr__res_high_po_0p35 l=400 ; matched to xsplit_p
xsplit_bypass_p first_p first_cm sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; 10 fF, removes the sink-gate pole from the local loop
xsplit_bypass_n first_n first_cm sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matched

* second stage, 200 uA a side
xdriver_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=11.6 l=0.3 nf=4 ad=1.682 as=2.523 pd=12.76 ps=19.14 ; gm 2 mS puts the second pole past 2.5 times the crossover into 1 pF
xdriver_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=11.6 l=0.3 nf=4 ad=1.682 as=2.523 pd=12.76 ps=19.14 ; matched to xdriver_p
xload_p outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36.4 l=0.5 nf=13 ad=5.684 as=5.684 pd=43.26 ps=43.26 ; thirteen units
xload_n outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36.4 l=0.5 nf=13 ad=5.684 as=5.684 pd=43.26 ps=43.26 ; thirteen units
xcontrol_p outp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.6 l=0.5 nf=7 ad=3.248 as=3.248 pd=24.72 ps=24.72 ; seven units under CMFB control
xcontrol_n outn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.6 l=0.5 nf=7 ad=3.248 as=3.248 pd=24.72 ps=24.72 ; seven units under CMFB control

* compensation
xzero_p outp miller_p vss sky130_fd_pr__res_high_po_1p41 l=7 ; 1.8 kohm, zero above the crossover
xzero_n outn miller_n vss sky130_fd_pr__res_high_po_1p41 l=7 ; matched
xmiller_p miller_p first_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, 80 MHz loop crossover at ss_hot
xmiller_n miller_n first_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF

* switched-capacitor CMFB, refreshed in phi1 while the amplifier integrates, joined in phi2
xsense_p sensep cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF, feedback factor 0.5 against the control gates
xsense_n sensen cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF
xswap_p swap_out_p swap_gate_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF
xswap_n swap_out_n swap_gate_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF
xrefresh_out_p swap_out_p phi1d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 kohm into 50 fF
xrefresh_out_n swap_out_n phi1d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xrefresh_gate_p swap_gate_p phi1d_boost ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xrefresh_gate_n swap_gate_n phi1d_boost ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_out_p swap_out_p phi2d_boost sensep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_out_n swap_out_n phi2d_boost sensen vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_gate_p swap_gate_p phi2d_boost cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_gate_n swap_gate_n phi2d_boost cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

cwire_tail tail vss 3f ; wire estimate
cwire_fold_p fold_p vss 3f ; wire estimate
cwire_fold_n fold_n vss 3f ; wire estimate
cwire_first_p first_p vss 3f ; wire estimate
cwire_first_n first_n vss 3f ; wire estimate
cwire_first_cm first_cm vss 2f ; wire estimate
cwire_outp outp vss 8f ; wire estimate
cwire_outn outn vss 8f ; wire estimate
cwire_cmfb cmfb vss 3f ; wire estimate
.ends ota2
