* Seven-comparator flash quantizer with one passive summing network per comparator

.subckt quantizer up un x1p x1n x2p x2n vcm vrefp vrefn
+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd vss

* Each network switches its own bottom plates, so that when the bottom plates float in
* the decision, one comparator's kickback cannot reach another comparator through them.

cwire_up up vss 15f ; wire estimate, runs past all seven networks
cwire_un un vss 15f ; wire estimate
cwire_x1p x1p vss 15f ; wire estimate
cwire_x1n x1n vss 15f ; wire estimate
cwire_x2p x2p vss 15f ; wire estimate
cwire_x2n x2n vss 15f ; wire estimate

* The u samplers have a bootstrapped gate a side. It falls at the strobe, after phi1 has
* opened Cs1's bottom plate, and the comparators decide only once both gates are down, so
* that no bottom-plate switch lets go while they integrate. Released with phi1d, the gates
* came down 0.3 ns after the strobe at ff_cold, and the decision left g1.
xstrobe_b_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives xrelease_pb
xstrobe_b_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS
xrelease_na release_b phi1d release_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
xrelease_nb release_mid strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same
xrelease_pa release_b phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pair
xrelease_pb release_b strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; the release edge, about 20 fF of bootstrap logic
cwire_strobe_b strobe_b vss 3f ; wire estimate
cwire_release_mid release_mid vss 2f ; wire estimate
cwire_release_b release_b vss 6f ; wire estimate, to both bootstraps
xbootstrap_p up gate_up phi1d release_b gate_low_p vdd vss quantizer_bootstrap
xbootstrap_n un gate_un phi1d release_b gate_low_n vdd vss quantizer_bootstrap
xstrobe strobe gate_low_p gate_low_n decide vdd vss quantizer_strobe

* Each network holds 3 threshold units per side. For comparator c, j = c - 3 of them
* swing between the references (vrefp to vrefn on the positive side for j > 0, the
* opposite on the negative side) and the other 3 - |j| sit at vss, so every network
* has the same total capacitance and the same attenuation.
* Each switched node is an inverter from vrefp to vrefn, so that it is driven through
* the decision. Released at phi1d's fall, the switches' charge landed on the comparator
* inputs while they integrated and moved the outer trips by several mV.
* The threshold nodes take their trial levels only once every bottom plate is driven in
* phi1, and return in phi2 while the top plates are reset. Switched at phi2d's fall, when
* the bottom plates float, they lifted one top plate of an outer network 0.36 V over vdd,
* where it leaked, and the outer trips moved inward by 32 mV at ss_hot.
* The comparators' kickback pulls every top plate down by 0.3 to 0.6 V as they decide.
* Held by a PMOS at vrefp on one side and an NMOS at vrefn on the other, the threshold
* nodes gave way unequally, which moved the trips inward by the square of their distance
* from zero, 31 mV for the outer ones at tt. The nodes driven in the trial are therefore
* released at phi1d's fall and float like the bottom plates while the comparators decide.
* A dummy of half the released device takes back its channel charge.
xtrial phi1d_boost phi2d trial trial_b vdd vss quantizer_trial
xtake trial phi1d take take_b vdd vss quantizer_take
* The NMOS dummies turn on after their switches turn off, or they take no charge back.
xuntake take untake vdd vss quantizer_inverter
cwire_untake untake vss 10f ; wire estimate, to six dummies

* comparator 0, trip at y = -6U
xsummer0 up un x1p x1n x2p x2n vcm threshold_p0 threshold_p0 threshold_p0 threshold_n0 threshold_n0 threshold_n0
+ top_p0 top_n0 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p0 threshold_p0 take_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold, released at phi1d's fall
xdummy_p0 threshold_p0 take threshold_p0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xrefp, takes back its channel charge
xrefn_p0 threshold_p0 trial_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n0 threshold_n0 trial vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold
xrefn_n0 threshold_n0 take vrefn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice its dummy, released at phi1d's fall
xdummy_n0 threshold_n0 untake threshold_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of xrefn, takes back its channel charge
xhold_threshold_p0 threshold_p0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xhold_threshold_n0 threshold_n0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xcomparator0 top_p0 top_n0 decide therm0 therm_b0 vdd vss comparator

