* StrongARM comparator with NAND SR latch

.subckt comparator inp inn strobe q q_b vdd vss

* tail
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak on purpose, keeps the pair near weak inversion

* input pair
* The inputs sit near vdd, so the pair drops into triode as soon as the latch pair conducts,
* and from then on the latch pair's threshold mismatch reaches the input almost undivided.
* We keep that share small with a weak tail, low-threshold latch devices and a pair of 24 um^2.
xinp integrate_p inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=16 ad=6.96 as=7.83 pd=52.6 ps=59.2 ; 24 um^2 for offset, wide for a low overdrive
xinn integrate_n inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=16 ad=6.96 as=7.83 pd=52.6 ps=59.2 ; matched to xinp

* regenerative pairs
xlatch_np latch_p latch_n integrate_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; low threshold holds integrate_p up, 4 um^2 for offset
xlatch_nn latch_n latch_p integrate_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; matched to xlatch_np
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; low threshold starts regeneration early, before the nmos pair dominates
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; matched to xlatch_pp

* reset
xreset_lp latch_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets in the 15 ns strobe low
xreset_ln latch_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched
xreset_ip integrate_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the memory of the last decision
xreset_in integrate_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched
* Without an equalizer, the low latch node's late fast rise coupled through the
* cross-coupled gates into the high one, held by its reset alone, 0.12 V over vdd.
* The equalizer is minimum size, because its gate's kick at the strobe's rise adds to the
* resets' and lifts both floating latch nodes. At 1 um they rose 0.1 V over vdd.
xequalize latch_p strobe latch_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shares the high node's charge with the low one as reset starts

* buffers
* Both buffers see the same load in reset whatever the SR latch holds, so the held decision
* cannot tilt the next one.
xbuffer_pp set latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on the latch node
xbuffer_pn set latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xbuffer_np clear latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched
xbuffer_nn clear latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matched
xdrive_pp set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the NAND input
xdrive_pn set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same
xdrive_np clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched
xdrive_nn clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matched

* SR latch
* set_b falls when inp wins and sets q.
xset_pa q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the logic bridge and a wire
xset_pb q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xset_na q set_b set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked, twice the single width of a balanced inverter
xset_nb set_mid q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xclear_pa q_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the set gate
xclear_pb q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xclear_na q_b clear_b clear_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
xclear_nb clear_mid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

cwire_tail tail vss 5f ; wire estimate
cwire_integrate_p integrate_p vss 5f ; wire estimate
cwire_integrate_n integrate_n vss 5f ; wire estimate
cwire_latch_p latch_p vss 4f ; wire estimate
cwire_latch_n latch_n vss 4f ; wire estimate
cwire_q q vss 5f ; wire estimate
cwire_q_b q_b vss 5f ; wire estimate

.ends comparator
