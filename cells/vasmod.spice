* Vasmod analog top. The DWA logic sits beside it and closes the loop from therm to sel.

.subckt vasmod vinp vinn vrefp vrefn vcm ibias clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 phi1 vdd vss

xbias ibias vcmi iota1 iota2 vdd vss bias

xclock clk vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe vdd vss clockgen

* The OTA outputs and the integrating capacitors' plates join here, where the stability decks break them.
xintegrator1 vinp vinn up un x1p x1n x1p x1n vcm vcmi vrefp vrefn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota1 vdd vss integrator1

xintegrator2 x1p x1n x2p x2n x2p x2n vcm vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost iota2 vdd vss integrator2

xquantizer up un x1p x1n x2p x2n vcm vrefp vrefn
+ phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd vss quantizer

cwire_vcmi vcmi vss 40f
* vcmi runs to both integrators, estimate
.ends vasmod