* comparator 1, trip at y = -4U
xsummer1 up un x1p x1n x2p x2n vcm threshold_p1 threshold_p1 vss threshold_n1 threshold_n1 vss
+ top_p1 top_n1 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p1 threshold_p1 take_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold, released at phi1d's fall
xdummy_p1 threshold_p1 take threshold_p1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xrefp, takes back its channel charge
xrefn_p1 threshold_p1 trial_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n1 threshold_n1 trial vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold
xrefn_n1 threshold_n1 take vrefn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice its dummy, released at phi1d's fall
xdummy_n1 threshold_n1 untake threshold_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of xrefn, takes back its channel charge
xhold_threshold_p1 threshold_p1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xhold_threshold_n1 threshold_n1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xcomparator1 top_p1 top_n1 decide therm1 therm_b1 vdd vss comparator

* comparator 2, trip at y = -2U
xsummer2 up un x1p x1n x2p x2n vcm threshold_p2 vss vss threshold_n2 vss vss
+ top_p2 top_n2 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p2 threshold_p2 take_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold, released at phi1d's fall
xdummy_p2 threshold_p2 take threshold_p2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xrefp, takes back its channel charge
xrefn_p2 threshold_p2 trial_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n2 threshold_n2 trial vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold
xrefn_n2 threshold_n2 take vrefn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice its dummy, released at phi1d's fall
xdummy_n2 threshold_n2 untake threshold_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of xrefn, takes back its channel charge
xhold_threshold_p2 threshold_p2 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xhold_threshold_n2 threshold_n2 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xcomparator2 top_p2 top_n2 decide therm2 therm_b2 vdd vss comparator

* comparator 3, trip at y = 0
xsummer3 up un x1p x1n x2p x2n vcm vss vss vss vss vss vss
+ top_p3 top_n3 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xcomparator3 top_p3 top_n3 decide therm3 therm_b3 vdd vss comparator

* comparator 4, trip at y = 2U
xsummer4 up un x1p x1n x2p x2n vcm threshold_p4 vss vss threshold_n4 vss vss
+ top_p4 top_n4 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p4 threshold_p4 trial vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold
xrefn_p4 threshold_p4 take vrefn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice its dummy, released at phi1d's fall
xdummy_p4 threshold_p4 untake threshold_p4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of xrefn, takes back its channel charge
xrefp_n4 threshold_n4 take_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold, released at phi1d's fall
xdummy_n4 threshold_n4 take threshold_n4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xrefp, takes back its channel charge
xrefn_n4 threshold_n4 trial_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xhold_threshold_p4 threshold_p4 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xhold_threshold_n4 threshold_n4 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xcomparator4 top_p4 top_n4 decide therm4 therm_b4 vdd vss comparator

* comparator 5, trip at y = 4U
xsummer5 up un x1p x1n x2p x2n vcm threshold_p5 threshold_p5 vss threshold_n5 threshold_n5 vss
+ top_p5 top_n5 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p5 threshold_p5 trial vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold
xrefn_p5 threshold_p5 take vrefn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice its dummy, released at phi1d's fall
xdummy_p5 threshold_p5 untake threshold_p5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of xrefn, takes back its channel charge
xrefp_n5 threshold_n5 take_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold, released at phi1d's fall
xdummy_n5 threshold_n5 take threshold_n5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xrefp, takes back its channel charge
xrefn_n5 threshold_n5 trial_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xhold_threshold_p5 threshold_p5 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xhold_threshold_n5 threshold_n5 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xcomparator5 top_p5 top_n5 decide therm5 therm_b5 vdd vss comparator

* comparator 6, trip at y = 6U
xsummer6 up un x1p x1n x2p x2n vcm threshold_p6 threshold_p6 threshold_p6 threshold_n6 threshold_n6 threshold_n6
+ top_p6 top_n6 gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p6 threshold_p6 trial vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold
xrefn_p6 threshold_p6 take vrefn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice its dummy, released at phi1d's fall
xdummy_p6 threshold_p6 untake threshold_p6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of xrefn, takes back its channel charge
xrefp_n6 threshold_n6 take_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up to 60 fF of units and 100 fF of hold, tau about 2 ns at ss_cold, released at phi1d's fall
xdummy_n6 threshold_n6 take threshold_n6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xrefp, takes back its channel charge
xrefn_n6 threshold_n6 trial_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xhold_threshold_p6 threshold_p6 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xhold_threshold_n6 threshold_n6 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; 100 fF against the kickback
xcomparator6 top_p6 top_n6 decide therm6 therm_b6 vdd vss comparator

.ends quantizer


* One summing network. The signal units see u, x1 and x2 with equal weight, so
* the trip is set by the threshold units alone.

.subckt quantizer_summer up un x1p x1n x2p x2n vcm ref_p1 ref_p2 ref_p3 ref_n1 ref_n2 ref_n3
+ top_p top_n gate_up gate_un phi1d_boost phi2_b phi2d_boost vdd vss

