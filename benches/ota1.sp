OTA1 loop stability in integrator1, phi2 and phi1, Tian probe
* AC figures of the first integrator's amplifier in its real feedback network. A Tian probe
* in each half breaks both the differential and the common-mode loop between the amplifier
* output (ota_out) and the integrating capacitors' plates (x1), where the CMFB senses.
* The phases are static levels. In phi2 (integrating) integrator2 samples x1, and in phi1
* (holding x1, a design figure) the quantizer's summers sample u, x1 and x2. The quantizer
* cell is wired as in the analog top.

.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/quantizer.spice

.param integrating = 1 ; 1: phi2 high (integrating), 0: phi1 high (holding x1)
.param inject_current = 0 ; Tian probe: 0 voltage injection, 1 current injection
.param side_n = -1 ; -1 differential, +1 common-mode injection
.param boost = {0.94 * (0.9 + vdd)} ; boosted phase level, r (vcm + vdd) with the booster's r of 0.94

* bench supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vinp vinp 0 0.9 ; input held at vcm
vinn vinn 0 0.9
ibench vdd ibias 20u ; bench bias current

* static phases
vphi1 phi1 0 {(1 - integrating) * vdd}
vphi1_b phi1_b 0 {integrating * vdd}
vphi1d phi1d 0 {(1 - integrating) * vdd}
vphi1d_b phi1d_b 0 {integrating * vdd}
vphi1d_boost phi1d_boost 0 {(1 - integrating) * boost}
vphi2 phi2 0 {integrating * vdd}
vphi2_b phi2_b 0 {(1 - integrating) * vdd}
vphi2d phi2d 0 {integrating * vdd}
vphi2d_b phi2d_b 0 {(1 - integrating) * vdd}
vphi2d_boost phi2d_boost 0 {integrating * boost}
vstrobe strobe 0 0 ; low in both phases, the comparators in reset

* DAC code: four of eight units selected
vsel_on sel_on 0 {vdd}
vsel_off sel_off 0 0

xbias ibias vcmi iota1 iota2 vdd 0 bias

xintegrator1 vinp vinn up un ota_p ota_n x1p x1n vcm vcmi vrefp vrefn
+ sel_on sel_on sel_on sel_on sel_off sel_off sel_off sel_off
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota1 vdd 0 integrator1

* Tian probe, one per half
vprobe_p ota_p x1p dc 0 ac {1 - inject_current}
iprobe_p 0 ota_p dc 0 ac {inject_current}
vprobe_n ota_n x1n dc 0 ac {side_n * (1 - inject_current)}
iprobe_n 0 ota_n dc 0 ac {side_n * inject_current}

* next stage: integrator2 samples x1 in phi2 and integrates in phi1
xintegrator2 x1p x1n x2p x2n x2p x2n vcm vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota2 vdd 0 integrator2

* quantizer, as in the analog top
xquantizer up un x1p x1n x2p x2n vcm vrefp vrefn
+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd 0 quantizer

