# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

## Amplifiers and bias

**Plain PMOS starve at the slow cold corner.** A pfet_01v8 of L = 0.35 um or more has a threshold near 1 V and carries almost no current at ss and -40 C from 1.62 V. Every PMOS in the OTAs is therefore the low-threshold pfet_01v8_lvt.

**NMOS loads put the PMOS input pair in triode.** With the inputs at vcmi = 0.3 V, active NMOS loads held the pair's drains at 0.67 to 0.74 V and the gain fell to 28 to 39 dB. The pair now folds into NMOS cascodes at about 0.25 V, which gives 58 to 60 dB.

**A capacitive CMFB on the first stage was positive feedback.** Through two inverting stages the sensed common mode came back with the wrong sign. The CMFB now acts on part of the second-stage PMOS loads.

**The nulling resistor was too large.** At 1.6 kohm against a 1/gm of 170 ohm the loop gain stayed flat near 0 dB from 0.3 to 1 GHz. It was resized with the compensation capacitor.

**The phi1 margin depends on the summer switch.** With the summer's switch at about 100 ohm instead of the 400 ohm first assumed, OTA1's phase margin in phi1 fell to 47 degrees at tt. Raising the nulling resistor from 530 to 980 ohm restored 52 to 62 degrees.

**The stand-in summers understated the phi1 margin and overstated the window.** The ota1, ota2 and settling benches loaded x1, x2 and u with 1 pF through 100 ohm until the quantizer cell existed. With the cell itself as the load (`signoff sim signoff/vasmod.toml ota1 --corner C --samples 0` and the same for ota2 and settling, schematic, at tt, ss_cold and ff_cold), OTA1's phi1 margin rose from 52 to 62 degrees to 65 to 77, OTA2's margin from 63 to 67 degrees to 69 to 74, and the settling window fell by 0.10 to 0.15 ns because the strobe now drives eight comparators, one more than the analog top. In the AC decks every SR latch then sat at its metastable balance, so a .nodeset starts each from the decision at y = 0, and each summer top plate gets a 1 TH inductor to its charge-shared level. A settling run costs about 1.9 times the CPU of the stand-in's, mostly in the seven comparators.

**Static phases leave nodes without a DC level.** In the AC decks the summing nodes and the CMFB control node see only capacitors and open switches. Each gets a 1 TH inductor to its switched steady-state level, which is a short at DC and open above about 1 Hz. Such inductors stop a transient ("timestep too small"), so they stay in the AC decks.

**One wide finger ran 7% high.** A single 2 um finger at 10 uA in the bias mirror disagreed with its reference by 7%. Two 1 um fingers agree within 0.8%.

## Clocks and switches

**A booster recharged to vcm needed a huge capacitor.** Sharing its charge with 0.5 pF of switch gates that start at 0 V, a boost capacitor charged to vcm would have to be about 26 times the load. The boost capacitor's top plate is charged to vdd instead, and the boosted level is set by the ratio of 1.9 pF to the load. The level therefore moves with the load, which leaves 0.09 V of margin at ff_cold.

**The booster's pass PMOS never turned on at ss_cold.** Its floating gate was coupled up with the top plate. The gate is now pulled to vcm before the bottom plate rises and held there by an NMOS gated by the top plate.

**The top plate overshot to 3.3 V.** The bottom plate rose before the pass device conducted. The bottom-plate drive now comes two delay stages later.

**The recharge PMOS saw 2.7 V from gate to drain.** Gated by the output, it returned charge to vdd. Its gate now follows the top plate and is pulled low only after the bottom plate falls.

**The boosted phases over-boosted their real load.** The booster above lifted a capacitor precharged to vdd by vdd, so its level was 2 vdd Cb / (Cb + CL). Sized for the switch bench's 0.5 pF, it reached 3.0 to 3.4 V on the top's real load of about 0.1 pF, and the settling bench's gate stress read 0.90 to 1.05 V over vdd, worst on a DAC series switch. The booster now shares a precharged 1.6 pF with its load and then lifts the bottom plate to vcm, so out settles at r (vcm + vdd), with r = Cb / (Cb + CL + Cp) of 0.933 to 0.943 against a window of 0.917 (2.31 V at 1.62 V) to 0.965 (a 0.7 V node at 1.98 V). The load was counted from the netlists at 42 um of 0.15 um gates on phi1d_boost and 40 um on phi2d_boost, about 1.05 fF/um, and the switch bench now carries that load.

**The booster's bottom plate fell to -0.6 V.** The load's charge left through it when the pass device closed. A 16 um NMOS now holds it until out has shared the charge, and only then does the lift to vcm begin.

**The booster's end-of-phase order matters.** Out pulled down before the bottom plate fell would put vcm + vdd across the recharge device, and a vcm path gated by out would short vcm to vss. The pass device and the vcm path open first, the bottom plate falls, and out is pulled down last. The lift's last part is a low-threshold PMOS whose well sits at vcm, because the NMOS stops near 0.6 V at ss, 1.62 V, -40 C, and with 2 um it took over 3 ns there.

**The DAC's series switch became a transmission gate that never closed at ss_cold.** Its gating senses phi2d_boost through an NMOS whose gate is at vdd, so that the logic never sees the boosted level. A plain NMOS passed only 0.8 V at ss, 1.62 V, -40 C, the gates closed late, and x1 peaked at 355 mV. A low-threshold sense device, a skewed inverter and a keeper now read the boosted phase, and x1 peaks at 244 mV there.

**phi1d_boost must fall with phi1d.** Decoded from ck it fell 0.5 ns before phi1d at ss, and decoded from s1 it fell 0.3 to 0.7 ns after and moved the quantizer's outer trips out by up to 52 mV at tt. It is now decoded from ck delayed by two inverters.

**Long-channel delay stages overshot the rails.** Their gate-to-drain capacitance coupled each edge back 0.14 to 0.19 V past vdd and vss, which the gate stress check counts. The stage now takes its delay from long series devices whose gates sit at the rails, behind short input devices, and nodes of 1 to 2 fF carry their wire estimates of at least 3 fF.

**An ideal capacitor damped the first delay tap.** ck's fast edges reach s1 through the first stage's gate, and a plain 3 fF capacitor on s1 held it near the rails. No kit device stood for it, against the specification's rule that no ideal element stands in the IP's analog blocks, and no check read the cells for such elements. tests/test_kit_devices.py now fails on any plain element in cells/ other than a capacitor named and commented as a wire estimate, and s1 carries a 1.1 by 1.1 um cap_mim_m3_1 of 3.1 fF at typical, 2.4 fF with the kit's low capacitors and 3.8 fF with its high ones. Each variant ran on the cells of 86e8b95 with only s1's capacitor changed, through `signoff sim signoff/vasmod.toml settling --corner ff_cold` (schematic) and a 10-clock copy of the whole-circuit bench's ss_cold deck (from `signoff sim signoff/vasmod.toml modulator --corner ss_cold --samples 0`, schematic, run by hand in ngspice on one core), whose gate stress is read on the bench's device scope.

| s1's capacitor | s1 at ff_cold | Window at ff_cold | Settling gate stress at ff_cold | Whole-circuit stress at ss_cold, ramp and first clock | Clocks 2 to 11 |
|---|---|---|---|---|---|
| ideal 3 fF | vdd + 0.080 V | 0.0937 ns | vdd + 0.0893 V | vdd + 0.127 V | vdd + 0.087 V |
| none | vdd + 0.093 V | not measured | not measured | vdd + 0.123 V | vdd + 0.088 V |
| MIM, 1.1 by 1.1 um | vdd + 0.082 V | 0.0922 ns | vdd + 0.0893 V | vdd + 0.115 V | vdd + 0.085 V |
| MIM, 1.3 by 1.3 um | vdd + 0.079 V | 0.0935 ns | vdd + 0.0893 V | vdd + 0.128 V | vdd + 0.089 V |

