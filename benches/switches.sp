Switch on-resistance against node voltage
* The bootstrapped input switch and a boosted NMOS switch at 0.4 to 1.4 V, one level
* a clock. Each switch passes its node to a source held 10 mV lower, so the
* current gives the on-resistance. The clock generator makes the bootstrap switch's
* phases and the boosted gate, with the contract's loads on the plain phases and the
* counted gate loads on the boosted ones.

.param step=0.01
* 10 mV across the switch under test, as vnode less vheld

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vclk clock_source 0 pulse(0 {vdd} 2n 0.2n 0.2n 24.8n 50n)
* 20 MHz, 50 %, 0.2 ns edges
rclk clock_source clk 50
* bench clock source impedance

xclocks clk vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi1d_boost phi2d_boost strobe vdd 0 clockgen
cphi1 phi1 0 0.3p
cphi1_b phi1_b 0 0.3p
* 40 switch gates and the DWA bridge
cphi1d phi1d 0 0.4p
cphi1d_b phi1d_b 0 0.4p
* 40 switch gates and the DAC drivers
cphi2 phi2 0 0.3p
cphi2_b phi2_b 0 0.3p
cphi2d phi2d 0 0.4p
cphi2d_b phi2d_b 0 0.4p
cboost1 phi1d_boost 0 40f
cboost2 phi2d_boost 0 42f
* Gate load of the top, counted from the netlists at about 1.05 fF per um of 0.15 um NMOS
* (charge from 0 to 2.6 V with the channel at vcm, tt). phi1d_boost: 42 um, less the
* 4 um switch below. phi2d_boost: 40 um. The quantizer's u samplers are not on it.
cstrobe strobe 0 0.14p
* seven comparator clocks

* node voltage: 0.4 V in the first two clocks, then 0.1 V higher in each, set in phi2
vnode node 0 pwl(0 0.4 87n 0.4 87.5n 0.5 137n 0.5 137.5n 0.6 187n 0.6 187.5n 0.7
+ 237n 0.7 237.5n 0.8 287n 0.8 287.5n 0.9 337n 0.9 337.5n 1.0 387n 1.0 387.5n 1.1
+ 437n 1.1 437.5n 1.2 487n 1.2 487.5n 1.3 537n 1.3 537.5n 1.4)
vheld held_low 0 pwl(0 0.39 87n 0.39 87.5n 0.49 137n 0.49 137.5n 0.59 187n 0.59 187.5n 0.69
+ 237n 0.69 237.5n 0.79 287n 0.79 287.5n 0.89 337n 0.89 337.5n 0.99 387n 0.99 387.5n 1.09
+ 437n 1.09 437.5n 1.19 487n 1.19 487.5n 1.29 537n 1.29 537.5n 1.39)
* far ends of both switches, the node less 10 mV

* bootstrapped switch, in phi1d
xboot node boot_out phi1d phi1d_b vdd 0 bootstrap_switch
vboot_out boot_out held_low 0
* current meter

* boosted NMOS switch, 4 um as at the integrator's u reset
xboost node phi1d_boost boost_out 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
vboost_out boost_out held_low 0
* current meter

