* Non-overlapping clock generator. Every edge is a tap of one inverter delay line
* clocked by clk, so the gaps scale with the corner as the delays do.
* Stage delay tau is about 0.22 ns at typical, 0.62 to 1.7 times that over the corners.
* With clk rising at 0 and falling at 25 ns:
*   phi1   rises at 18 tau, falls at clk fall
*   phi1d  rises at 20 tau, falls at clk fall + 2 tau
*   phi2   rises at clk fall + 23 tau, falls at 15 tau
*   phi2d  rises at clk fall + 25 tau, falls at 17 tau
*   strobe rises at clk fall + tau, falls at clk fall + 20 tau
* Each phase is the NAND of two taps followed by the same driver, so the
* NAND and driver delays cancel out of the gaps. The boosted phases cross vdd/2
* 0.25 to 0.55 ns after phi1d and phi2d and reach their level within 3 ns.
* phi2d_boost falls within 0.15 ns after phi2d, phi1d_boost within 0.15 ns of phi1d.

.subckt clockgen clk vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi1d_boost phi2d_boost strobe vdd vss

* input buffer
XMin_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* small: light load on the 50 ohm bench line
XMin_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* twice the NMOS for equal edges
XMck_n ck clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the first stage and two NAND inputs
XMck_p ck clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=2
+ ad=0.4872 as=0.9744 pd=3.94 ps=7.88
* twice the NMOS for equal edges

* delay line, s1 to s25 (odd taps are inverted)
Xs1 ck s1 vdd vss clockgen_stage
Xs2 s1 s2 vdd vss clockgen_stage
Xs3 s2 s3 vdd vss clockgen_stage
Xs4 s3 s4 vdd vss clockgen_stage
Xs5 s4 s5 vdd vss clockgen_stage
Xs6 s5 s6 vdd vss clockgen_stage
Xs7 s6 s7 vdd vss clockgen_stage
Xs8 s7 s8 vdd vss clockgen_stage
Xs9 s8 s9 vdd vss clockgen_stage
Xs10 s9 s10 vdd vss clockgen_stage
Xs11 s10 s11 vdd vss clockgen_stage
Xs12 s11 s12 vdd vss clockgen_stage
Xs13 s12 s13 vdd vss clockgen_stage
Xs14 s13 s14 vdd vss clockgen_stage
Xs15 s14 s15 vdd vss clockgen_stage
Xs16 s15 s16 vdd vss clockgen_stage
Xs17 s16 s17 vdd vss clockgen_stage
Xs18 s17 s18 vdd vss clockgen_stage
Xs19 s18 s19 vdd vss clockgen_stage
Xs20 s19 s20 vdd vss clockgen_stage
Xs21 s20 s21 vdd vss clockgen_stage
Xs22 s21 s22 vdd vss clockgen_stage
Xs23 s22 s23 vdd vss clockgen_stage
Xs24 s23 s24 vdd vss clockgen_stage
Xs25 s24 s25 vdd vss clockgen_stage
* s24 and s25 widen g1 for the comparators' gated clock at the fast corner. phi2 keeps
* its width, and phi1 gives up the two stages.

* phase decoding, active low
Xnand_phi1 ck s18 phi1_n vdd vss clockgen_nand
Xnand_phi1d s2 s20 phi1d_n vdd vss clockgen_nand
Xnand_phi2 s23 s15 phi2_n vdd vss clockgen_nand
Xnand_phi2d s25 s17 phi2d_n vdd vss clockgen_nand
Xnand_strobe s1 s20 strobe_n vdd vss clockgen_nand

* switch drivers
Xdrive_phi1 phi1_n phi1 phi1_b vdd vss clockgen_driver
Xdrive_phi1d phi1d_n phi1d phi1d_b vdd vss clockgen_driver
Xdrive_phi2 phi2_n phi2 phi2_b vdd vss clockgen_driver
Xdrive_phi2d phi2d_n phi2d phi2d_b vdd vss clockgen_driver
Xdrive_strobe strobe_n strobe vdd vss clockgen_strobe_driver

