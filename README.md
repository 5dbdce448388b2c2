# Vasmod

Vasmod is a second-order switched-capacitor delta-sigma modulator on SKY130 for the receive path of a wireline transceiver. It converts a 625 kHz band at 20 MS/s (OSR 16) with an 8-level quantizer and data-weighted averaging (DWA) of its DAC, from one 1.8 V analog rail (1.62 to 1.98 V, -40 to 85 C). Full scale is 1.6 V peak-to-peak differential.

The loop feeds the input forward to the quantizer, so the signal transfer function is one and both integrators carry only shaped quantization noise. Their swings stay near one quantizer step, which is what makes the 1.62 V supply workable. With a1 = a2 = b1 = b2 = 1 the noise transfer function is (1 - z^-1)^2.

```
             +------------------------------------------------------------+
 vinp,vinn --+--> [integrator1] --x1--> [integrator2] --x2--+             |
             |       ^   ^                                  |             |
             |       |   +-- DAC: 8 rotating units + 1 fixed unit <--sel[7:0]-- [dwa] <--+
             |       |                                      v                     |    |
             +-----------------------u----------------> [quantizer] --therm[6:0]--+----+--> out
                                                        7 summing networks
 clk --> [clockgen] --> phi1 phi1d phi2 phi2d, boosted phases, strobe
 ibias --> [bias] --> OTA bias currents, vcmi
```


## Using it

