OTA1 DC gain in the drawn first integrator alone, integrating phase
* The amplifier's loop through Ci1 is broken by a voltage source between its output and the
* integrating capacitors' plates, as in the ota1 bench, and the gain is read from the summing
* nodes to the output at 1 kHz. Bias, vcmi and the next stage's Cs2 are ideal here.

.include ../cells/integrator1.spice

.param boost = {0.94 * (0.9 + vdd)} ; boosted phase level, r (vcm + vdd) with the booster's r of 0.94

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.3 ; 60 uA into 5 kohm in the bias block
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vinp vinp 0 0.9 ; input held at vcm
vinn vinn 0 0.9
iota1 iota1 0 20u ; the bias block's mirror into OTA1's reference

* phi2 high, phi1 low
vphi1 phi1 0 0
vphi1_b phi1_b 0 {vdd}
vphi1d phi1d 0 0
vphi1d_b phi1d_b 0 {vdd}
vphi1d_boost phi1d_boost 0 0
vphi2 phi2 0 {vdd}
vphi2_b phi2_b 0 0
vphi2d phi2d 0 {vdd}
vphi2d_b phi2d_b 0 0
vphi2d_boost phi2d_boost 0 {boost}

* DAC code: four of eight units selected
vsel_on sel_on 0 {vdd}
vsel_off sel_off 0 0

xintegrator1 vinp vinn up un ota_p ota_n x1p x1n vcm vcmi vrefp vrefn
+ sel_on sel_on sel_on sel_on sel_off sel_off sel_off sel_off
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota1 vdd 0 integrator1

* loop break, differential
vbreak_p ota_p x1p dc 0 ac 0.5
vbreak_n ota_n x1n dc 0 ac -0.5

* next stage's Cs2, sampling x1 in phi2
cnext_p x1p vcmi 100f
cnext_n x1n vcmi 100f

* Operating-point fixtures, as in the ota1 bench. The summing nodes and the CMFB control node
* see only capacitors and off switches, so each gets a 1 TH inductor, a short at DC and open
* above about 1 Hz: the summing nodes to vcmi, and the CMFB node to the level its swap
* capacitors settle it to when switching, ibias + (x1p + x1n) / 2 - vcm.
lsumming_p xintegrator1.summing_p vcmi 1t
lsumming_n xintegrator1.summing_n vcmi 1t
ecmfb_a cmfb_a 0 x1p 0 0.5
ecmfb_b cmfb_b cmfb_a x1n 0 0.5
ecmfb_c cmfb_c cmfb_b iota1 vcm 1
lcmfb cmfb_c xintegrator1.xota.cmfb 1t

.control
set num_threads=1
ac dec 20 100 1meg
let gain_db = db((v(ota_p)-v(ota_n))/(v(xintegrator1.summing_n)-v(xintegrator1.summing_p)))
meas ac dc_gain_db find gain_db at=1k
.endc

.end