* clock boosters, decoded early on the falling edge since they take about
* 2 tau more than the drivers to fall: phi2d_boost 2 tau early, and phi1d_boost
* from ck delayed by two inverters. Decoded from ck itself, phi1d_boost left its
* level 0.5 ns before phi1d fell at ss; decoded a stage later, it fell 0.3 to 0.7 ns
* after phi1d and the quantizer's outer trips moved out by up to 52 mV at tt.
Xck_late1 ck ck_late1 vdd vss clockgen_gate_inverter
Xck_late2 ck_late1 ck_late vdd vss clockgen_gate_inverter
Xnand_boost1 ck_late s20 boost1_n vdd vss clockgen_nand
Xnand_boost2 s25 s15 waiting boost2_n vdd vss clockgen_aoi
Xboost_phi1d boost1_n phi1d_boost lift_level vdd vss clockgen_booster
Xboost_phi2d boost2_n phi2d_boost lift_level vdd vss clockgen_booster

* Power-up hold of phi2d_boost. waiting comes up with vdd and the first clock clears it.
* Until then phi2d_boost is held on, at about vdd since lift_level is still low, so the
* bottom plates it resets do not float while the supply ramps.
XMwait_n1 waiting waiting_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak latch, long channels
XMwait_p1 waiting waiting_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwait_n2 waiting_b waiting vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwait_p2 waiting_b waiting vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCwait_up vdd waiting sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* 50 fF to vdd and to vss set the latch's state as the supply rises
XCwait_down waiting_b vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XMwait_clear waiting ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* overpowers the latch on the first clock

* Soft start of the boost. The boosters lift their bottom plates to lift_level, which
* charges slowly from vcm after power-up, so the first boosted clocks stay near vdd while
* the integrators' outputs are still far below vcm. Once lift_level passes the detector's
* trip, XMlift_bypass ties it to vcm for the rest of the run.
XMlift_slow vcm vdd lift_level vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel, a few clocks into Clift at ss. With L=4 and L=2 the lifts drained it as
* fast as it charged, and it stopped at 0.44 and 0.53 V at ss, 1.62 V, -40 C.
XClift lift_level vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* 1.8 pF reservoir, each lift takes about 0.1 pC from it
XMdetect_n lift_high_b lift_level vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* low threshold, strong against a weak load: trips well below vcm
XMdetect_p lift_high_b lift_level vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, long channel, under a microamp with lift_level at vcm
XMlift_bypass lift_level lift_high_b vcm vcm sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* as the boosters' XMbottom_in, recharges lift_level within each phase
cwire_lift_high_b lift_high_b vss 5f
* wire estimate

cwire_ck ck vss 10f
* wire estimate
XCdamp_s1 s1 vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1 MF=1
* 3.1 fF, 2.4 to 3.8 fF over the corners. ck's fast edges reach s1 through the first stage's
* gate, vdd + 0.093 V at ff_cold without it and vdd + 0.082 V with it.
cwire_clk_b clk_b vss 2f
* wire estimate
cwire_phi1_n phi1_n vss 5f
* wire estimate
cwire_phi1d_n phi1d_n vss 5f
* wire estimate
cwire_phi2_n phi2_n vss 5f
* wire estimate
cwire_phi2d_n phi2d_n vss 5f
* wire estimate
cwire_boost1_n boost1_n vss 3f
* wire estimate
cwire_boost2_n boost2_n vss 3f
* wire estimate
cwire_strobe_n strobe_n vss 3f
* wire estimate

.ends clockgen


