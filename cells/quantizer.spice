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

* Each network holds 3 threshold units per side. For comparator c, j = c - 3 of them
* swing between the references (vrefp to vrefn on the positive side for j > 0, the
* opposite on the negative side) and the other 3 - |j| sit at vss, so every network
* has the same total capacitance and the same attenuation.
* Each switched node is an inverter from vrefp to vrefn on phi2d, so that it is driven
* through the decision. Released at phi1d's fall, the switches' charge landed on the
* comparator inputs while they integrated and moved the outer trips by several mV.

* comparator 0, trip at y = -6U
xsummer0 up un x1p x1n x2p x2n vcm threshold_p0 threshold_p0 threshold_p0 threshold_n0 threshold_n0 threshold_n0
+ top_p0 top_n0 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p0 threshold_p0 phi2d vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_p0 threshold_p0 phi2d vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n0 threshold_n0 phi2d_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_n0 threshold_n0 phi2d_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
cwire_threshold_p0 threshold_p0 vss 2f ; wire estimate
cwire_threshold_n0 threshold_n0 vss 2f ; wire estimate
xcomparator0 top_p0 top_n0 strobe therm0 therm_b0 vdd vss comparator

* comparator 1, trip at y = -4U
xsummer1 up un x1p x1n x2p x2n vcm threshold_p1 threshold_p1 vss threshold_n1 threshold_n1 vss
+ top_p1 top_n1 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p1 threshold_p1 phi2d vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_p1 threshold_p1 phi2d vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n1 threshold_n1 phi2d_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_n1 threshold_n1 phi2d_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
cwire_threshold_p1 threshold_p1 vss 2f ; wire estimate
cwire_threshold_n1 threshold_n1 vss 2f ; wire estimate
xcomparator1 top_p1 top_n1 strobe therm1 therm_b1 vdd vss comparator

* comparator 2, trip at y = -2U
xsummer2 up un x1p x1n x2p x2n vcm threshold_p2 vss vss threshold_n2 vss vss
+ top_p2 top_n2 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p2 threshold_p2 phi2d vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_p2 threshold_p2 phi2d vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n2 threshold_n2 phi2d_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_n2 threshold_n2 phi2d_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
cwire_threshold_p2 threshold_p2 vss 2f ; wire estimate
cwire_threshold_n2 threshold_n2 vss 2f ; wire estimate
xcomparator2 top_p2 top_n2 strobe therm2 therm_b2 vdd vss comparator

* comparator 3, trip at y = 0
xsummer3 up un x1p x1n x2p x2n vcm vss vss vss vss vss vss
+ top_p3 top_n3 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xcomparator3 top_p3 top_n3 strobe therm3 therm_b3 vdd vss comparator

* comparator 4, trip at y = 2U
xsummer4 up un x1p x1n x2p x2n vcm threshold_p4 vss vss threshold_n4 vss vss
+ top_p4 top_n4 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p4 threshold_p4 phi2d_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_p4 threshold_p4 phi2d_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n4 threshold_n4 phi2d vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_n4 threshold_n4 phi2d vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
cwire_threshold_p4 threshold_p4 vss 2f ; wire estimate
cwire_threshold_n4 threshold_n4 vss 2f ; wire estimate
xcomparator4 top_p4 top_n4 strobe therm4 therm_b4 vdd vss comparator

* comparator 5, trip at y = 4U
xsummer5 up un x1p x1n x2p x2n vcm threshold_p5 threshold_p5 vss threshold_n5 threshold_n5 vss
+ top_p5 top_n5 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p5 threshold_p5 phi2d_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_p5 threshold_p5 phi2d_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n5 threshold_n5 phi2d vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_n5 threshold_n5 phi2d vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
cwire_threshold_p5 threshold_p5 vss 2f ; wire estimate
cwire_threshold_n5 threshold_n5 vss 2f ; wire estimate
xcomparator5 top_p5 top_n5 strobe therm5 therm_b5 vdd vss comparator

* comparator 6, trip at y = 6U
xsummer6 up un x1p x1n x2p x2n vcm threshold_p6 threshold_p6 threshold_p6 threshold_n6 threshold_n6 threshold_n6
+ top_p6 top_n6 phi1d_boost phi2_b phi2d_boost vdd vss quantizer_summer
xrefp_p6 threshold_p6 phi2d_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_p6 threshold_p6 phi2d_b vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xrefp_n6 threshold_n6 phi2d vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF at most, settles in under 1 ns
xrefn_n6 threshold_n6 phi2d vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
cwire_threshold_p6 threshold_p6 vss 2f ; wire estimate
cwire_threshold_n6 threshold_n6 vss 2f ; wire estimate
xcomparator6 top_p6 top_n6 strobe therm6 therm_b6 vdd vss comparator

.ends quantizer


* One summing network. The signal units see u, x1 and x2 with equal weight, so
* the trip is set by the threshold units alone.

.subckt quantizer_summer up un x1p x1n x2p x2n vcm ref_p1 ref_p2 ref_p3 ref_n1 ref_n2 ref_n3
+ top_p top_n phi1d_boost phi2_b phi2d_boost vdd vss

* bottom plates: the input in phi1d, vcm in phi2d
xsample_up bottom_up phi1d_boost up vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge on release, 0.2 ns into 140 fF
xreset_up bottom_up phi2d_boost vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
xsample_un bottom_un phi1d_boost un vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xsample_up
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
xreset_p top_p phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, little charge on release, 2 ns into 0.6 pF
xreset_n top_n phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched

cwire_top_p top_p vss 10f ; wire estimate across 24 units
cwire_top_n top_n vss 10f ; wire estimate across 24 units

.ends quantizer_summer
