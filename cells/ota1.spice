* First-integrator OTA: folded PMOS input, Miller second stage, switched-capacitor CMFB

.subckt ota1 inp inn outp outn sensep sensen vcm ibias phi1 phi1_b phi2 phi2_b phi1d_boost phi2d_boost vdd vss

* reference diode, one 20 uA unit, sunk by the bias block
* Every PMOS current source is a whole number of these 5.6/0.5 units. Plain pfet_01v8
* needs over 1.1 V of gate drive at L >= 0.35, so all PMOS are the low-threshold device.
xreference ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; 0.23 V overdrive at 20 uA
xreference_hold ibias vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF holds the PMOS gates to vdd against the CMFB swaps

* cascode gate bias
xcascode_feed cascode_gate ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; one unit
xcascode_shift cascode_gate cascode_diode vss sky130_fd_pr__res_high_po_0p35 l=12 ; 11 kohm, 0.23 V above a gate-source drop sets the fold nodes near 0.25 V
xcascode_diode cascode_diode cascode_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; density of the cascodes

* input stage, 200 uA tail
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=10 ad=8.12 as=9.744 pd=58.9 ps=70.68 ; ten units
xinput_p fold_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 ; gm 1.4 mS at 110 uA, 80 fF of gate against 1.9 pF at the summing node
xinput_n fold_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 ; matched to xinput_p
* The pair's wells sit at vdd. Its drains fold to about 0.25 V, which keeps the pair saturated
* with the gates at vcmi. An NMOS load at a gate-source drop would push it into triode.

* fold: NMOS sinks, NMOS cascodes, PMOS loads
xsink_p fold_p first_cm vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; 175 uA, 0.15 V overdrive
xsink_n fold_n first_cm vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; matched to xsink_p
xcascode_p first_p cascode_gate fold_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; gm 0.9 mS keeps the fold pole near 2 GHz
xcascode_n first_n cascode_gate fold_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; matched to xcascode_p
xfold_p first_p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.5 nf=3 ad=3.248 as=3.248 pd=23.56 ps=23.56 ; three units
xfold_n first_n ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.5 nf=3 ad=3.248 as=3.248 pd=23.56 ps=23.56 ; three units

* first-stage common mode
* The sinks take their gates from the midpoint of the first-stage outputs, so they are diodes
* for the common mode and current sources for the signal. The first-stage outputs then sit
* one sink gate-source drop up, and the drivers below mirror the sinks.
xsplit_p first_p first_cm vss sky130_fd_pr__res_high_po_0p35 l=200 ; 190 kohm, about the cascoded output resistance
xsplit_n first_n first_cm vss sky130_fd_pr__res_high_po_0p35 l=200 ; matched to xsplit_p
xsplit_bypass_p first_p first_cm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; 20 fF, removes the sink-gate pole from the local loop
xsplit_bypass_n first_n first_cm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; matched

* second stage, 450 uA a side
xdriver_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 ; gm 4.7 mS, ratio to the sinks trimmed for their lower drain voltage
xdriver_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 ; matched to xdriver_p
xload_p outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=78.4 l=0.5 nf=14 ad=11.37 as=12.99 pd=82.46 ps=94.24 ; fourteen units, 0.23 V overdrive leaves 0.35 V of swing at 1.62 V
xload_n outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=78.4 l=0.5 nf=14 ad=11.37 as=12.99 pd=82.46 ps=94.24 ; fourteen units
xcontrol_p outp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.6 l=0.5 nf=6 ad=4.872 as=6.496 pd=35.34 ps=47.12 ; six units under CMFB control
xcontrol_n outn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.6 l=0.5 nf=6 ad=4.872 as=6.496 pd=35.34 ps=47.12 ; six units under CMFB control

* compensation, both phases
* Sized for phi1 (feedback factor 0.85 into the summers' 1 pF), which is the harder case. The
* zero sits above the phi1 crossover and buys back the phase of the second pole.
xzero_p outp miller_p vss sky130_fd_pr__res_high_po_5p73 l=16 ; 980 ohm against 1/gm 210 ohm
xzero_n outn miller_n vss sky130_fd_pr__res_high_po_5p73 l=16 ; matched
xmiller_p miller_p first_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF, phi2 crossover near 200 MHz at ss_hot
xmiller_n miller_n first_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF

* switched-capacitor CMFB
* The sense capacitors hang on the integrating capacitors' plates, not on outp/outn, so a
* probe between the two breaks the common-mode loop too. The swap capacitors refresh between
* vcm and ibias (the nominal control level) in phi2, while the amplifier integrates, and join
* the sense capacitors in phi1. Both plates of each swap capacitor sit at 0.7 V or more, so all
* four switches take boosted gates.
xsense_p sensep cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, feedback factor 0.5 against the control gates
xsense_n sensen cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF
xswap_p swap_out_p swap_gate_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, settles the common mode within a few clocks
xswap_n swap_out_n swap_gate_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF
xrefresh_out_p swap_out_p phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 kohm into 100 fF
xrefresh_out_n swap_out_n phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xrefresh_gate_p swap_gate_p phi2d_boost ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xrefresh_gate_n swap_gate_n phi2d_boost ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_out_p swap_out_p phi1d_boost sensep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_out_n swap_out_n phi1d_boost sensen vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_gate_p swap_gate_p phi1d_boost cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xjoin_gate_n swap_gate_n phi1d_boost cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
.ends ota1