The project needs ngspice 45 with its Icarus cosimulation library (ivlng), Icarus Verilog, the kit sky130A under $PDK_ROOT, Python 3 with numpy, scipy and pytest (requirements.txt), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make typ` | the whole modulator on transistors at the typical corner, 288 clocks at +0.25 FS DC with the DWA logic cosimulated; prints the mean code and its error |
| `make test` | the measurement code's tests (`python3 -m pytest -q tests`), as CI runs them |
| `make corners` | every bench at every corner of the lock, without mismatch |
| `make mc` | settling and quantizer with 30 fixed-seed mismatch samples at ss_hot, which also gives the first integrator's input-referred offset, then the whole modulator on four fixed-seed samples at ss_hot (1.62 V) |
| `make crossings` | each block's shortest bench at ss_cold and at the crossings of the ranges that no corner holds (sweeps/crossings.toml), outside CI |
| `make switches` | on-resistance of the bootstrapped and boosted switches from 0.4 to 1.4 V |
| `make signoff` | `signoff run signoff/vasmod.toml`, as CI runs it |
| `make layout` | draws the first-integrator core to build/layout/integrator1.gds with layout/integrator1.py ($PYTHON_EXE, which has the klayout module), and writes the drawn cells' schematics without their wire estimates for LVS |
| `make extract` | `signoff extract signoff/integrator1.toml integrator1`, the LVS match and the extracted netlist, capacitance only, in build/extracted/integrator1.spice |
| `make model`, `make sndr`, `make datasheet` | not built yet; each stops with a message, and signoff/pending lists them |

CI (`.ci/run`) installs what it uses, runs `make test` and `make layout`, then `signoff run` on each configuration in signoff/ (vasmod.toml for the whole circuit, integrator1.toml for the drawn first-integrator core), and prints signoff/pending, the one list of what is not met or not built.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | analog rail 1.62 to 1.98 V, ground |
| vinp, vinn | in | input, common mode vcm, full scale +-0.8 V differential |
| vrefp, vrefn | in | DAC references, 1.3 V and 0.5 V |
| vcm | in | 0.9 V, input and output common mode |
| ibias | in | 20 uA from the bench, sunk by an NMOS diode |
| clk | in | 20 MHz, 50% duty |
| therm0 to therm6 | out | comparator decisions, thermometer code |
| sel0 to sel7 | in | DAC unit selection from the DWA logic |
| phi1 | out | phase 1, the DWA pointer's clock |

The DWA logic (rtl/dwa.sv, with rst_n and dwa_en) sits beside the analog top `vasmod` and closes the loop from therm to sel.

## Design

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.spice | cascode NMOS mirrors from ibias, vcmi of about 0.3 V from a poly resistor |
| clockgen | cells/clockgen.spice | non-overlapping phases from taps of one delay line, delayed falling edges, two clock boosters bootstrapped from a lift level that rises to vcm over the first clocks after power-up, phi2d_boost held on until the first clock, comparator strobe |
| bootstrap_switch | cells/bootstrap_switch.spice | input sampling switch with its gate at the input plus vdd |
| ota1, ota2 | cells/ota1.spice, cells/ota2.spice | fully differential two-stage Miller OTAs, PMOS input folded into NMOS cascodes, switched-capacitor CMFB sensing on the integrating capacitors' side |
| integrator1 | cells/integrator1.spice | Cs1 = Ci1 = 560 fF, nine 80 fF DAC units per side joined to their references through transmission gates, input and reference switches, OTA1 |
| integrator2 | cells/integrator2.spice | Cs2 = Ci2 = 100 fF, OTA2 |
| comparator | cells/comparator.spice | StrongARM latch with NMOS inputs and a NAND SR latch |
| quantizer | cells/quantizer.spice | seven passive summing networks of 20 fF units with equal threshold capacitance, one bootstrap a side for their u samplers released at the strobe, threshold drivers released at phi1d's fall with half-size dummies, seven comparators |
| vasmod | cells/vasmod.spice | the analog top |
| dwa | rtl/dwa.sv | one-hot pointer ring, one AND-OR level from therm to sel, reset released on the second phi1 edge |

Every switch is kept away from mid-rail or has its gate boosted, because no kit switch conducts near 0.9 V at 1.62 V and -40 C. The OTAs' inputs sit at vcmi = 0.3 V behind plain NMOS switches, the input is sampled through bootstrapped switches, switches at nodes near vcm take a boosted phase of about 0.94 (vcm + vdd), sized so that a switch at 0.7 V sees at most vdd + 0.1 V from gate to source, and the summers' top plates reset to vdd. The review of the plan and the cases that changed it are in doc/design_review.rst, and the failures met while designing in doc/design-notes.md.

## Layout

The first-integrator core (OTA1 with its CMFB, the two bootstrapped input switches, Cs1, Ci1 and the 18 DAC units with their switches) is drawn by layout/integrator1.py from the kit's layers. OTA1's input pair is common-centroid with dummies, and Cs1, Ci1 and the DAC units share one common-centroid array of cap_mim_m3_1 units inside a dummy ring. The drawn cell is 274.6 by 569.7 um, 156,457 um^2 as signoff's LVS reports it. Tracks and spines beside the boosted phases, the sampling and summing plates, u, x1 and the input switches' phi1d and phi1d_b run at a 2 um pitch instead of 0.7 um, and the switches on the boosted phases sit at the start of their rows, next to the spines. signoff/integrator1.toml holds its DRC (Magic and the kit's KLayout deck), its LVS, a planted fault (one DAC unit's via left out, which LVS catches) and OTA1's gain on the extracted netlist at the four corners. The other benches still simulate the schematic, because on the extracted netlist the settling bench still misses the gate stress row, as doc/design-notes.md and signoff/pending say.

![The first-integrator core as drawn, written by layout/picture.py](doc/integrator1.png)

## Results

Every figure below is from the schematic and comes from one `signoff run signoff/vasmod.toml`, made by `.ci/run` on a clean clone of commit bbe5a2d, which ended in SIGNOFF OPEN. The same run signed off the drawn first-integrator core alone (signoff/integrator1.toml, SIGNOFF PASS), with OTA1's gain of 58.2 to 60.5 dB on its extracted netlist. The model, the DWA bench and flow are not built yet, so their rows stand in signoff/pending.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| function_typ | at most 0.03 FS | mean code 0.2500 FS over the 256 clocks after the first 32, at +0.25 FS | tt |
| function_corners | at most 0.05 FS | mean code 0.2500 FS at tt, ss_hot and ff_cold, 0.2511 FS at ss_cold | all four |
| startup | at most 32 clocks | 3 to 6 clocks from the start of the ramp until both common modes stay within 50 mV of vcm | all four |
| power_typ | at most 9 mW | 3.64 mW from vdd, the references and vcm | tt |
| settling | at most 0.5% | at most 0.0044% | all four |
| yield_settling | at least 29 of 30 | 30 of 30 settled, worst 0.027% | ss_hot, 30 samples |
| window | at least 0 ns | 0.092 ns at ff_cold, 1.19 ns at tt, 2.93 and 3.86 ns at ss | all four |
| ota1_gain | at least 46 dB | 58.1 to 60.4 dB | all four |
| ota1_phase_margin | at least 55 deg | 90.3 to 105.1 deg | all four |
| ota1_cm_phase_margin | at least 45 deg | 98.7 to 103.7 deg | all four |
| ota2_phase_margin | at least 55 deg | 70.9 to 76.7 deg | all four |
| ota2_cm_phase_margin | at least 45 deg | 101.0 to 105.0 deg | all four |
| gate_overstress | at most vdd + 0.1 V | vdd + 0.073 to 0.091 V in the settling run | all four |
| boost_level | at least 2.31 V | 2.34 to 2.70 V in the settling run | all four |
| modulator_gate_overstress | at most vdd + 0.1 V | vdd + 0.069 to 0.077 V at tt, ss_hot and ff_cold, vdd + 0.119 V at ss_cold in start-up: unmet | all four |
| modulator_boost_level | at least 2.31 V | 2.34 to 2.70 V after start-up | all four |
| yield_comparator_offset | at most 0.125 steps | 0.020 to 0.073 steps | ss_hot, 30 samples |
| yield_comparator_delay | at most 5 ns | 3.54 to 3.65 ns in 29 samples; comparator 0's latch did not move at one delay step in sample 28, which reads 25 ns: unmet | ss_hot, 30 samples |
| quantizer_systematic_trip (project row) | at most 0.02 steps with no mismatch | 0.0022 to 0.0068 steps | all four |

signoff/pending says what is known of each miss. The bench checked at every clock that the DAC selected as many units as therm had ones. The first-integrator core's settling rows were also run on its extracted netlist, outside CI, and missed, as doc/design-notes.md records.

## Run time

The run above took 69 minutes of wall time on 8 cores, and its benches 519 minutes of CPU, against the 200 that would let CI end within 120 minutes on 2 cores. The quantizer's 30 samples and four corners took 287 minutes (up to 10.5 minutes a run, against the 3 budgeted), the whole-circuit bench 147 minutes over its four corners (up to 40 minutes a corner, about 8 s of CPU a clock, against 4), the 34 settling runs 83 minutes, and the ota1 and ota2 decks about 1.5 minutes. The CI run of 8bbbbdf took 1,246 minutes of CPU. KLU in every bench and reltol = 3e-4 in the quantizer bench made most of the difference, as doc/design-notes.md records. `make typ` runs the tt corner alone, up to 40 minutes of one core as in the run above. `.ci/run` prints each bench's runs, total and longest time through `python3 -m vasmod_measure.bench_times`, which takes them from the file times of the run folders, because report.json keeps only the time of each check and decks with a .control block print no elapsed time.