The 1.1 um capacitor is the one kept, as it is nearest 3 fF at typical. The start-up stress on summer 6's u reset switch moves by a tenth between variants that change only a few femtofarads on s1, so it is sensitive to the edges' timing rather than set by this capacitor. The copy with the ideal capacitor read the same vdd + 0.127 V as the full bench in the CI run of 3012593. On the extracted first-integrator core at ff_cold (`signoff sim` on a copy of signoff/vasmod.toml with the drawn cells' layout keys, `--samples 0`), the kept capacitor moved the window from -0.099 to -0.103 ns, the gate stress on the phi1d booster's bottom_in device from vdd + 0.242 to 0.241 V and the error from 0.106 to 0.108%, and left the boosted level at 2.47 V. The same runs at tt and ss_cold, with patience = 3 as they shared the machine with a CI run, read a window of 0.90 and 3.31 ns, a gate stress of vdd + 0.180 and 0.178 V, a boosted level of 2.33 and 2.08 V and an error of 0.071 and 0.085% with the kept capacitor, each within 2% of the ideal one's figure. At ss_hot the bench gave no figure with either capacitor, because x1 still moved 0.059 mV at the end of the second integration's stretched phi2.

**The kit capacitor drew the mismatch samples anew.** Its model draws a mismatch number for each instance, and under a fixed seed every device drawn after it then takes other numbers, as a three-instance ngspice deck outside the project showed. The 30 ss_hot samples of the CI run of 8bbbbdf (`.ci/run`, schematic) are therefore a new draw, not the samples of the run of 3012593. In that run the worst settling sample read 0.028% where the run of 3012593 read 0.019%, ss_cold's mean code moved from 0.2500 to 0.2511 FS and its start-up gate stress from vdd + 0.127 to 0.115 V, and comparator 0's memory showed in samples 26 and 28 where it had shown in six. Sample 22 failed the offset row, which every sample of the run of 3012593 met. Its integrators hold x1 and x2 at 17 and 41 mV, which move y against the quantizer bench's codes by about 57 mV, where the bench's 128 mV window leaves room for about 24 mV. Comparators 5 and 6 then read the same at every trial and take the window's edge, 0.28 steps and 25 ns, while comparators 0 to 4 of that sample read 0.005 to 0.018 steps. A copy of the bench with eight search steps over 256 mV, run by hand on the sample's header and netlist from that run, read 0.049 steps and 3.61 ns for sample 22, and the same 0.056 steps and 3.61 ns for sample 21 as the run itself. In sample 22 the comparators meet the row, and the bench's window is what misses. Keeping the plain capacitor to keep the earlier draw would choose the samples, so the kit device stays. The bench now searches 256 mV, as the quantizer's notes below record.

**The input bootstrap's bottom plate fell to -0.4 V at turn-on.** It floated while the top plate shared its charge with the gate, which put 0.40 V over vdd on a device. An 8 um NMOS now holds it for five gate delays, and the gate pull-down waits one gate after the phase falls.

**Operating-point inductors stalled the transient.** A 1 TH inductor, used to give floating nodes their DC level, stopped the settling run at the first clock edge. 1 kH works and passes under 1e-18 C during the run.

**An OTA's offset railed x1 in mismatch samples.** With the summing nodes held at vcmi for the operating point, x1 started at -1.4 V, which gave 0.54% error and two of three samples unsettled. The settling deck now starts x1 and x2 at vcm with .ic.

**The comparators' gated clock left g1 at ff_cold.** The quantizer holds its comparators' clock until both u samplers' gates are down, and with the gates released by phi1d the window read -0.343 ns at ff_cold in the CI run of ce45208. A faster gating logic alone reached -0.228 ns, as the Quantizer section records. Four more trials were run with `signoff sim signoff/vasmod.toml settling --corner C --samples 0` on the schematic, each on its own commit.

| Trial | Commit | Corners | Window | Gating | g1 | phi1, phi2 at ss_cold |
|---|---|---|---|---|---|---|
| g1 two delay stages longer, phi2 rising at clk fall + 23 tau | 50ce2b2 | ff_cold | -0.072 ns | 0.595 ns | 3.70 ns | not run |
| and the u samplers released at the strobe through minimum logic | 7dc2abc | ff_cold | -0.037 ns | 0.560 ns | 3.70 ns | not run |
| and that logic sized for the release edge | 9381f3d | ff_cold, tt, ss_hot, ss_cold | 0.098, 1.199, 2.931, 3.857 ns | 0.418 to 0.847 ns | 3.70 to 9.92 ns | 18.62, 20.20 ns |
| and phi2's fall moved two stages later, so that phi1 gives up the two stages | 31c5a25 | ff_cold, tt, ss_hot, ss_cold | 0.095, 1.188, 2.922, 3.850 ns | 0.418 to 0.847 ns | 3.69 to 9.91 ns | 17.88, 20.94 ns |

The g1 trial gained 0.27 ns at ff_cold and no more, because tau is shortest there. Released at the strobe through a minimum inverter and a 1 um NAND, release_b rose only 0.19 ns after the strobe, because a 1 um PMOS carried 20 fF of bootstrap logic. With a 4 um PMOS on that edge it rises 0.08 ns after the strobe at ff_cold and 0.11 ns at tt, the gates pass 0.5 V 0.16 and 0.22 ns after the strobe, and the comparators' clock follows at 0.42 and 0.58 ns. The third trial shortened phi2 to 20.20 ns at ss_cold, under the plan's 20.5 ns, so in the fourth phi1 and phi1d rise two stages later with phi2's and phi2d's fall, and phi2 keeps its width. Read from the ff_cold and tt rawfiles of 9381f3d, phi1 falls 0.16 and 0.28 ns before the strobe, so the u samplers' gates pass 0.5 V 0.32 and 0.50 ns after phi1 falls and 0.14 and 0.23 ns before phi1d falls, away from Cs1's sampling instant and from the decision. The fourth trial is the cell kept. Every settling row held in it at the four corners, with errors of 0.00006% to 0.0044% against 0.5%, a gate stress of 0.076 to 0.092 V over vdd and a lowest boosted level of 2.363 V at ss_cold. `signoff sim signoff/vasmod.toml quantizer --corner ss_hot --samples 0` (schematic, no mismatch) on 31c5a25 and on the cells of ed3f3af read a delay of 3.613 ns against 4.090 ns, an offset of 0.0067 steps for both, every trip within 0.01 mV of the other run's, and a bootstrap stress of vdd + 0.070 V against 0.073 V. The quantizer's 30 mismatch samples and the full whole-circuit bench were not run on it. A 10-clock copy of the whole-circuit bench's ss_cold deck (from `signoff sim signoff/vasmod.toml modulator --corner ss_cold --samples 0`, schematic, with the clock generator of 31c5a25, run by hand in ngspice on one core in 128 s) read the start-up stress on the bench's device scope as before, vdd + 0.391 V on summer 6's x1 sampler in the first clock against 0.379 V, 0.123 V on the second integrator's track switch in the second, and at most 0.084 V in clocks 3 to 10, with the common mode of x1 at 0.71, 0.75, 0.82 and 0.86 V at the first four clock edges.

**A gradual boost left the first clock's overstress on a floating reset plate.** At ss_cold the first clock after the supply ramp put vdd + 0.391 V on summer 6's x1 sampler, because phi1d_boost reached 2.38 V while one side of x1 was still near 0.38 V. The boosters now lift their bottom plates to lift_level instead of vcm. lift_level charges from vcm through a long NMOS into 1.8 pF after power-up, so the first boosted clocks stay near their plain level, and a detector ties it to vcm through a low-threshold PMOS once it passes its trip. A latch set by the supply's rise and cleared by the first clock holds phi2d_boost on until then, so that the bottom plates it resets do not float through the ramp. Each trial ran on a 10-clock copy of the whole-circuit bench's ss_cold deck (from `signoff sim signoff/vasmod.toml modulator --corner ss_cold --samples 0`, schematic, run by hand in ngspice on one core in about 2 minutes), and the gate stress was read over the whole copy on the bench's device scope. The first row is the cell before the change, rerun for this table.

| Trial | Commit | Clock 1 | Clock 2 | Clocks 3 to 10 | lift_level at clock edges 1, 2, 3 and 11 |
|---|---|---|---|---|---|
| no soft start | 2fa0efa | 0.391 V, summer 6's x1 sampler | 0.123 V, second integrator's track switch | 0.084 V | vcm |
| bottom plates lifted to lift_level, charged through L = 4 um | e11fd02 | 0.126 V, summer 6's u reset switch | 0.093 V | 0.089 V | 0.12, 0.25, 0.32, 0.44 V |
| and phi2d_boost held from power-up to the first clock | 2a383b7 | 0.105 V, the same switch | 0.075 V | 0.089 V | 0.36, 0.40, 0.42, 0.44 V |
| and L = 2 um with a low-threshold detector | d46847e | 0.104 V, the same switch | 0.076 V | 0.085 V | 0.38, 0.46, 0.49, 0.53 V |
| and L = 1 um with a detector load of L = 4 um | 8e3be41 | 0.109 V, the same switch | 0.078 V | 0.082 V | 0.43, 0.54, 0.58, 0.89 V |

The figures are over vdd. With L = 4 um and 2 um the lifts drew lift_level down as fast as it charged, so it stopped below the detector's trip and the boosted level stayed low for the whole run. With L = 1 um it trips in the third clock. The common mode of x1 at the first four clock edges read 0.72, 0.73, 0.82 and 0.86 V in the last trial against 0.71, 0.75, 0.82 and 0.86 V without the soft start, so the integrators did not stall as under the fixed hold. The remaining stress is summer 6's u bottom plate. Held on from power-up, the booster never charges its capacitor, so phi2d_boost follows the bottom plate to only 0.77 to 0.89 V through the ramp. The reset switch, whose source is at vcm, stays off, the plate follows the top plates to 1.58 V, and it reaches 1.705 V in the first clock while the switch's gate is at 0 V. The hold has to bring phi2d_boost to vdd during the ramp, not to the bottom plate's level.

The last trial is the cell kept. Copies of the same deck at tt and ff_cold, made from the ss_cold copy with the kit's corner, temperature and supply changed by hand, read at most vdd + 0.072 V at tt in every clock, and at ff_cold vdd + 0.108 V in the first clock on summer 0's x1 reset switch, whose bottom plate reaches 2.06 V while phi2d_boost is at 0 V, and at most 0.076 V in clocks 2 to 10. The same ff_cold copy on 2fa0efa read vdd + 0.188 V on that switch in the first clock and at most 0.078 V after it. `signoff sim signoff/vasmod.toml settling --corner ss_cold --samples 0` on 8e3be41 (schematic) met every settling row, with an error of 0.0019%, a window of 3.848 ns, a gate stress of vdd + 0.091 V and a lowest boosted level of 2.342 V against 2.363 V before, since lift_level settles 6 mV under vcm at ss_cold. At ff_cold the same bench on 8e3be41 met every settling row, with an error of 0.00028%, a window of 0.094 ns against 0.095 ns before, a gate stress of vdd + 0.089 V and a lowest boosted level of 2.697 V. At ss_hot a 10-clock copy made the same way read at most vdd + 0.068 V in every clock, with lift_level at 0.52 V at the first clock edge and 0.897 V from the second on, and `signoff sim signoff/vasmod.toml settling --corner ss_hot --samples 0` on 8e3be41 met every settling row, with an error of 0.0044%, a window of 2.922 ns, a gate stress of vdd + 0.076 V and a lowest boosted level of 2.358 V. The startup row, power and the full 288-clock bench were not run on it before the CI run.

## Integrators and the whole circuit

**The first integrator's offset leaves the headroom.** The settling bench takes the input-referred offset from the settled x1 of its stretched run, where u - v is -4U, +4U and -4U in turn. In `signoff sim signoff/vasmod.toml settling --corner ss_hot --samples 30` (schematic, commit 07a2fcf) it read a mean of +2.5 mV and a sigma of 16.8 mV differential, from -35.3 to +35.6 mV, so 3 sigma is about 50 mV or 0.063 of full scale. An ideal loop of the difference equations in a scratch Python script, outside the project, gave an SQNR at -3 dBFS of 62.6 dB with no offset, 62.0 to 63.2 dB at 50 mV of either sign and 61.4 to 62.1 dB at 150 mV, lost about 2 dB at 200 mV and collapsed at 300 mV, where the quantizer overloads. In the CI run of commit d05a1a1, with the repaired switch drive, the same 30 samples read a sigma of 14.6 mV, from -29.0 to +25.2 mV. The offset was therefore not reduced. Its 3 sigma of both signs is a case of the model.

**The DAC's gating logic cost simulation time.** Each unit first had a NAND and a NOR that gated its reference switches with phi2d, eleven transistors a unit and 198 in all. Every transistor is evaluated at every timepoint of the 288-clock run. A unit is now a reference inverter between vrefp and vrefn, driven by the sel path, and an NMOS series switch with a boosted phi2d gate, four transistors in all. sel moves only while phi2d is low, so the inverter's edges never reach the plate. The DAC levels (+7U with no unit selected, -9U with all eight) were checked on the integrator with an ideal amplifier before and after.

**A looser reltol broke the loop.** With reltol = 1e-3 the whole circuit ran about 1.8 times faster, but over the first 13 clocks at tt its codes ran to 0 and 7 and x1 swung by three steps, where reltol = 1e-4 gave codes of 3 to 5 and x1 within one step. The charge on the floating summing nodes was taken to be kept too loosely at 1e-3, and the whole-circuit run keeps the configuration's 1e-4. The trial came before the lost changes of sel described below, which give the same symptom, and it has not been repeated since.

**The looser reltol holds once sel changes are kept.** The trial was repeated after the cosimulation fix below, on copies of the modulator bench's deck at tt (from `signoff sim signoff/vasmod.toml modulator --corner tt`, schematic, commit 07a2fcf, 288 clocks, each run by hand in ngspice on one core of a loaded machine), with the tolerance set after the header.

| Tolerance | CPU a clock | Mean code | x1 | x2 | Clocks at codes 3, 4, 5, 6 |
|---|---|---|---|---|---|
| reltol = 1e-4, the configuration's | 6.9 s | 0.2500 FS | -0.233 to 0.218 V | -0.120 to 0.125 V | 18, 129, 104, 5 |
| reltol = 1e-3 | 2.5 s | 0.2511 FS | -0.229 to 0.217 V | -0.120 to 0.133 V | 16, 132, 103, 5 |
| reltol = 1e-3, chgtol = 1e-13 | 1.7 s | 0.2511 FS | -0.262 to 0.218 V | -0.128 to 0.127 V | 23, 123, 100, 10 |

A change of 0.0011 FS is one code step in the sum over 256 clocks, the least that the mean can move. The code sequences part after the first tens of clocks in both loose runs, as a loop with a quantizer does from any small difference. chgtol widened the spread of codes and the swing of x1, so the whole-circuit bench takes reltol = 1e-3 alone, in its own deck.

**The trapezoidal rule rang at reltol = 1e-3.** The whole-circuit bench at 1e-3 with the new boosters read a gate stress of 0.32 to 0.48 V over vdd at tt, ss_hot and ss_cold, on logic nodes of a booster that swung to -0.37 V. In 41-clock copies of the tt deck (schematic, run by hand in ngspice), the same nodes stayed within the rails at 1e-4, where the worst device read 0.092 V over vdd after the first clock, and with Gear's method at 1e-3, 0.088 V. A damping of xmu = 0.45 left 0.16 V. The bench therefore runs Gear's method at 1e-3. Whole 288-clock copies of the bench's tt deck (schematic, the circuit of commit e5bcaf3, run by hand in ngspice on one core of a loaded machine) compare as follows.

| Tolerance | CPU a clock | Mean code | x1 | x2 | Power | Gate stress after start-up | Clocks at codes 3, 4, 5, 6 |
|---|---|---|---|---|---|---|---|
| reltol = 1e-4, trapezoidal | 12.0 s | 0.2500 FS | -0.250 to 0.287 V | -0.131 to 0.116 V | 3.627 mW | vdd + 0.092 V | 16, 141, 86, 13 |
| reltol = 1e-3, Gear | 6.8 s | 0.2500 FS | -0.222 to 0.255 V | -0.122 to 0.111 V | 3.626 mW | vdd + 0.088 V | 64, 64, 96, 32 |

The mean codes agree to the last code. The code sequences differ, as they do from any small change in a loop with a quantizer, and at this DC input the Gear run fell into a pattern that repeats every eight clocks. The other corners were run only at the loose tolerance.

**Device bypass moved the whole circuit's gate stress.** The whole-circuit bench still costs about twice the 4 s of one core a clock budgeted. Its time goes into evaluating the devices: in a 27-clock copy of the bench's tt deck (schematic, commit ed3f3af, run by hand in ngspice with `.option acct`) a clock took about 415 accepted and 147 rejected timepoints at four Newton iterations each, and the matrix load was 63% of the CPU. A looser vntol = 1e-5 and abstol = 1e-10 saved 4% there and was not followed. Device bypass skips devices whose terminals have not moved, and whole 288-clock copies of the same deck, run side by side on a machine shared with other simulations, compare as follows.

| Setting | CPU a clock | Mean code | Start-up | Power | Gate stress over vdd | Lowest boost |
|---|---|---|---|---|---|---|
| reltol = 1e-3, Gear, the bench's | 9.1 s | 0.2500 FS | 5 clocks | 3.635 mW | 0.080 V | 2.564 V |
| the same with bypass = 1 | 6.8 s | 0.2489 FS | 5 clocks | 3.633 mW | 0.184 V | 2.564 V |

Bypass saved a quarter of the CPU and kept the mean code within one code step, but it more than doubled the gate stress, a row held at 0.1 V, so it was not taken. The bench's run time stays over its budget.

**KLU gives the same figures on the present decks.** KLU had been dropped when it sent an 8-clock copy of an early whole-circuit deck to other codes. It was tried again on copies of the decks of the CI run of 8bbbbdf (schematic, tt, each run by hand in ngspice on one core of a machine running four to eight such copies), with `.option klu` after the header and nothing else changed.

| Deck | CPU with the default solver | CPU with KLU | Figures |
|---|---|---|---|
| settling, whole | 164 s | 139 s | error 0.00251% against 0.00250%, window 1.1897 ns both, gate stress vdd + 0.0808 against 0.0811 V |
| ota1 and ota2, whole | under 2 s | under 2 s | every figure the same to six digits |
| whole circuit, first 22 clocks | 228 s | 153 s | the same 22 codes, x1 within 1 uV |
| quantizer, first 12 clocks | 222 s | 167 s | comparator 0's trip and delay the same to 0.1 uV and 0.1 ps |

The configuration now sets KLU for every bench. In the CI run of bbe5a2d (`.ci/run`, schematic) every whole-circuit figure read as in the run of 8bbbbdf but the gate stress at ss_cold, vdd + 0.119 V against 0.115 V on the same reset switch of summer 6 in the ramp and first clock. From the second clock on it read vdd + 0.089 V in both runs.

**A quantizer run can meet signoff's 30-minute limit.** Six ss_hot samples started by hand beside the CI run of 3012593, fourteen simulations on eight cores, were each stopped at 30 minutes of wall time with about 12 minutes of CPU, and gave no figure. With one run a core a sample takes 17 to 21 minutes, so the quantizer bench has no margin for a slower or shared machine.

**The settling bench keeps reltol = 1e-4.** At 1e-3 its settling error read 0.027% at tt and 0.048% at ff_cold against 0.0024% and 0.0004% at 1e-4 on the same deck, more than the 0.01 percentage points allowed.

A second trial, on copies of the decks of `signoff sim signoff/vasmod.toml settling` (schematic, commit 55e1ff0, each run by hand in ngspice on one core of a loaded machine), gave these figures against the bench's own run.

| Setting | Run | CPU | Settling error | Window | Gate stress over vdd |
|---|---|---|---|---|---|
| reltol = 1e-4, the bench's | tt | 105 s | 0.0024% | 0.492 ns | 0.085 V |
| reltol = 1e-3, Gear | tt | 72 s | 0.0029% | 0.562 ns | 0.077 V |
| reltol = 1e-4, largest step 0.5 ns | tt | 92 s | 0.0023% | 0.502 ns | 0.082 V |
| reltol = 3e-4, largest step 0.5 ns | ff_cold | 107 s against 148 s | 0.0015% against 0.0001% | -0.357 against -0.343 ns | 0.081 against 0.090 V |
| reltol = 1e-3, Gear | ss_hot sample 1 | 73 s against 118 s | 0.0019% against 0.0137% | not measured in a sample | 0.078 against 0.094 V |

Gear at 1e-3 moved the settling error of the mismatch sample by 0.012 percentage points, over the 0.01 allowed, and every looser setting read the gate stress 0.003 to 0.016 V lower, which a row held at 0.1 V cannot give away. The bench keeps reltol = 1e-4 and its steps.

**A fixed start-up hold of the boosters moved the overstress to a later clock.** At ss_cold the whole-circuit run's gate stress comes from the first clock after the supply ramp, where x1 sits near 0.38 V while phi1d_boost is already at 2.39 V. A hold was tried that kept each booster's bottom plate at vss and its lift off until a switched-capacitor step charger, which brings a node a sixth of the way to vdd each clock, crossed an inverter's threshold. The boosted phases then stopped at their plain level of 1.55 to 1.59 V. In a deck of the hold alone, with ideal phases, it let go in the fourth clock at ss_cold and ss_hot, the third at tt and the second at ff_cold, where the long keeper PMOS that holds the node at vdd added about 0.18 V a clock to the steps. Under plain phases the integrators did not reach vcm at ss_cold. The common mode of x1 stalled at 0.75 to 0.83 V and the lower side of x1 drifted down to 0.64 V, so the first boosted clock put vdd + 0.144 V on the second integrator's track switch, as the second clock did without the hold. The hold was not taken. Its three-input gates in the boosters moved the settling bench's window by 2 ps at tt and 1 ps at ss_cold (`signoff sim signoff/vasmod.toml settling --corner C --samples 0`, schematic, with and without the hold).

**A summer's u bottom plate floats over vdd in the first clock.** Before its first reset, the bottom plate of summer 6's u network rises to 1.72 V while phi2d_boost and the u sampler's gate are still at 0 V, which puts vdd + 0.12 V on its reset and sample switches at ss_cold. The x1 sampler's larger stress had hidden it in the run without the hold. A lift level that rose from 0 to vcm over the first three clocks, driven by an ideal source in place of vcm in a trial, kept every clock from the second on within vdd + 0.076 V but left this one. A hold of the boosters alone therefore cannot meet the row at ss_cold.

In the last 15 ns of the supply ramp phi2 and phi2d are already high and the top plates follow vdd through their reset, but phi2d_boost stays near 0 V because the booster has not run yet. The bottom-plate resets are therefore off, and the bottom plates ride up with the top plates to 1.58 to 1.61 V. The first sample of u at phi1d pulls them down to about 1.0 V and the top plates with them to 0.84 to 0.88 V. At the first phi2 the top-plate reset lifts the network by 0.91 V, 1.4 ns before phi2d_boost turns the bottom-plate resets on, and the floating u plate reaches 1.72 V. In the second clock the top plates start from 1.02 V and the plate stays at 1.0 V. The bottom-plate resets need to be on through the ramp. This was read from a 2.2-clock copy of the same deck with the summer's nodes saved.

The three runs are 9.2-clock copies of the modulator bench's deck at ss_cold (from `signoff sim signoff/vasmod.toml modulator --corner ss_cold`, schematic, the circuit of commit 55e1ff0 with the hold or the trial source added, run by hand in ngspice on one core), read on the bench's device scope. Each figure is the largest gate stress over vdd in the clock.

| Run | Clock 1 | Clock 2 | Clocks 3 and 4 | Clock 5 | Clocks 6 to 8 | Common mode of x1, clocks 2 to 4 |
|---|---|---|---|---|---|---|
| No hold | 0.379 V, summer x1 sampler | 0.123 V, integrator 2 track | 0.074 V | 0.074 V | 0.089 V | 0.73 to 0.90 V |
| Fixed hold, let go in clock 4 | 0.110 V, summer u reset | 0.143 V, summer u sampler | 0.086 V | 0.144 V, integrator 2 track | 0.088 V | 0.75 to 0.83 V |
| Lift level graded by an ideal source | 0.124 V, summer u reset | 0.075 V | 0.076 V | 0.074 V | 0.075 V | 0.76 to 0.90 V |

**Interpolated rawfiles had duplicate rows.** With .option interp and the XSPICE bridges, ngspice wrote rows whose times went backwards and a point count that disagreed with the data. The modulator bench writes every timepoint instead, and the reader refuses a data section whose size disagrees with its header.

**The whole-circuit run was slow.** At about 1,300 timepoints a clock and 730 transistors, one clock of the whole circuit cost about 10 s of CPU, so a 288-clock corner took well over an hour where the plan budgeted 5 to 15 minutes, and CI's 60-minute limit stopped all four corners. The timepoints gathered in the 8 ns after each clock edge. A trial that shortened the clock generator's delay line from 23 stages to 11 cut only 9% of them. The cause lay in ngspice. Once a deck holds an XSPICE device, ngspice lowers trtol from 7 to 1 unless the control variable xtrtol is set. The bridges to the DWA logic therefore halved every step, and .option trtol had no effect. In an 8-clock copy of the modulator bench's deck at tt (schematic, run by hand in ngspice with the run folder of `signoff sim signoff/vasmod.toml modulator --corner tt`), `set xtrtol=7` cut the run from 128 s to 56 s, with the same seven codes and x1 within 11 mV. KLU was tried in the same copy and dropped, because it sent the run to different codes.

**The cosimulation lost changes of sel.** With trtol back at 7, `signoff sim signoff/vasmod.toml modulator --corner tt` (schematic) held a DAC unit selected while all seven comparators read 0, so the first integrator received a fraction of its feedback and both integrators stayed at the rails for 270 clocks. Icarus had set sel to zero. ngspice's d_cosim passes an output change straight on when it falls within its output delay (1 ns by default) of the current time, and a second such change in the same call marks the first one unchanged, which drops it. Longer steps put several comparators' decisions into one call. The bench wrapper now passes sel on through a 0.4 ns inertial delay, longer than a d_cosim delay of 0.3 ns, so no two changes meet in one call, and the bridges make up the rest of the 1.5 ns budget. A 1 ps d_cosim delay was tried first and made ngspice ask Icarus to go back in time. The modulator bench also checks at every clock that the DAC selects as many units as therm has ones, and fails where it does not.

## Quantizer

**The comparator's offset was set by its latch pair.** With the inputs near vdd the input pair falls into triode once the latch devices conduct, so the latch pair's mismatch reached the input almost undivided, about 7 mV sigma. A weak tail, low-threshold latch devices and a 24 um^2 input pair brought the estimate (per-device sensitivity times the kit's mismatch, not a Monte Carlo) to about 1.8 mV.

**The held decision tilted the next one.** The SR latch loaded the two sides of the StrongARM unequally. Buffer inverters now stand between them.

**Kickback moved the trips by over 64 mV.** The bottom plates still float while the comparator decides, and each comparator's kickback reached the others through shared u, x and threshold nodes. Each network now has its own bottom-plate switches, and the threshold nodes are driven through the decision.

**A systematic trip error remains.** With no mismatch at ss_hot the trips sit 0.14 steps out, growing with |y|, because the decision overlaps the release of the u switches, whose resistance follows the signal. It is why the offset yield row stays unmet.

**Device bypass and a looser reltol made decisions disagree.** The quantizer bench first ran with reltol = 1e-3 and bypass = 1 to save time. In two of the 30 ss_hot samples a comparator then read 0 at 1 mV above the trip point that its own search had just found, and those samples gave no delay. A separate trial had bypass alone make decisions within 1 mV of a trip disagree. The bench now keeps the configuration's reltol = 1e-4, has no bypass, and sets xtrtol = 7 as the whole-circuit bench does. In the CI run of 29f65c2 (`signoff run`, schematic) with these settings both samples measured, sample 2 at 0.26 steps and 2.78 ns and sample 5 at 0.23 steps and 2.74 ns.

**Larger threshold drivers moved the trips outward.** Reference inverters of 4 and 2 um in place of 1 and 0.5 um were tried against the comparators' kickback on the threshold nodes. In `signoff sim signoff/vasmod.toml quantizer --corner tt --samples 0` (schematic) the outer trips moved 4 to 6% outward and the largest offset rose from 0.077 to 0.131 steps, while the first three ss_hot samples (`--corner ss_hot --samples 3`) read 0.14 to 0.19 steps against 0.14 to 0.26. They were not taken.

**The summers' u samplers needed a bootstrap of their own.** On the shared boosted phase, a sampler at u = 0.5 V would see about 2.2 V from gate to source at ff_cold, and the shared bootstrap's bottom-plate pull-down drew charge from up as it let go. Each side now has its own bootstrap, released with phi1d after phi1's fall, whose pull-downs wait until a cascoded copy of its gate reads low, and the comparators' strobe waits until both gates are down. The decision comes 0.5 to 1 ns later, and at ss_hot the delay figure rose from 2.76 to 3.80 ns against the 5 ns limit.

**A bootstrap's floating bottom plate fell below vss.** The top plate charged the gate while the bottom plate floated, and it fell to -0.47 V, 0.48 V over vdd on two devices. The bottom plate now stays at vss until the gate is up, and the precharge gate's pull-down lets go before the bootstrap starts, which had drained the boost capacitor.

**The threshold swing lifted floating top plates over vdd.** Switched at phi2d's fall while the bottom plates floated until phi1d, the threshold nodes lifted a top plate of an outer network to 1.98 V at ss_hot, where it leaked and moved the outer trips 32 mV inward. A set-reset latch now switches them once phi1d_boost is up and back at phi2d.

**Kickback on the threshold nodes moves the outer trips inward.** With the real drive, the comparators' kickback reaches the threshold nodes, and the PMOS-driven and NMOS-driven sides give way unequally. On comparator 0 alone at ss_hot the trip moved by 27.1 mV with no hold, 5.9 mV with 100 fF on each node, 8.6 mV with 200 fF and 8.6 mV with drivers of 4 and 2 um. With 100 fF, `signoff sim signoff/vasmod.toml quantizer --corner C --samples 0` (schematic, commit 54b8380) read outer trip errors of 0.025 steps at ss_hot, 0.10 at ss_cold, and beyond the 32 mV search window (0.14 steps) at tt and ff_cold. With 300 fF they read 0.087, over 0.14, 0.039 and 0.067 steps. The cause is not removed yet.

**A looser tolerance changed the quantizer's figures.** With reltol = 1e-3 the delays moved by up to 0.25 ns and an outer trip went to the window's edge. With 3e-4 a sample took 7 minutes against 9.8 and one trip of ss_hot sample 2 moved by 0.27 mV, over the 0.25 mV allowed. The bench keeps the configuration's 1e-4, at 9 to 10 minutes of one core a sample with the real drive, three times the 3 minutes budgeted.

**A search that read the same at every trial lost a trip inside its levels.** In `signoff sim signoff/vasmod.toml quantizer --corner ss_hot --samples 3` (schematic, commit 54e6a98, 6 search steps of 1 mV) comparator 2 of sample 2 read 1 at all six trials, and the bench gave it the window's edge (0.14 steps) and the no-decision delay. Its first trial reached y at -205.1 mV against an ideal threshold of -228.6 mV, because the integrators' held offsets add to y, so the trials on y ended at -236.1 mV. Both delay steps, at -237.6 and -235.6 mV, moved the latch as sent, which puts the trip between them. The bench now keeps the search's result in that case, and gives the edge only where a delay step does not move the latch. Remeasured from the same rawfiles, the three samples read as follows, with no crash.

| Sample | offset_steps | delay_ns | disagreement_mv | Bootstrap stress over vdd |
|---|---|---|---|---|
| 1 | 0.0515 | 4.063 | 0 | 0.071 V |
| 2 | 0.0829 (0.14 as run) | 4.000 (25 as run) | 0 | 0.074 V |
| 3 | 0.0562 | 4.187 | 0 | 0.084 V |

The search window is still set in DAC codes around the ideal threshold, so an offset of y of 23 mV leaves it only 9 mV on one side. A sample took 16.2 to 16.8 minutes of one core, on a machine that ran about 16 other simulations at once, so the figure is not comparable with the 9 to 10 minutes measured before.

**The summers' top plates rose over vdd at reset.** While the bottom plates float in the decision, a top plate carries little more than its comparator's input gate, so the comparator's integrating nodes move the whole network by about 1 V, down at the strobe and up again as its reset starts, just as the top-plate reset turns on. Against a 1 um reset PMOS the plates reached vdd + 0.20 V at ff_cold. The reset is now 8 um, which holds them within vdd + 0.065 V. A faster comparator reset made it worse (0.153 V), and 8 um also brought the outer trips at tt back inside the search window.

**The comparator's latch nodes overshot vdd at the end of reset.** The low latch node's late fast rise coupled through the cross-coupled pair into the high node, which only a 1 um reset PMOS held, up to vdd + 0.125 V. A minimum equalizer PMOS between the latch nodes, gated by the strobe, removes it. At 1 um its own gate added to the strobe's kick on both nodes (0.096 V).

**Small logic nodes kicked past the rails.** Fast edges on the inputs of the threshold latch's NOR and of the bootstrap's sequencing took nodes of 1 to 3 fF 0.05 to 0.11 V past vss or vdd. They now carry 2 to 6 fF each, drawn as metal in the layout, and the bootstrap's bottom-plate hold is 4 um, because at 2 um the plate fell 0.08 V below vss while the top plate charged the gate.

**The window left out the quantizer's gated comparator clock.** The settling bench timed its own comparator on the clock generator's strobe, but the quantizer now holds its comparators' clock until the u samplers' gates are down. The bench now adds that delay, measured on the quantizer's clock in the same run, and the margin at ff_cold fell from +0.24 to -0.33 ns, with the gating 0.57 ns there and 0.82 to 1.27 ns at the other corners (`signoff sim signoff/vasmod.toml settling --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, schematic, commit e5bcaf3, remeasured from its rawfiles).

**A faster gating logic alone cannot open the window at ff_cold.** A trial cell gave the comparators' clock an inverter of its own after the u samplers' gate copies, a 1 um gate cascode in place of 0.42 um, the strobe NAND's late inputs nearest its output and a 10 um driver PMOS in place of 6 um. In `signoff sim signoff/vasmod.toml settling --corner ff_cold --samples 0` and `--corner tt` (schematic, the trial cell on commit 54e6a98) it read as follows.

| Corner | Window | Gating | Settling error | Gate stress over vdd | Lowest boost |
|---|---|---|---|---|---|
| ff_cold | -0.228 ns | 0.474 ns | 0.00016% | 0.119 V | 2.717 V |
| tt | 0.649 ns | 0.695 ns | 0.0024% | 0.107 V | 2.563 V |

The window at ff_cold gained 0.11 ns and stayed 0.23 ns short. Read from the ff_cold rawfile, phi1d falls 0.30 ns after the clock generator's strobe, the u samplers' gates pass 0.5 V 0.34 ns after it, gate_low rises at 0.38 ns and the comparators' clock at 0.475 ns. With no delay at all after the gates the margin would still be about -0.09 ns, so most of the gating is the phase timing of phi1d. The trial also put the strobe driver's NMOS (xstrobe.xdrive_n) over the gate stress limit at both corners, with decide_b overshooting to 2.10 V at 1.98 V, where the committed cell read 0.085 V at tt. It was not taken.

**The outermost comparator remembers its last decision.** In the CI run of ce45208 (`signoff run`, schematic, 30 ss_hot samples with the 1 mV search) comparator 0 held 0 at 1 mV above the trip point that its own search had just found in samples 5, 6, 9, 11, 15 and 19, and in sample 22 its decisions disagreed by 1.2 mV. The other six comparators moved their latches at every delay step. A difference of about 1 mV at y is 0.2 mV at the comparator's gates, so the latch or the threshold nodes of the outermost network keep some charge of the previous decision. The cause is not found yet.

**The search window sits on the DAC codes.** In the same run five samples read a comparator at the window's edge, 0.14 steps, and in sample 17 two neighbouring comparators did so at once, which points to the integrators' offsets moving y against the codes (about 24 mV in a sample run by hand) more than to the comparators. The other 24 samples read 0.016 to 0.087 steps. The window is now 128 mV, 64 mV either side of the ideal threshold, with seven search decisions a comparator in place of six. This changes the measurement only, and no run of the bench with it is recorded in this paragraph.

**The threshold nodes gave way unequally under the comparators' kickback.** With the 128 mV window, `signoff sim signoff/vasmod.toml quantizer --corner tt --samples 0` (schematic, commit 3195222, no mismatch) read 0.134 steps, with trips of -655.2, -443.6 and -225.1 mV against -685.7, -457.1 and -228.6 mV, inward by 30.5, 13.5 and 3.5 mV, close to the square of the distance from zero. A scratch deck of the quantizer alone (the configuration's tt models and cells, ideal u and x through 200 ohm and 1 pF, y held at the ideal thresholds of comparators 0 to 3 for two clocks each, run directly in ngspice on the cell of that commit) showed why. As a comparator decides, its input pair pulls both top plates down by 0.3 to 0.6 V within 2 ns, since their bottom plates float. The threshold nodes follow through their units, and at comparator 0 the node held by a PMOS at vrefp fell 81 mV while the one held by an NMOS at vrefn fell 61 mV and recovered sooner. The inputs of comparator 0 went from +0.24 mV before the decision to -3.8 mV 0.5 ns into it, so it read 0 at its own ideal threshold. The latch, the summing network's reset and the threshold latch played no part: comparator 3, whose units all sit at vss, kept 0.000 mV.

Three ways of letting the threshold nodes float like the bottom plates while the comparators decide were tried in the scratch deck, with the input difference of comparator 0 at its ideal threshold as the figure.

| Trial | tt, before the decision | tt, 0.5 ns into it | ss_cold, before the decision |
|---|---|---|---|
| Drivers held through the decision (as before) | +0.24 mV | -3.79 mV | +0.44 mV, -1.44 mV at 0.5 ns |
| Enable switches in series with each driver, opened at phi1d's fall | +0.80 mV | +1.05 mV | -8.8 mV, thresholds 54 mV short |
| Drivers turned off at phi1d's fall through their gates | +1.41 mV | +1.04 mV | +2.11 mV |
| The same, with a dummy of half the released device | +0.10 mV at the strobe | -0.04 mV | +0.06 mV at 0.5 ns |

The series switches halved the drive and left the threshold nodes unsettled at ss_cold. Turning the drivers off through their gates keeps their strength, but the released NMOS put 2.6 mV of channel charge on its node against 0.4 mV from the PMOS, an outward error of about 5 mV at y. The cell now turns off each driver of a trial level at phi1d's fall, 0.4 ns before the comparators' clock at tt, through take (trial while phi1d is high) and take_b, and a dummy of half its width on the node turns on after it. The NMOS dummies are driven from an inverter after take, because on take_b they turned on before their switch let go. The released NMOS is 0.84 um, twice a minimum dummy. This is the third design attempt on the comparator offset, and it changes the threshold path of the quantizer's architecture, which was driven through the decision.

`signoff sim signoff/vasmod.toml quantizer --corner tt,ss_cold --samples 0` (schematic, commit 1e2bf2b, no mismatch) read as follows.

| Figure | tt | ss_cold |
|---|---|---|
| largest trip error | 0.0067 steps | 0.0023 steps |
| trips of comparators 0, 1 and 2 | -684.2, -456.6, -228.1 mV | -685.2, -457.6, -229.1 mV |
| slowest delay at 1 mV | 2.59 ns | 3.53 ns |
| gate stress over vdd in the u bootstraps | 0.075 V | 0.082 V |

`signoff sim signoff/vasmod.toml quantizer --corner ff_cold --samples 0` (schematic, commit 1e2bf2b) read 0.0155 steps, comparator 0's trip at -682.2 mV, a slowest delay of 1.70 ns and a gate stress of vdd + 0.079 V, in 1,018 s of analysis. Before the change ff_cold read over 0.14 steps (commit 54b8380, 32 mV window).

`signoff sim sweeps/crossings.toml quantizer --corner ff_cold_high_rc --samples 0` (schematic, commit 1e2bf2b) read 0.0156 steps, with trips of -682.2, -455.6 and -228.0 mV on the negative side and their mirror on the positive side, a slowest delay of 1.71 ns and a gate stress of vdd + 0.078 V. Before the change it read over 0.14 steps, with comparators 0 and 6 outside the 64 mV window. What is left there still grows with the square of the distance from zero, 3.6 mV inward at comparator 0, so the NMOS dummies, which turn on one inverter after their switches let go, come late at the fast corner.

Before the change the same corners read 0.134 steps and 2.59 ns at tt (commit 3195222) and 0.068 steps and 3.53 ns at ss_cold (crossings run of 689e2e2, 64 mV window), so the delays held. The earlier note that put the systematic error on the release of the u switches is superseded. The ss_hot corner and the 30 ss_hot samples were not run on this commit, and the memory of comparator 0 was not looked into in a run. The scratch decks are not part of the project.

A sample cost 957 s of analysis at tt and 1,170 s at ss_cold, one core each, on a machine where other workers ran four to six simulations at the same time. No ss_hot sample was timed and the run time was not cut.

With the u samplers' release at the strobe from the Clocks and switches section merged in (commit 5b1c3f7), `signoff sim signoff/vasmod.toml quantizer --corner ss_hot --samples 0` and `--corner ff_cold` (schematic, no mismatch, run side by side) read 0.0022 and 0.0068 steps, every trip within 2.1 mV of its ideal level at ss_hot, and slowest delays of 3.61 and 1.51 ns. The earlier release brings the comparators' clock closer to the threshold nodes' release, which the independent review of the change (doc/design_review.rst, T1) asked to be checked at the slow corners. At ss_hot it left no mark on the trips.

**The outermost comparator's memory outlived the threshold release.** In the CI run of 3012593 (`signoff run`, schematic, 30 ss_hot samples, 128 mV window) every sample read an offset of 0.031 to 0.076 steps against 0.125, where the run of ce45208 read up to 0.087 steps and five samples at the window's edge. The delays read 3.55 to 3.95 ns wherever both delay steps moved their latch, but in samples 1, 6, 15, 20, 24 and 28 comparator 0's latch stayed where it was at one of the two steps, 1 mV either side of the trip point that its own search had just found, so those samples took the no-decision delay of 25 ns. The other six comparators moved their latches in every sample. The figures were read from the run's rawfiles with the bench's own measurement while the run went on. The memory is therefore not the threshold nodes' unequal recovery, and its cause is still not found.

**The search window now spans 256 mV.** The held offsets of the integrators moved y against the bench's codes by 57 mV in ss_hot sample 22 of the CI run of 8bbbbdf, where the 128 mV window left room for about 24 mV. The controller now makes eight search decisions a comparator over 256 mV, 128 mV either side of the ideal threshold, and a run takes 72 clocks in place of 65. tests/test_quantizer.py checks that benches/sar_controller.sv searches the window that the measurement assumes. With it and reltol = 3e-4, `signoff sim signoff/vasmod.toml quantizer` on commit dbd1a68 (schematic, the four corners and 30 ss_hot samples, eight runs at a time on eight cores) read offsets of 0.020 to 0.073 steps in all 30 samples, sample 22 at 0.049 steps, and delays of 3.54 to 3.65 ns in 29. Comparator 0's memory showed in sample 28 alone, where its latch stayed at 0 at the delay step 1 mV above its trip point. The CI run of bbe5a2d, on the same code, read the same figures in every sample.

**The quantizer bench runs at reltol = 3e-4.** A run cost about 15 minutes of one core, so its 34 runs alone overran the 200 minutes budgeted for all benches of a signoff run, and two looser settings were compared on the 256 mV search (schematic, commit dbd1a68 before its tolerance, the header and netlist of the run folders of the CI run of 8bbbbdf, each run by hand with `python3 -m vasmod_measure.quantizer`, eight or nine runs side by side on eight cores, KLU in each).

| Setting | Run | CPU | Largest offset | Slowest comparator | Largest trip move | Largest delay move |
|---|---|---|---|---|---|---|
| reltol = 1e-4 | tt | 928 s | 0.0067 steps | 2.299 ns | | |
| reltol = 3e-4 | tt | 597 s | 0.0023 steps | 2.287 ns | 0.996 mV | 0.017 ns |
| reltol = 1e-3, Gear | tt | 572 s | 0.0024 steps | 2.212 ns | 0.992 mV | 0.090 ns |
| reltol = 1e-4 | ss_hot sample 2 | 949 s | 0.0436 steps | 3.556 ns | | |
| reltol = 3e-4 | ss_hot sample 2 | 655 s | 0.0437 steps | 3.539 ns | 0.009 mV | 0.025 ns |
| reltol = 1e-4 | ss_hot sample 22 | 916 s | 0.0489 steps | 3.612 ns | | |
| reltol = 3e-4 | ss_hot sample 22 | 592 s | 0.0490 steps | 3.592 ns | 0.020 mV | 0.035 ns |
| reltol = 1e-3, Gear | ss_hot sample 22 | 542 s | 0.0493 steps | 3.478 ns | 0.100 mV | 0.156 ns |
| reltol = 1e-4 | ss_hot sample 26 | 926 s | 0.0360 steps | 3.592 ns | | |
| reltol = 3e-4 | ss_hot sample 26 | 638 s | 0.0404 steps | 3.603 ns | 0.991 mV | 0.025 ns |
| reltol = 1e-3, Gear | ss_hot sample 26 | 584 s | 0.0402 steps | 3.476 ns | 0.975 mV | 0.168 ns |

The moves of about 1 mV are one search step. At 3e-4 one comparator whose trip lies near the edge of a 1 mV bracket read the neighbouring bracket, comparator 6 at tt and comparator 5 in sample 26, and every other trip stayed within 0.02 mV. Gear's method at 1e-3 moved four trips of sample 26 by a step. The bench reads trips to 1 mV, so these moves lie within its resolution. The 0.25 mV that an earlier trial allowed was finer than that resolution. Gear's method at 1e-3 made every comparator of these runs faster, by 0.05 to 0.17 ns, which would flatter the delay row, and was not taken. At 3e-4 the delays stayed within 0.035 ns, and ff_cold read 0.0068 steps and 1.502 ns against 0.0068 steps and 1.508 ns in the CI run of 8bbbbdf. The bench now sets reltol = 3e-4, and a run costs two thirds of one at 1e-4. In sample 26 comparator 0's latch moved at both delay steps at every setting, where the 128 mV search of that run had found it stuck.

## Layout

**Via landings under the minimum area.** Where a met2 track met a met4 spine, the met3 landing was 0.4 by 0.4 um, under the 0.24 um^2 minimum (met3.6), which gave 162 errors in Magic and 54 in the kit's KLayout deck. The spines are 0.7 um apart, so the landing stays 0.4 um wide and is now 0.62 um long.

**Metal stubs too near a MIM capacitor.** The top level's met3 stubs ran 1 um from the input switch's boost capacitor (capm.11 in Magic, capm.2b_a in KLayout). The stub strip now keeps 2 um from each region.

**Drawn wires load the integrator far above the estimates.** A scratch extraction of the drawn core in Magic (capacitance to substrate only, outside `signoff extract`) gave 82 to 86 fF on the summing nodes, 90 to 92 fF on the sampling plates' inner nets, 98 to 99 fF on x1 and 81 to 89 fF on u, against estimates of 10 to 30 fF in the cell files. Most of it is the capacitor array's own column and row tracks. Bringing the array's ports out above it and setting the switches beside the input switches took the summing nodes down from about 102 fF and the inner nets from 108 fF. The settling rows are judged on the extracted netlist once the core is complete.

**The extracted core misses the settling bench's rows.** The settling bench was run on the extracted netlist of the complete drawing (`signoff sim signoff/vasmod.toml settling --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, with the drawn cell's layout key in a copy of the configuration, extracted, capacitance only). It read a settling error of 0.118% at tt, 0.308% at ss_cold and 0.343% at ff_cold, against 0.0024 to 0.0042% on the schematic, a lowest boosted level of 2.14 V at tt and 1.63 V at ss_cold against 2.31 V, a gate stress of vdd + 0.42 to 0.47 V on the phi1d booster's bottom-plate device, and a window of -0.66 ns at ff_cold. At ss_hot x1 had not settled by the end of the stretched phi2, so that run gave no figure. OTA1's gain and phase margins held (58.1 to 60.5 dB). The extraction holds 272 fF of wire on phi1d_boost and 171 fF on phi2d_boost, which the boosters' capacitors were not sized for, so r falls and the bottom plate is pulled further, and 206 to 244 fF on each summing and u node, where the estimates were 10 to 30 fF. The main configuration keeps the schematic until the core is drawn more compactly, with the boosted phases on short upper-metal runs, and the boosters are sized for the load that remains.