* Operating-point fixtures. The summing nodes and the CMFB control nodes only see capacitors
* and off switches, so their levels are set by charge that the static phases cannot carry.
* Each gets a 1 TH inductor, a short at DC and open above about 1 Hz: the summing nodes to
* vcmi, and each CMFB node to the level its swap capacitors settle it to when switching,
* ibias + (x_p + x_n) / 2 - vcm.
lsumming1_p xintegrator1.summing_p vcmi 1t
lsumming1_n xintegrator1.summing_n vcmi 1t
lsumming2_p xintegrator2.summing_p vcmi 1t
lsumming2_n xintegrator2.summing_n vcmi 1t
ecmfb1_a cmfb1_a 0 x1p 0 0.5
ecmfb1_b cmfb1_b cmfb1_a x1n 0 0.5
ecmfb1_c cmfb1_c cmfb1_b iota1 vcm 1
lcmfb1 cmfb1_c xintegrator1.xota.cmfb 1t
ecmfb2_a cmfb2_a 0 x2p 0 0.5
ecmfb2_b cmfb2_b cmfb2_a x2n 0 0.5
ecmfb2_c cmfb2_c cmfb2_b iota2 vcm 1
lcmfb2 cmfb2_c xintegrator2.xota.cmfb 1t
* The summers' top plates float in phi1. Each is tied to the level it reaches from vdd when
* the bottom plates leave vcm, counted over the 24 MIM units alone. With u, x1 and x2 at vcm
* only comparator c's threshold units move it, by (3 - c) (vrefp - vrefn) / 24 on the
* positive side and the opposite on the negative. In phi2 the level is vdd, as the reset.
etop_p0 top_level_p0 vdd vrefp vrefn {(1 - integrating) * 3 / 24}
etop_n0 top_level_n0 vdd vrefp vrefn {(integrating - 1) * 3 / 24}
ltop_p0 top_level_p0 xquantizer.top_p0 1t
ltop_n0 top_level_n0 xquantizer.top_n0 1t
etop_p1 top_level_p1 vdd vrefp vrefn {(1 - integrating) * 2 / 24}
etop_n1 top_level_n1 vdd vrefp vrefn {(integrating - 1) * 2 / 24}
ltop_p1 top_level_p1 xquantizer.top_p1 1t
ltop_n1 top_level_n1 xquantizer.top_n1 1t
etop_p2 top_level_p2 vdd vrefp vrefn {(1 - integrating) * 1 / 24}
etop_n2 top_level_n2 vdd vrefp vrefn {(integrating - 1) * 1 / 24}
ltop_p2 top_level_p2 xquantizer.top_p2 1t
ltop_n2 top_level_n2 xquantizer.top_n2 1t
ltop_p3 vdd xquantizer.top_p3 1t
ltop_n3 vdd xquantizer.top_n3 1t
etop_p4 top_level_p4 vdd vrefp vrefn {(integrating - 1) * 1 / 24}
etop_n4 top_level_n4 vdd vrefp vrefn {(1 - integrating) * 1 / 24}
ltop_p4 top_level_p4 xquantizer.top_p4 1t
ltop_n4 top_level_n4 xquantizer.top_n4 1t
etop_p5 top_level_p5 vdd vrefp vrefn {(integrating - 1) * 2 / 24}
etop_n5 top_level_n5 vdd vrefp vrefn {(1 - integrating) * 2 / 24}
ltop_p5 top_level_p5 xquantizer.top_p5 1t
ltop_n5 top_level_n5 xquantizer.top_n5 1t
etop_p6 top_level_p6 vdd vrefp vrefn {(integrating - 1) * 3 / 24}
etop_n6 top_level_n6 vdd vrefp vrefn {(1 - integrating) * 3 / 24}
ltop_p6 top_level_p6 xquantizer.top_p6 1t
ltop_n6 top_level_n6 xquantizer.top_n6 1t
* The comparators' SR latches hold a decision through the reset. Without a starting guess the
* operating point finds their metastable balance, so each starts from the decision of y = 0.
.nodeset v(therm0)={vdd} v(therm1)={vdd} v(therm2)={vdd} v(therm3)={vdd} v(therm4)=0 v(therm5)=0 v(therm6)=0

.control
set num_threads=1

* phi2: differential (ac1, ac2), then common mode (ac3, ac4)
ac dec 40 100 10g
alterparam inject_current = 1
reset
ac dec 40 100 10g
alterparam inject_current = 0
alterparam side_n = 1
reset
ac dec 40 100 10g
alterparam inject_current = 1
reset
ac dec 40 100 10g

* phi1: differential (ac5, ac6)
alterparam integrating = 0
alterparam inject_current = 0
alterparam side_n = -1
reset
ac dec 40 100 10g
alterparam inject_current = 1
reset
ac dec 40 100 10g

* Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)), v and i from the two injections
let loop_dm = -1/(1-1/(2*(ac1.i(vprobe_p)*ac2.v(ota_p)-ac1.v(ota_p)*ac2.i(vprobe_p))+ac1.v(ota_p)+ac2.i(vprobe_p)))
let loop_cm = -1/(1-1/(2*(ac3.i(vprobe_p)*ac4.v(ota_p)-ac3.v(ota_p)*ac4.i(vprobe_p))+ac3.v(ota_p)+ac4.i(vprobe_p)))
let loop_phi1 = -1/(1-1/(2*(ac5.i(vprobe_p)*ac6.v(ota_p)-ac5.v(ota_p)*ac6.i(vprobe_p))+ac5.v(ota_p)+ac6.i(vprobe_p)))
let gain = (ac1.v(ota_p)-ac1.v(ota_n))/(ac1.v(xintegrator1.summing_n)-ac1.v(xintegrator1.summing_p))
let gain_db = db(gain)
let loop_dm_db = db(loop_dm)
let loop_cm_db = db(loop_cm)
let loop_phi1_db = db(loop_phi1)
let margin_dm = 180 + 180/pi*cph(loop_dm)
let margin_cm = 180 + 180/pi*cph(loop_cm)
let margin_phi1 = 180 + 180/pi*cph(loop_phi1)
let frequency_mhz = frequency/1e6

* Each measure prints its figure. The crossing taken is the first above 100 Hz, where every
* loop gain is above one.
meas ac dc_gain_db find gain_db at=1k
meas ac phase_margin_deg find margin_dm when loop_dm_db=0
meas ac cm_phase_margin_deg find margin_cm when loop_cm_db=0
meas ac phase_margin_phi1_deg find margin_phi1 when loop_phi1_db=0
meas ac ugbw_mhz find frequency_mhz when loop_dm_db=0
.endc

.end
