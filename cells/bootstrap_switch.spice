* Bootstrapped NMOS sampling switch. The gate sits at in + vdd while phi is high
* and at vss while phi is low. phi is phi1d, so the switch opens after the inner plates.

.subckt bootstrap_switch in out phi phi_b vdd vss

* sampling switch
XMswitch in gate out vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4
+ ad=1.45 as=2.175 pd=11.16 ps=16.74
* 10 um: under 200 ohm at in = 1.4 V in ss cold, 1.6 pF load

* boot capacitor, charged to vdd while phi is low
XCboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* 390 fF: about 10 times the gate node, so the gate reaches about in + 0.9 vdd

* precharge while phi is low
XMcharge vdd gate boot_top boot_top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: recharges the boot capacitor well within one phase
XMbottom_low boot_bottom phi_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: sinks the precharge current
XMbottom_hold boot_bottom hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* Holds the bottom plate at vss for five gate delays after phi rises, while the top
* plate shares its charge with the gate. Left floating then, the bottom plate followed
* the top plate down to -0.4 V and overstressed XMtop_start and XMtop_off.
XMhold1_n hold1 phi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold is phi delayed and inverted, minimum inverters
XMhold1_p hold1 phi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhold2_n hold2 hold1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold2_p hold2 hold1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhold3_n hold3 hold2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold3_p hold3 hold2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhold4_n hold4 hold3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold4_p hold4 hold3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhold5_n hold hold4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold5_p hold hold4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bootstrap while phi is high
XMtop boot_top top_gate gate boot_top sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* 4 um: lifts the switch gate in about 0.3 ns
XMbottom_in in gate boot_bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: the bottom plate only carries parasitic charge

* gate of XMtop: to the bottom plate while phi is high, to vdd while low
XMtop_start top_gate phi boot_bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: starts the bootstrap before the gate rises
XMtop_hold top_gate gate boot_bottom vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak: holds the gate when in is too high for XMtop_start, loses to XMtop_off
XMtop_off top_gate phi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: turns XMtop off while phi is low

* turn-off path, cascoded because the gate reaches in + vdd
XMcascode gate vdd off_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* 4 um: keeps off_mid below vdd
XMoff off_mid hold1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* Turns on one gate delay after phi falls, so the bottom plate has fallen and XMtop is off
* first. Driven from phi_b, it dragged the top plate down through XMtop, and the bottom
* plate with it to -0.16 V.
.ends bootstrap_switch
