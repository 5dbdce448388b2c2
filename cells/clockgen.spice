* Non-overlapping clock generator. Every edge is a tap of one inverter delay line
* clocked by clk, so the gaps scale with the corner as the delays do.
* Stage delay tau is about 0.22 ns at typical, 0.66 to 1.5 times that over the corners.
* With clk rising at 0 and falling at 25 ns:
*   phi1   rises at 16 tau, falls at clk fall
*   phi1d  rises at 18 tau, falls at clk fall + 2 tau
*   phi2   rises at clk fall + 21 tau, falls at 13 tau
*   phi2d  rises at clk fall + 23 tau, falls at 15 tau
*   strobe rises at clk fall + tau, falls at clk fall + 20 tau
* Each phase is the NAND of two taps followed by the same driver, so the
* NAND and driver delays cancel out of the gaps. The boosted phases rise 0.6 to
* 1.7 ns after phi1d and phi2d and fall within 0.15 ns of them.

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

* delay line, s1 to s23 (odd taps are inverted)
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

* phase decoding, active low
Xnand_phi1 ck s16 phi1_n vdd vss clockgen_nand
Xnand_phi1d s2 s18 phi1d_n vdd vss clockgen_nand
Xnand_phi2 s21 s13 phi2_n vdd vss clockgen_nand
Xnand_phi2d s23 s15 phi2d_n vdd vss clockgen_nand
Xnand_strobe s1 s20 strobe_n vdd vss clockgen_nand

* switch drivers
Xdrive_phi1 phi1_n phi1 phi1_b vdd vss clockgen_driver
Xdrive_phi1d phi1d_n phi1d phi1d_b vdd vss clockgen_driver
Xdrive_phi2 phi2_n phi2 phi2_b vdd vss clockgen_driver
Xdrive_phi2d phi2d_n phi2d phi2d_b vdd vss clockgen_driver
Xdrive_strobe strobe_n strobe vdd vss clockgen_strobe_driver

* clock boosters, decoded 2 tau early on the falling edge since they
* take 2 tau more than the drivers
Xnand_boost1 ck s18 boost1_n vdd vss clockgen_nand
Xnand_boost2 s23 s13 boost2_n vdd vss clockgen_nand
Xboost_phi1d boost1_n phi1d_boost vcm vdd vss clockgen_booster
Xboost_phi2d boost2_n phi2d_boost vcm vdd vss clockgen_booster

cwire_ck ck vss 10f
* wire estimate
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


* Delay stage, about 0.22 ns at typical
.subckt clockgen_stage a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel: slow stage at low current
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the NMOS for equal edges
cwire_y y vss 2f
* wire estimate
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
cwire_phase phase vss 20f
* wire estimate, local trunk
cwire_phase_b phase_b vss 20f
* wire estimate, local trunk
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


* Clock booster: out swings from 0 to about vcm + vdd with the timing of the
* active-low input n. The boost capacitor's top plate is charged to vdd while out is
* low. When the phase starts, XMpass joins the top plate to out, and two stages later
* the bottom plate rises by vdd. out settles near 2 vdd Cboost / (Cboost + load), a
* little higher for the charge XMcharge adds before the bottom plate rises. With
* Cboost 3.5 times the 0.5 pF load, out lies 0.04 to 0.11 V above vcm + vdd from
* 1.62 to 1.98 V, since the high MIM corner goes with the low supply. The level is
* set by the capacitor ratio, so a load far from 0.5 pF moves it.
.subckt clockgen_booster n out vcm vdd vss
XMp_n p n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* input inverter, small
XMp_p p n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
Xdelay1 p pd1 vdd vss clockgen_stage
* two stages: XMpass turns on before the bottom plate rises
Xdelay2 pd1 pd2 vdd vss clockgen_stage
XMb1_n b1 pd2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper of about 4 into the bottom-plate driver
XMb1_p b1 pd2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMb_n bottom b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 0.4 pF through the boost capacitor in about 0.5 ns, slow enough for out to follow
XMb_p bottom b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* twice the NMOS

XCboost top bottom sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
* 1.9 pF: over three times the load and top-plate parasitics

* top plate recharge to vdd while the phase is low
XMcharge vdd charge_gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: tops up the capacitor well within the other phase
* Its gate follows the top plate while the phase is high. Gated by out, it would
* return charge to vdd whenever out lags the top plate on the rising edge.
XMcharge_up top top_gate charge_gate top sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* small: only the gate of XMcharge
XMcharge_cascode charge_gate vdd charge_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps charge_mid below vdd
XMcharge_down charge_mid down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* small: only the gate of XMcharge, and only once the bottom plate has fallen

* top plate to out
XMpass top top_gate out top sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* 16 um: 0.5 pF in about 0.3 ns
XMgate_up top_gate p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds XMpass off while the phase is low
XMgate_start top_gate n vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS from a gate at vss: turns XMpass on before the top plate rises even at 1.62 V
XMgate_down top_gate top vcm vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gated by the top plate: holds the gate at vcm, weak against XMgate_up at vdd

* pull-down, cascoded because out reaches vcm + vdd
XMcascode out vdd down_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* keeps down_mid below vdd
XMdown down_mid down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.5 pF in about 0.3 ns with the cascode
* down = NOR(p, bottom): releases at once, engages after the bottom plate falls
XMdown_na down p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pair, small
XMdown_nb down bottom vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMdown_na
XMdown_pa down_pm p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* series pair, drives the pull-down gate
XMdown_pb down bottom down_pm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* as XMdown_pa

cwire_p p vss 3f
* wire estimate
cwire_b1 b1 vss 3f
* wire estimate
cwire_bottom bottom vss 10f
* wire estimate
cwire_top top vss 10f
* wire estimate
cwire_top_gate top_gate vss 3f
* wire estimate
cwire_charge_gate charge_gate vss 2f
* wire estimate
cwire_out out vss 20f
* wire estimate, local trunk
cwire_down down vss 3f
* wire estimate
.ends clockgen_booster
