* Second integrator: samples x1 in phi2, integrates in phi1

.subckt integrator2 x1p x1n ota_outp ota_outn x2p x2n vcm vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost ibias vdd vss

* outer plates: x1 in phi2d, vcm in phi1d
xtrack_p outer_p phi2d_boost x1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_n outer_n phi2d_boost x1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boosted gate, about 600 ohm into 100 fF
xreset_p outer_p phi1d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n outer_n phi1d_boost vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cs2 = 100 fF
xcs_p sample_p outer_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs_n sample_n outer_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* inner plates: vcmi in phi2, summing node in phi1
xinner_p sample_p phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_n sample_n phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtransfer_p sample_p phi1 summing_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtransfer_n sample_n phi1 summing_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* in the loop: about 400 ohm with 100 fF, pole above 3 GHz

* Ci2 = 100 fF
xci_p summing_p x2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xci_n summing_n x2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

xota summing_n summing_p ota_outp ota_outn x2p x2n vcm ibias phi1 phi1_b phi2 phi2_b phi1d_boost phi2d_boost vdd vss ota2

cwire_outer_p outer_p vss 8f
cwire_outer_n outer_n vss 8f
* bottom-plate parasitic and wire estimate
cwire_sample_p sample_p vss 4f
cwire_sample_n sample_n vss 4f
cwire_summing_p summing_p vss 4f
cwire_summing_n summing_n vss 4f
cwire_x2p x2p vss 15f
cwire_x2n x2n vss 15f
* route to the summers, estimate
.ends integrator2
