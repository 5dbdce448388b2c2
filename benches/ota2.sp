OTA2 loop stability in integrator2, phi1, Tian probe
* AC figures of the second integrator's amplifier in its integrating phase (phi1), loaded by
* the quantizer cell, whose summers sample u, x1 and x2 in phi1. A Tian probe in each half
* breaks both the differential and the common-mode loop between the amplifier output
* (ota_out) and the integrating capacitors' plates (x2), where the CMFB senses. The phases
* are static levels.

.include ../cells/integrator2.spice
.include ../cells/quantizer.spice

.param inject_current = 0 ; Tian probe: 0 voltage injection, 1 current injection
.param side_n = -1 ; -1 differential, +1 common-mode injection
.param boost = {0.94 * (0.9 + vdd)} ; boosted phase level, r (vcm + vdd) with the booster's r of 0.94

* bench supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibench vdd ibias 20u ; bench bias current
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vx1p x1p 0 0.9 ; x1 held at vcm, where OTA1 holds it in phi1
vx1n x1n 0 0.9
vup up 0 0.9 ; u held at vcm, as the input switches drive it in phi1
vun un 0 0.9

* static phases, phi1 high
vphi1 phi1 0 {vdd}
vphi1_b phi1_b 0 0
vphi1d phi1d 0 {vdd}
vphi1d_b phi1d_b 0 0
vphi1d_boost phi1d_boost 0 {boost}
vphi2 phi2 0 0
vphi2_b phi2_b 0 {vdd}
vphi2d phi2d 0 0
vphi2d_b phi2d_b 0 {vdd}
vphi2d_boost phi2d_boost 0 0
vstrobe strobe 0 0 ; the comparators in reset

* The OTA1 reference is unused here and sinks from vdd.
xbias ibias vcmi vdd iota2 vdd 0 bias

xintegrator2 x1p x1n ota_p ota_n x2p x2n vcm vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota2 vdd 0 integrator2

* Tian probe, one per half
vprobe_p ota_p x2p dc 0 ac {1 - inject_current}
iprobe_p 0 ota_p dc 0 ac {inject_current}
vprobe_n ota_n x2n dc 0 ac {side_n * (1 - inject_current)}
iprobe_n 0 ota_n dc 0 ac {side_n * inject_current}

* quantizer, as in the analog top
xquantizer up un x1p x1n x2p x2n vcm vrefp vrefn
+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd 0 quantizer

* Operating-point fixtures. The summing nodes and the CMFB control node only see capacitors
* and off switches, so their levels are set by charge that the static phases cannot carry.
* Each gets a 1 TH inductor, a short at DC and open above about 1 Hz: the summing nodes to
* vcmi, and the CMFB node to the level its swap capacitors settle it to when switching,
* ibias + (x2p + x2n) / 2 - vcm.
lsumming_p xintegrator2.summing_p vcmi 1t
lsumming_n xintegrator2.summing_n vcmi 1t
ecmfb_a cmfb_a 0 x2p 0 0.5
ecmfb_b cmfb_b cmfb_a x2n 0 0.5
ecmfb_c cmfb_c cmfb_b iota2 vcm 1
lcmfb cmfb_c xintegrator2.xota.cmfb 1t
* The summers' top plates float in phi1. Each is tied to the level it reaches from vdd when
* the bottom plates leave vcm, counted over the 24 MIM units alone. With u, x1 and x2 at vcm
* only comparator c's threshold units move it, by (3 - c) (vrefp - vrefn) / 24 on the
* positive side and the opposite on the negative.
etop_p0 top_level_p0 vdd vrefp vrefn {3 / 24}
etop_n0 top_level_n0 vdd vrefp vrefn {-3 / 24}
ltop_p0 top_level_p0 xquantizer.top_p0 1t
ltop_n0 top_level_n0 xquantizer.top_n0 1t
etop_p1 top_level_p1 vdd vrefp vrefn {2 / 24}
etop_n1 top_level_n1 vdd vrefp vrefn {-2 / 24}
ltop_p1 top_level_p1 xquantizer.top_p1 1t
ltop_n1 top_level_n1 xquantizer.top_n1 1t
etop_p2 top_level_p2 vdd vrefp vrefn {1 / 24}
etop_n2 top_level_n2 vdd vrefp vrefn {-1 / 24}
ltop_p2 top_level_p2 xquantizer.top_p2 1t
ltop_n2 top_level_n2 xquantizer.top_n2 1t
ltop_p3 vdd xquantizer.top_p3 1t
ltop_n3 vdd xquantizer.top_n3 1t
etop_p4 top_level_p4 vdd vrefp vrefn {-1 / 24}
etop_n4 top_level_n4 vdd vrefp vrefn {1 / 24}
ltop_p4 top_level_p4 xquantizer.top_p4 1t
ltop_n4 top_level_n4 xquantizer.top_n4 1t
etop_p5 top_level_p5 vdd vrefp vrefn {-2 / 24}
etop_n5 top_level_n5 vdd vrefp vrefn {2 / 24}
ltop_p5 top_level_p5 xquantizer.top_p5 1t
ltop_n5 top_level_n5 xquantizer.top_n5 1t
etop_p6 top_level_p6 vdd vrefp vrefn {-3 / 24}
etop_n6 top_level_n6 vdd vrefp vrefn {3 / 24}
ltop_p6 top_level_p6 xquantizer.top_p6 1t
ltop_n6 top_level_n6 xquantizer.top_n6 1t
* The comparators' SR latches hold a decision through the reset. Without a starting guess the
* operating point finds their metastable balance, so each starts from the decision of y = 0.
.nodeset v(therm0)={vdd} v(therm1)={vdd} v(therm2)={vdd} v(therm3)={vdd} v(therm4)=0 v(therm5)=0 v(therm6)=0

.control
set num_threads=1

* differential (ac1, ac2), then common mode (ac3, ac4)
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

* Tian: T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)), v and i from the two injections
let loop_dm = -1/(1-1/(2*(ac1.i(vprobe_p)*ac2.v(ota_p)-ac1.v(ota_p)*ac2.i(vprobe_p))+ac1.v(ota_p)+ac2.i(vprobe_p)))
let loop_cm = -1/(1-1/(2*(ac3.i(vprobe_p)*ac4.v(ota_p)-ac3.v(ota_p)*ac4.i(vprobe_p))+ac3.v(ota_p)+ac4.i(vprobe_p)))
let gain = (ac1.v(ota_p)-ac1.v(ota_n))/(ac1.v(xintegrator2.summing_n)-ac1.v(xintegrator2.summing_p))
let gain_db = db(gain)
let loop_dm_db = db(loop_dm)
let loop_cm_db = db(loop_cm)
let margin_dm = 180 + 180/pi*cph(loop_dm)
let margin_cm = 180 + 180/pi*cph(loop_cm)
let frequency_mhz = frequency/1e6

* Each measure prints its figure. The crossing taken is the first above 100 Hz, where every
* loop gain is above one.
meas ac dc_gain_db find gain_db at=1k
meas ac phase_margin_deg find margin_dm when loop_dm_db=0
meas ac cm_phase_margin_deg find margin_cm when loop_cm_db=0
meas ac ugbw_mhz find frequency_mhz when loop_dm_db=0
.endc

.end