**Where the first drawing's wire capacitance sat.** A connectivity pass in KLayout over the drawing of ed3f3af (met1 to met4, outside signoff) measured phi1d_boost at about 475 um of met3 row tracks across the five DAC rows, where each row's reset switches sat at its far end, 300 um of met2 drops and 440 um of met4 spines. Each sampling and summing plate had 300 to 500 um of met3 column tracks in the array, u and x1 about 400 um of met2 row tracks there, and each of these nets 200 to 250 um of the core's met4 spines. The p and n nets of a pair ran side by side 0.3 um apart in spines and tracks, which put 55 fF between phi1d_boost and phi2d_boost, 72 fF between the sampling plates, 67 fF between the summing nodes and 55 fF between x1p and x1n in the extraction.

**First compaction trial, x1 unsettled at tt.** Commit 2e0abde drew every track and spine beside a settling-critical net (both boosted phases, the sampling and summing plates, u and x1) at a 2 um pitch instead of 0.7 um, and 1 um instead of 0.5 um in the array's row channels, the DAC plates' spines at 1.4 um, started each DAC row and OTA1's CMFB row with its boosted-phase switches, next to the spines, and set the DAC region above OTA1 so that the array's nets no longer cross it. `make extract` gave 131 fF on phi1d_boost, 102 fF on phi2d_boost, 152 to 159 fF on the summing nodes, 180 to 182 fF on the sampling plates, 165 fF on up and 193 to 197 fF on x1 (totals of ground and coupling capacitance). OTA1's own rows had widened, and its first stage's nets grew from 97 to 104 fF to 113 to 124 fF. The settling bench on this extracted netlist (`signoff sim` on a copy of signoff/vasmod.toml with the drawn cells' layout keys, `--samples 0`) gave no figure at tt, because x1 still moved 0.059 mV at the end of the stretched phi2, and at ff_cold an error of 0.144%, a boosted level of 2.50 V, a gate stress of vdd + 0.27 V and a window of -0.76 ns. OTA1's tracks went back to the narrow pitch.

**Second trial, the sel tracks slowed the DAC driver.** In de9ba3a OTA1 kept its narrow pitch and its first-stage capacitors came before the CMFB switches, which brought its first-stage nets to 90 to 98 fF. Extracted, phi1d_boost held 147 fF, phi2d_boost 122 fF, the summing nodes 160 to 166 fF, u 165 to 177 fF and x1 214 to 217 fF. The settling bench read 0.061% at tt with a boosted level of 2.36 V, a stress of vdd + 0.24 V and a window of -0.08 ns, and 0.206%, 2.48 V, vdd + 0.31 V and -0.76 ns at ff_cold. The DAC driver's delay had grown from 0.59 to 0.72 ns at tt, because moving the reset switches to the front had also moved every sel inverter to the end of its row, which raised sel3 from 34 to 58 fF. Each row now keeps its sel inverters beside their units.

**Third trial.** In 10452c5 OTA1's capacitor and CMFB row is its first row, next to its stubs, each DAC row has its resets first and then its code bits in the order of the first drawing, and the DAC plates' spines keep the narrow pitch. Extracted, phi1d_boost held 124 fF, phi2d_boost 98 fF, the summing nodes 166 to 170 fF, the sampling plates 177 to 179 fF, u 162 to 174 fF, x1 197 to 198 fF and sel3 41 fF, while the DAC plates rose from 63 to 115 fF to 103 to 188 fF, since their spines now pass OTA1. The settling bench read an error of 0.072% at tt, a boosted level of 2.39 V, a stress of vdd + 0.19 V and a window of -0.001 ns, and at ff_cold 0.099%, 2.51 V, vdd + 0.26 V and -0.70 ns. The input switches' phi1d and phi1d_b still held 126 and 104 fF, 47 fF of it between the two.

**Fourth trial.** b21458f draws the input switches' phi1d and phi1d_b at the wide pitch too, which took them to 78 and 61 fF. The rest held (phi1d_boost 125 fF, phi2d_boost 100 fF, summing nodes 169 to 172 fF, u 164 to 177 fF, x1 198 to 199 fF). The settling bench read an error of 0.069% at tt, a boosted level of 2.39 V, a stress of vdd + 0.19 V and a window of 0.034 ns, 0.101%, 2.51 V, vdd + 0.26 V and -0.68 ns at ff_cold, and 0.088%, 2.12 V, vdd + 0.19 V and 1.85 ns at ss_cold. The stress sits on the phi1d booster's bottom_in device at every corner. A run of the schematic at ff_cold on the same commit read a window of -0.34 ns with a DAC driver delay of 0.14 ns, against 0.46 ns extracted, so most of the extracted window's loss at ff_cold is the sel and reference nets of the DAC units, 13 to 22 fF each against estimates of 2 fF.

**Fifth trial, the drawing kept.** 379b613 orders each DAC row's tracks with phi1d_boost and the sel ports nearest the devices, then the row's own nets, then the other ports, so that the sel and reference drops no longer cross the port tracks. Extracted, the sel inverters' outputs hold 12 to 14 fF, the reference nodes 14 to 16 fF, phi1d_boost 118 fF and phi2d_boost 99 fF, while the DAC plates read 113 to 198 fF. The settling bench read an error of 0.068% at tt, a boosted level of 2.40 V, a stress of vdd + 0.18 V and a window of 0.17 ns with a DAC driver delay of 0.50 ns, and 0.101%, 2.52 V, vdd + 0.24 V and -0.57 ns (driver 0.35 ns) at ff_cold. At ss_cold it read 0.086%, a boosted level of 2.14 V, which misses 2.31 V, vdd + 0.17 V and 2.10 ns. The core passes DRC, LVS, its via fault and OTA1's gain (58.2 dB at the lowest) in `signoff run signoff/integrator1.toml`. ss_hot was not run on any trial. The stress on the phi1d booster's bottom_in device stays, since its load is now the 95 fF of gates and parasitics it was sized for plus 118 fF of drawn wire, while its 1.6 pF capacitor and 16 um bottom-plate pull-down are unchanged, so the booster is to be sized for that load before the layout key moves into the main configuration.

## Crossings of the ranges

Each block's shortest bench ran once at the crossings that no corner of the lock holds, through `make crossings` (sweeps/crossings.toml, schematic, commit 55e1ff0): slow devices at -40 C and 1.62 V (ss_cold), fast devices at 85 C and 1.62 V (ff_hot_low), slow devices with low resistors and capacitors at -40 C and 1.62 V (ss_cold_low_rc), and fast devices with high ones at -40 C and 1.98 V (ff_cold_high_rc).

| Bench | ss_cold | ff_hot_low | ss_cold_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| ota1 gain, phase margin, common-mode phase margin | 59.1 dB, 105.1, 102.9 deg | 56.8 dB, 93.1, 101.7 deg | 58.3 dB, 95.1, 96.4 deg | 61.0 dB, 99.0, 104.6 deg |
| ota2 phase margin, common-mode phase margin | 76.2, 101.1 deg | 74.0, 113.1 deg | 73.7, 101.8 deg | 73.9, 103.4 deg |
| settling error | 0.0018% | 0.0017% | 0.0008% | 0.0021% |
| window | 2.70 ns | 0.40 ns | 2.71 ns | -0.35 ns, missed |
| gate stress over vdd | 0.092 V | 0.084 V | 0.092 V | 0.090 V |
| lowest boosted level | 2.365 V | 2.379 V | 2.344 V | 2.748 V |

Every row held except the window at ff_cold_high_rc, which misses as it does at ff_cold, for the same cause (the quantizer's gated comparator clock, listed in signoff/pending). The quantizer bench was not run at the crossings in this commit.

**The quantizer at the crossings.** `make crossings` was run for the quantizer bench alone (`signoff sim sweeps/crossings.toml quantizer --corner ss_cold,ff_hot_low,ss_cold_low_rc,ff_cold_high_rc --samples 0`, schematic, commit 689e2e2, no mismatch, the four runs side by side on an otherwise idle machine, about 15 minutes each).

| Figure | ss_cold | ff_hot_low | ss_cold_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| largest trip error | 0.068 steps | 0.033 steps | 0.072 steps | over 0.14 steps, comparators 0 and 6 outside the window, missed |
| trip of comparator 5 (ideal 457.1 mV) | 450.6 mV | 454.6 mV | 450.6 mV | 433.7 mV |
| slowest delay at 1 mV | 3.53 ns | 2.98 ns | 3.53 ns | 25 ns (no trip), 1.71 ns for the others |
| gate stress over vdd in the u bootstraps | 0.082 V | 0.070 V | 0.082 V | 0.078 V |

With no mismatch the trips sit inside their ideal levels, symmetrically and by more as |y| grows, so the error is a gain error of the signal path against the threshold path and not an offset. It is largest with fast devices at -40 C and high capacitors, where comparators 1 and 5 read 0.103 steps and the outer two leave the 64 mV window. It already exceeds the 0.02 steps that the systematic trip error is to stay under at ss_cold. Its cause is not found yet, and signoff/pending lists the case.
