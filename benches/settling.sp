First integrator settling with its clocks, comparator, sel drivers and next-stage load
* Four clocks with u = +U. The sel code alternates so that u - v is +2U in the first
* integration and then -4U, +4U, -4U (457 mV), moving x1 between -1 and +1 step. The
* third and fourth integrations are measured.
* The same deck then runs again with the clock's low time stretched, so that every phi2
* lasts long enough for x1 to settle, and vasmod_measure.settling compares the two.
* The quantizer cell loads u, x1 and x2 as in the analog top. One more comparator, strobed
* by the clock generator with the quantizer's seven, sees 1 mV alternating in sign each clock
* and stands for the latch delay. The sel code comes from the bench (the DWA logic's place)
* 1 ns after the clock falls, through real inverters.

.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/quantizer.spice

.param tclk = 2n ; first rising edge of the bench clock
.param tlow = 25n ; clock low time, stretched to 75 ns in the second run
.param period = {25n + tlow} ; 20 MHz in the first run
.param unit = 0.1143 ; U, half a quantizer step
.param overdrive = 1m ; comparator input, alternating in sign
.param comparator_cm = {vdd - 0.05} ; summer top plates reset to vdd

* bench supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
ibench vdd ibias 20u ; bench bias current

* bench clock, 50 %, 0.2 ns edges, through 50 ohm
vclk clock_source 0 pulse(0 {vdd} {tclk} 0.2n 0.2n 24.8n {period})
rclk clock_source clk 50

* input u = +U differential through 50 ohm
vinp_source input_p 0 {0.9 + unit / 2}
vinn_source input_n 0 {0.9 - unit / 2}
rinp input_p vinp 50
rinn input_n vinn 50

xbias ibias vcmi iota1 iota2 vdd 0 bias

xclocks clk vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi1d_boost phi2d_boost strobe vdd 0 clockgen

* The OTA outputs join the integrating capacitors' plates, as in the analog top.
xint vinp vinn up un x1p x1n x1p x1n vcm vcmi vrefp vrefn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota1 vdd 0 integrator1

* next stage: integrator2 samples x1 in phi2
xint2 x1p x1n x2p x2n x2p x2n vcm vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota2 vdd 0 integrator2

* quantizer, as in the analog top
xquantizer up un x1p x1n x2p x2n vcm vrefp vrefn
+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd 0 quantizer

* comparator, alternating 1 mV
vcomparator_p comparator_p 0 pwl(0 {comparator_cm + overdrive}
+ {tclk + period + 1n} {comparator_cm + overdrive} {tclk + period + 1.1n} {comparator_cm - overdrive}
+ {tclk + 2 * period + 1n} {comparator_cm - overdrive} {tclk + 2 * period + 1.1n} {comparator_cm + overdrive}
+ {tclk + 3 * period + 1n} {comparator_cm + overdrive} {tclk + 3 * period + 1.1n} {comparator_cm - overdrive})
vcomparator_n comparator_n 0 {comparator_cm}
xcomparator comparator_p comparator_n strobe q q_b vdd 0 comparator
xq_load q q_load vdd 0 bench_inverter ; logic bridge and wire
xq_b_load q_b q_b_load vdd 0 bench_inverter

* sel code from the bench, set 1 ns after the clock falls: k = 3, 6, 2, 6
* sel2 is high except in the integrations with k = 2, sel3 to sel5 only when k = 6.
vcode_on code_on 0 {vdd}
vcode_off code_off 0 0
vcode_a code_a 0 pwl(0 {vdd}
+ {tclk + 2 * period + 26n} {vdd} {tclk + 2 * period + 26.1n} 0
+ {tclk + 3 * period + 26n} 0 {tclk + 3 * period + 26.1n} {vdd})
vcode_b code_b 0 pwl(0 0
+ {tclk + period + 26n} 0 {tclk + period + 26.1n} {vdd}
+ {tclk + 2 * period + 26n} {vdd} {tclk + 2 * period + 26.1n} 0
+ {tclk + 3 * period + 26n} 0 {tclk + 3 * period + 26.1n} {vdd})
xsel_drive0 code_on sel0 vdd 0 bench_sel_driver
xsel_drive1 code_on sel1 vdd 0 bench_sel_driver
xsel_drive2 code_a sel2 vdd 0 bench_sel_driver
xsel_drive3 code_b sel3 vdd 0 bench_sel_driver
xsel_drive4 code_b sel4 vdd 0 bench_sel_driver
xsel_drive5 code_b sel5 vdd 0 bench_sel_driver
xsel_drive6 code_off sel6 vdd 0 bench_sel_driver
xsel_drive7 code_off sel7 vdd 0 bench_sel_driver

* Operating-point fixtures. The summing nodes and the CMFB control nodes see only
* capacitors and switches, so their DC levels are set by charge. Each gets a 1 kH
* inductor, a short at DC that passes under 1e-18 C in the run: the summing nodes to
* vcmi, and each CMFB node to the level its swap capacitors settle it to,
* ibias + (x_p + x_n) / 2 - vcm. A larger inductor stalls the transient at the first edge.
lsumming1_p xint.summing_p vcmi 1k
lsumming1_n xint.summing_n vcmi 1k
lsumming2_p xint2.summing_p vcmi 1k
lsumming2_n xint2.summing_n vcmi 1k
ecmfb1_a cmfb1_a 0 x1p 0 0.5
ecmfb1_b cmfb1_b cmfb1_a x1n 0 0.5
ecmfb1_c cmfb1_c cmfb1_b iota1 vcm 1
lcmfb1 cmfb1_c xint.xota.cmfb 1k
ecmfb2_a cmfb2_a 0 x2p 0 0.5
ecmfb2_b cmfb2_b cmfb2_a x2n 0 0.5
ecmfb2_c cmfb2_c cmfb2_b iota2 vcm 1
lcmfb2 cmfb2_c xint2.xota.cmfb 1k
* With the summing nodes held at vcmi, an OTA's offset would rail its outputs in the
* operating point of a mismatch sample. The integrator outputs start at vcm instead.
.ic v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9

* sel path driver, a minimum inverter and a four-times buffer
.subckt bench_sel_driver in out vdd vss
xp1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum gate
xn1 middle in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate
xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 ; drives two sel inverters and a route
xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; half the PMOS
cwire_middle middle vss 1f ; wire estimate
cwire_out out vss 20f ; wire estimate, route across the DAC
.ends bench_sel_driver

* minimum inverter as a logic input
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum gate
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate
cwire_in in vss 10f ; wire estimate
cwire_out out vss 1f ; wire estimate
.ends bench_inverter

.control
set num_threads=1
* clocked run: four clocks at 20 MHz, to the rise of phi1 in the fifth
* Every node is saved, because the gate stress is checked on every thin-oxide device.
save all
tran 0.02n 215n 0 0.1n
write settling_clocked.raw
* stretched run: the same clocks with 75 ns low times, so every phi2 lasts about 73 ns
alterparam tlow = 75n
reset
save v(vdd) v(phi1) v(phi2) v(phi2d) v(strobe) v(q) v(q_b) v(x1p) v(x1n) v(sel3)
+ v(xint.xdac_p3.reference) v(xint.xdac_n3.reference)
tran 0.02n 415n 0 0.2n
write settling_stretched.raw
.endc

.end