* Delay stage, about 0.22 ns at typical. The input devices are short, and the delay comes
* from long devices in series whose gates sit at the rails. A long-channel inverter had
* so much gate-to-drain capacitance that each stage's edge pushed the previous node 0.14
* to 0.19 V beyond the rails.
.subckt clockgen_stage a y vdd vss
XMn y a n_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, little charge back onto a
XMn_starve n_source vdd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel: slow stage at low current
XMp y a p_source vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the NMOS for equal edges
XMp_starve p_source vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel, as XMn_starve
cwire_y y vss 4.5f
* wire estimate and delay trim
cwire_n_source n_source vss 1f
cwire_p_source p_source vss 1f
* junctions and wire; without them the input's edge lifted p_source 0.1 V above vdd
.ends clockgen_stage


* Two-input NAND for the phase decoding
.subckt clockgen_nand a b y vdd vss
XMna y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair, two of them match one driver input
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMna
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pair, equal rise and fall with XMna
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMpa
.ends clockgen_nand


* Phase driver. n is the active-low phase. phase takes three inversions and
* phase_b two, so phase_b leads by one small inverter.
.subckt clockgen_driver n phase phase_b vdd vss
XMn1 p1 n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* first of a taper of about 4
XMp1 p1 n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMn2 p2 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16
* taper of about 3
XMp2 p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
* twice the NMOS
XMn3 phase p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* about 0.5 pF of switch gates and drivers in 0.2 ns
XMp3 phase p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* twice the NMOS
XMn2b q2 n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16
* complement path, taper of about 3
XMp2b q2 n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
* twice the NMOS
XMn3b phase_b q2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* as XMn3
XMp3b phase_b q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* as XMp3
cwire_p1 p1 vss 2f
* wire estimate
cwire_p2 p2 vss 5f
* wire estimate
cwire_q2 q2 vss 5f
* wire estimate
cwire_phase phase vss 40f
* wire estimate, trunk across the integrators and the quantizer. With 20 fF and
* few gates on it, the last stage's input edge pushed phi2d 0.1 V above vdd.
cwire_phase_b phase_b vss 40f
* as cwire_phase
.ends clockgen_driver


* Strobe driver for seven comparator clocks, about 0.15 pF
.subckt clockgen_strobe_driver n strobe vdd vss
XMn1 p1 n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* first of a taper of about 3
XMp1 p1 n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMn2 p2 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* delay only, keeps the inversion count
XMp2 p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMn3 strobe p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16
* 0.15 pF in about 0.2 ns
XMp3 strobe p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
* twice the NMOS
cwire_p1 p1 vss 2f
* wire estimate
cwire_p2 p2 vss 2f
* wire estimate
cwire_strobe strobe vss 15f
* wire estimate, to seven comparators
.ends clockgen_strobe_driver


* Clock booster, bootstrapped from vcm. While the phase is low, the boost capacitor
* charges to vdd with its bottom plate at vss and out at vss. When the phase starts,
* XMpass joins the top plate to out while XMbottom_low still holds the bottom plate, so
* out first takes r vdd, and a few gate delays later the bottom plate rises to vcm. out
* settles at r (vcm + vdd), r = Cboost / (Cboost + load + top-plate parasitics).
* At the end of the phase XMpass and the bottom plate's path to vcm open first, then the
* bottom plate falls, and only then is out pulled down. So vcm never sees a path to vss,
* and no gate sees more than vdd across it.
* Edges after n, in inverter delays:
*   rising:  down off 2, pass on 5, bottom_low off 14, lift on 17
*   falling: pass and lift off 1, bottom_low on 6, down on 10
.subckt clockgen_booster n out vcm vdd vss
Xa1 n a1 vdd vss clockgen_gate_inverter
* a1 is the phase, a2 to a16 its delayed copies
Xa2 a1 a2 vdd vss clockgen_gate_inverter
Xa3 a2 a3 vdd vss clockgen_gate_inverter
Xa4 a3 a4 vdd vss clockgen_gate_inverter
Xa5 a4 a5 vdd vss clockgen_gate_inverter
Xa6 a5 a6 vdd vss clockgen_gate_inverter
Xa7 a6 a7 vdd vss clockgen_gate_inverter
Xa8 a7 a8 vdd vss clockgen_gate_inverter
Xa9 a8 a9 vdd vss clockgen_gate_inverter
Xa10 a9 a10 vdd vss clockgen_gate_inverter
Xa11 a10 a11 vdd vss clockgen_gate_inverter
Xa12 a11 a12 vdd vss clockgen_gate_inverter
Xa13 a12 a13 vdd vss clockgen_gate_inverter
Xa14 a13 a14 vdd vss clockgen_gate_inverter
Xa15 a14 a15 vdd vss clockgen_gate_inverter
Xa16 a15 a16 vdd vss clockgen_gate_inverter