* bottom plates: the input in phi1d, vcm in phi2d
xsample_up bottom_up gate_up up vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge on release, 0.2 ns into 140 fF
xreset_up bottom_up phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xsample_un bottom_un gate_un un vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xreset_un bottom_un phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xsample_x1p bottom_x1p phi1d_boost x1p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xreset_x1p bottom_x1p phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xsample_x1n bottom_x1n phi1d_boost x1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xreset_x1n bottom_x1n phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xsample_x2p bottom_x2p phi1d_boost x2p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xreset_x2p bottom_x2p phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xsample_x2n bottom_x2n phi1d_boost x2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xreset_x2n bottom_x2n phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
cwire_bottom_up bottom_up vss 3f ; wire estimate
cwire_bottom_un bottom_un vss 3f ; wire estimate
cwire_bottom_x1p bottom_x1p vss 3f ; wire estimate
cwire_bottom_x1n bottom_x1n vss 3f ; wire estimate
cwire_bottom_x2p bottom_x2p vss 3f ; wire estimate
cwire_bottom_x2n bottom_x2n vss 3f ; wire estimate

* positive side
xcu_p1 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 19.8 fF unit: kT/C and matching against the integrators' load
xcu_p2 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_p3 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_p4 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_p5 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_p6 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_p7 top_p bottom_up sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p1 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p2 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p3 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p4 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p5 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p6 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_p7 top_p bottom_x1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p1 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p2 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p3 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p4 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p5 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p6 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_p7 top_p bottom_x2p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcref_p1 top_p ref_p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcref_p2 top_p ref_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcref_p3 top_p ref_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* negative side
xcu_n1 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_n2 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_n3 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_n4 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_n5 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_n6 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu_n7 top_n bottom_un sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n1 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n2 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n3 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n4 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n5 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n6 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx1_n7 top_n bottom_x1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n1 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n2 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n3 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n4 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n5 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n6 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcx2_n7 top_n bottom_x2n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcref_n1 top_n ref_n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcref_n2 top_n ref_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcref_n3 top_n ref_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* top plates to vdd in phi2
* While the bottom plates float, a top plate carries little more than the comparator's
* gate, so the comparator's reset, whose integrating nodes rise to vdd just as this reset
* starts, lifts it by most of a volt. A 1 um reset let it reach vdd + 0.2 V at ff_cold,
* and 4 um vdd + 0.11 V.
xreset_p top_p phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; holds the top plate within 0.06 V of vdd against the comparator's reset, and releases while the bottom plates hold 0.6 pF
xreset_n top_n phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; matched

cwire_top_p top_p vss 10f ; wire estimate across 24 units
cwire_top_n top_n vss 10f ; wire estimate across 24 units

.ends quantizer_summer


* Bootstrapped gate of the summers' u samplers, one a side, shared by the seven networks.
* gate sits at in + r vdd through phi, with r about 0.9. The bottom-plate pull-down waits
* until the gate is down, so that it takes no charge from in, and gate_low then releases
* the comparators' strobe.

.subckt quantizer_bootstrap in gate phi phi_b gate_low vdd vss

* boot capacitor, charged to vdd while phi is low
xboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 300 fF, about 9 times the gate node
xcharge vdd charge_gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges in about 1 ns
* The bottom plate stays at vss until the gate is up. Released at phi's rise, it floats
* while the top plate charges the gate and falls below vss.
xbottom_low boot_bottom gate_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; holds the bottom plate within 0.05 V of vss while the top plate charges the gate; at 2 um it fell 0.08 V below

* The precharge gate follows the top plate while the gate is up, and falls to the bottom
* plate, never below it. Gated by gate, it would see the whole boosted top plate while
* the bottom plate waits.
xcharge_up boot_top top_gate charge_gate boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follows the top plate as it lifts
xcharge_cascode charge_gate vdd charge_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps charge_mid below vdd
xcharge_down charge_mid charge_release boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only a gate

* bootstrap while phi is high
xtop boot_top top_gate gate boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small: what it passes while the gate falls comes from in
xbottom_in in gate boot_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 300 fF in about 1 ns
xtop_start top_gate start boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the bootstrap
xtop_hold top_gate gate boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, holds when in is too high for xtop_start
xtop_off top_gate start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns xtop off with the pull-down, and holds top_gate until xtop_start takes it

* gate pull-down, cascoded because the gate reaches in + vdd
xcascode gate vdd off_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps off_mid below vdd
xoff off_mid phi_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast against xtop, so that little leaves in

* The gate is read through a cascode with a weak pull-up, a copy at logic levels.
xgate_cascode gate vdd gate_copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reads the gate
xgate_keep gate_copy vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, sunk by xoff while the gate is down