.tran 0.05n 570n
* Each level is read 15 ns into phi1d of its clock.
.meas tran boot_i_0v4 find i(vboot_out) at=67n
.meas tran boost_i_0v4 find i(vboost_out) at=67n
.meas tran boot_i_0v5 find i(vboot_out) at=117n
.meas tran boost_i_0v5 find i(vboost_out) at=117n
.meas tran boot_i_0v6 find i(vboot_out) at=167n
.meas tran boost_i_0v6 find i(vboost_out) at=167n
.meas tran boot_i_0v7 find i(vboot_out) at=217n
.meas tran boost_i_0v7 find i(vboost_out) at=217n
.meas tran boot_i_0v8 find i(vboot_out) at=267n
.meas tran boost_i_0v8 find i(vboost_out) at=267n
.meas tran boot_i_0v9 find i(vboot_out) at=317n
.meas tran boost_i_0v9 find i(vboost_out) at=317n
.meas tran boot_i_1v0 find i(vboot_out) at=367n
.meas tran boost_i_1v0 find i(vboost_out) at=367n
.meas tran boot_i_1v1 find i(vboot_out) at=417n
.meas tran boost_i_1v1 find i(vboost_out) at=417n
.meas tran boot_i_1v2 find i(vboot_out) at=467n
.meas tran boost_i_1v2 find i(vboost_out) at=467n
.meas tran boot_i_1v3 find i(vboot_out) at=517n
.meas tran boost_i_1v3 find i(vboost_out) at=517n
.meas tran boot_i_1v4 find i(vboot_out) at=567n
.meas tran boost_i_1v4 find i(vboost_out) at=567n
.meas tran boot_ron_0v4_ohm param='step/boot_i_0v4'
.meas tran boot_ron_0v5_ohm param='step/boot_i_0v5'
.meas tran boot_ron_0v6_ohm param='step/boot_i_0v6'
.meas tran boot_ron_0v7_ohm param='step/boot_i_0v7'
.meas tran boot_ron_0v8_ohm param='step/boot_i_0v8'
.meas tran boot_ron_0v9_ohm param='step/boot_i_0v9'
.meas tran boot_ron_1v0_ohm param='step/boot_i_1v0'
.meas tran boot_ron_1v1_ohm param='step/boot_i_1v1'
.meas tran boot_ron_1v2_ohm param='step/boot_i_1v2'
.meas tran boot_ron_1v3_ohm param='step/boot_i_1v3'
.meas tran boot_ron_1v4_ohm param='step/boot_i_1v4'
.meas tran boost_ron_0v4_ohm param='step/boost_i_0v4'
.meas tran boost_ron_0v5_ohm param='step/boost_i_0v5'
.meas tran boost_ron_0v6_ohm param='step/boost_i_0v6'
.meas tran boost_ron_0v7_ohm param='step/boost_i_0v7'
.meas tran boost_ron_0v8_ohm param='step/boost_i_0v8'
.meas tran boost_ron_0v9_ohm param='step/boost_i_0v9'
.meas tran boost_ron_1v0_ohm param='step/boost_i_1v0'
.meas tran boost_ron_1v1_ohm param='step/boost_i_1v1'
.meas tran boost_ron_1v2_ohm param='step/boost_i_1v2'
.meas tran boost_ron_1v3_ohm param='step/boost_i_1v3'
.meas tran boost_ron_1v4_ohm param='step/boost_i_1v4'
* worst in the range
.meas tran boot_ron_max_ohm param='max(max(max(max(max(max(max(max(max(max(boot_ron_0v4_ohm,boot_ron_0v5_ohm),boot_ron_0v6_ohm),boot_ron_0v7_ohm),boot_ron_0v8_ohm),boot_ron_0v9_ohm),boot_ron_1v0_ohm),boot_ron_1v1_ohm),boot_ron_1v2_ohm),boot_ron_1v3_ohm),boot_ron_1v4_ohm)'
.meas tran boost_ron_max_ohm param='max(max(max(max(max(max(max(max(max(max(boost_ron_0v4_ohm,boost_ron_0v5_ohm),boost_ron_0v6_ohm),boost_ron_0v7_ohm),boost_ron_0v8_ohm),boost_ron_0v9_ohm),boost_ron_1v0_ohm),boost_ron_1v1_ohm),boost_ron_1v2_ohm),boost_ron_1v3_ohm),boost_ron_1v4_ohm)'
* gate levels at the top of the range
.meas tran boost_gate_v find v(phi1d_boost) at=567n
.meas tran boot_gate_v find v(xboot.gate) at=567n
.meas tran boot_gate_over_node_v param='boot_gate_v-1.4'
.end