* out pull-down: down = NOR(a1, a9)
Xdown a1 a9 down vdd vss clockgen_booster_nor
XMcascode out vdd down_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* cascode, since out reaches r (vcm + vdd)
XMdown down_mid down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* the load in about 0.1 ns with the cascode

* top plate to out: pass = NOR(n, a4)
Xpass n a4 pass vdd vss clockgen_booster_nor
XMpass top top_gate out top sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* 4 um: shares the charge with the load in about 0.2 ns
XMgate_up top_gate pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds XMpass off while the phase is low
XMgate_start top_gate pass bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* joins the pass gate to the bottom plate, which it follows up to vcm, or to vdd less a
* threshold

XCboost top bottom sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1
* 1.6 pF, about 17 times the real load: 42 um of switch gates on phi1d_boost and
* 40 um on phi2d_boost at about 1.05 fF/um, this cell's out node and top-plate
* parasitics, about 95 fF in all. r is then about 0.94, inside the window of 0.92
* (1.1 V switched at ss, 1.62 V, -40 C) to 0.96 (0.7 V at ff, 1.98 V).

* top plate recharge to vdd while the phase is low
XMcharge vdd a1 charge top sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* Off for the whole phase, so that the level does not depend on how long out takes to
* share the charge.
XMcharge_out charge out top top sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* gated by out, off while the top plate is above vdd

* bottom plate to vss: bottom_low = NAND(a5, a13)
Xbottom_low a5 a13 bottom_low vdd vss clockgen_nand
XMbottom_low bottom bottom_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* 16 um: the bottom plate carries the load's charge when XMpass turns on, and 2 um let
* it fall to -0.6 V

* bottom plate to vcm: lift = NOR(n, a16)
Xlift n a16 lift vdd vss clockgen_booster_nor
Xlift_b lift lift_b vdd vss clockgen_gate_inverter
XMbottom_start vcm lift bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: lifts the bottom plate in about 0.4 ns, up to vdd less a threshold
XMbottom_in bottom lift_b vcm vcm sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* Finishes the lift to vcm, where XMbottom_start stops near 0.6 V at ss, 1.62 V, -40 C.
* Its well sits at vcm, so it needs no boosted gate; 2 um took over 3 ns there.

cwire_top top vss 10f
* wire estimate
cwire_bottom bottom vss 30f
* bottom-plate parasitic and wire estimate
cwire_top_gate top_gate vss 3f
* wire estimate
cwire_out out vss 20f
* wire estimate, local trunk
.ends clockgen_booster


* Small inverter for the booster's sequencing
.subckt clockgen_gate_inverter a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the NMOS
cwire_y y vss 3f
* wire estimate; with 1 fF the output overshot the rails by 0.15 V
.ends clockgen_gate_inverter


* Two-input NOR for the booster's sequencing
.subckt clockgen_booster_nor a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* parallel pair, small so that the inputs' inverters see little Miller charge
XMnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* as XMna
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair, four times the NMOS
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XMpa
cwire_y y vss 2f
* wire estimate
.ends clockgen_booster_nor


* AND-OR-invert, y = not (a b + c), for the phase decoding with a hold
.subckt clockgen_aoi a b c y vdd vss
XMna y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair, as in clockgen_nand
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc y c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold input, no timing
XMpa top a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pair, as in clockgen_nand
XMpb top b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc y c top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* wide, so the series device barely slows the phase's end
cwire_top top vss 1f
* wire estimate
.ends clockgen_aoi