* sequencing
xgate_low gate_copy gate_low vdd vss quantizer_inverter
xrelease_nand phi_b gate_low release_b vdd vss quantizer_nand
xrelease release_b charge_release vdd vss quantizer_inverter
* The bootstrap starts only once the precharge gate's pull-down has let go, or the top
* plate drains through it.
xstart phi_b charge_release start vdd vss quantizer_nor

cwire_gate gate vss 15f ; wire estimate, runs past all seven networks
cwire_boot_top boot_top vss 4f ; wire estimate
cwire_boot_bottom boot_bottom vss 4f ; wire estimate
cwire_top_gate top_gate vss 6f ; against the kick of its drivers' edges, which lifted it over vdd + 0.1 V
cwire_gate_copy gate_copy vss 1f ; wire estimate
cwire_release_b release_b vss 3f ; against the kick of phi_b, which took it below vss
cwire_charge_gate charge_gate vss 6f ; against the kick of charge_release, which took it 0.05 V below vss just as start lifted the top plate 0.04 V over vdd
cwire_start start vss 3f ; slows the start edge, whose kick through xtop_start lifted both plates

.ends quantizer_bootstrap


* Comparator strobe, held until both u sampler gates are down
.subckt quantizer_strobe strobe gate_low_p gate_low_n decide vdd vss
xna decide_b strobe mid_a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stack of three
xnb mid_a gate_low_p mid_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; same
xnc mid_b gate_low_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; same
xpa decide_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel
xpb decide_b gate_low_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xpc decide_b gate_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xdrive_n decide decide_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; seven comparator clocks, about 60 fF
xdrive_p decide decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; twice the NMOS
cwire_decide_b decide_b vss 2f ; wire estimate
cwire_decide decide vss 15f ; wire estimate, to seven comparators
.ends quantizer_strobe


* Minimum logic of the bootstrap's sequencing
.subckt quantizer_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
cwire_y y vss 1f ; wire estimate
.ends quantizer_inverter

.subckt quantizer_nand a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pair
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same
cwire_y y vss 1f ; wire estimate
.ends quantizer_nand

.subckt quantizer_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pair
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; same
cwire_mid mid vss 2f ; against the kick of a's edge, which lifted it 0.09 V over vdd while y fell
cwire_y y vss 1f ; wire estimate
.ends quantizer_nor

* trial rises once phi1d_boost is up and falls when phi2d rises: a set-reset latch of
* NOR gates, set by a logic copy of phi1d_boost.
.subckt quantizer_trial phi_boost reset trial trial_b vdd vss
xboost_cascode phi_boost vdd boost_copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reads phi_boost at logic levels
xboost_keep boost_copy vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, a few uA while phi_boost is low
cwire_boost_copy boost_copy vss 1f ; wire estimate
xboost_b boost_copy boost_b vdd vss quantizer_inverter
xset boost_b set vdd vss quantizer_inverter
cwire_set set vss 3f ; against the kick of its input's edge, which lifted it 0.08 V over vdd
xlatch_q reset held_b held vdd vss quantizer_nor
xlatch_qb set held held_b vdd vss quantizer_nor
* The latch nodes drive minimum inverters only, and the edges of phi2d and of set on the
* NOR inputs kicked them 0.1 V past the rails.
cwire_held held vss 4f ; against the input edges' kick
cwire_held_b held_b vss 4f ; same
* drivers for 24 reference inverters, about 70 fF
xdrive_b1 held drive_b vdd vss quantizer_inverter
xdrive_bn trial drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 70 fF in about 0.1 ns
xdrive_bp trial drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; twice the NMOS
xdrive_1 held_b drive vdd vss quantizer_inverter
xdrive_n trial_b drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xdrive_bn
xdrive_p trial_b drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; twice the NMOS
cwire_trial trial vss 20f ; wire estimate, to the reference inverters
cwire_trial_b trial_b vss 20f ; wire estimate
.ends quantizer_trial

* take is trial while phi1d is high, so the drivers of the trial levels let go at phi1d's fall.
.subckt quantizer_take trial phi take take_b vdd vss
xna take_b phi mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; phi nearest the output, the early edge
xnb mid trial vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same
xpa take_b phi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; six reference PMOS gates and the take inverter
xpb take_b trial vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same
xn take take_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the trial drivers
xp take take_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; twice the NMOS
cwire_take take vss 20f ; wire estimate, to the reference switches
cwire_take_b take_b vss 20f ; wire estimate
cwire_mid mid vss 2f ; wire estimate
.ends quantizer_take
