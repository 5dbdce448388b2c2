Design review
=============

The plan was reviewed before any circuit was designed, and the plan was fixed where a
fault could be shown with a concrete case. A second reading of the fixed plan found two
more cases in the stability and settling benches. This table keeps the result: each
failing case, its severity, the fix and the bench or run that covers it. "Runs now"
means the covering bench is in ``signoff run`` today. Later parts are listed in
``signoff/pending`` until they exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Threshold capacitors of 2j units swing 1.6 V against 7 signal units, so the
       trips land at 457, 914 and 1371 mV. The DC function row still reads 0.25 FS.
     - high
     - j switched units per side plus 3 - j fixed units, so every network has the same
       capacitance and the trip is at 2jU.
     - quantizer bench, offset_steps and each comparator's offset at every corner (runs now)
   * - DR2
     - vcm on the integrators' virtual grounds in phi1 makes both integrators sample in
       the same phase, with loop poles on the unit circle at fs/6.
     - high
     - Inner plates go to vcmi in each integrator's own sampling phase. No summing node
       is switched in its integrating phase.
     - modulator bench at tt (function_typ), ota2 deck in phi1 (runs now)
   * - DR3
     - A fixed DAC unit on vrefp on both sides gives levels of (2k - 8)U, a mean code of
       0.393 FS at +0.25 FS and a common-mode kick every clock.
     - high
     - The fixed unit takes vrefp on the positive side and vrefn on the negative side,
       as a selected unit does.
     - modulator bench (function_typ, runs now). The DAC case with sel = 0 (+7U step)
       and all ones (-9U) was run once on the integrator with an ideal amplifier and is
       not yet a bench. The model's agreement row comes with the model.
   * - DR4
     - At 1.62 V and -40 C no kit switch conducts near 0.9 V, so vcm, input, CMFB and
       summer switches all fail at ss_cold.
     - high
     - vcmi of 0.3 V with PMOS input pairs, bootstrapped input switches, NMOS switches
       with clock-boosted gates near vcm, summer top plates reset to vdd.
     - settling and modulator (startup_clocks) at ss_cold (runs now), ``make switches``
       for on-resistance from 0.4 to 1.4 V at every corner (recorded, not in CI)
   * - DR5
     - Clock delays of 1.9 times typical shrink phi1 to about 13 ns and phi2 to about
       19.5 ns at ss_cold.
     - high
     - d = 3.5, g1 = 4.5 and g2 = 0.5 ns at typical, made as differences of delays so
       that the gaps scale with the corner.
     - settling deck prints phi1, g1, phi2 and g2 beside window_margin_ns at every
       corner (runs now)
   * - DR6
     - The offset budget left out the threshold capacitors. At the outer networks'
       attenuation of 4.56 a comparator sized for 7.7 mV passes all 210 draws only
       about 60% of the time.
     - medium
     - Equal threshold capacitance in every network, about 6.4 mV budget at the
       comparator, input pair of about 12 um^2, the 1 mV overdrive applied at the
       summer input.
     - quantizer bench with 30 samples at ss_hot, each comparator's offset and delay
       (runs now)
   * - DR7
     - The first phi1 edge comes before the first strobe. Unknown latch outputs make
       Icarus hold x in the pointer for good.
     - high
     - Reset releases on the second phi1 edge, rst_n is held low through the ramp and
       one clock, bridges use one threshold.
     - modulator bench (startup_clocks) at every corner (runs now), dwa_reset (later)
   * - DR8
     - A loop of 3 ns time constant at 55 degrees settles to 0.5% in 25.6 ns, and at 60
       degrees in 22.1 ns. Both pass the phase-margin rows.
     - high
     - At least 65 degrees in phi2 at 185 MHz or more, settling error taken against the
       settled value.
     - ota1 and settling decks at ss_hot and ss_cold (runs now)
   * - DR9
     - In phi1 the first OTA drives about 1 pF of summers at a feedback factor of 0.85,
       where a phi2-only compensation leaves 28 to 36 degrees.
     - medium
     - Compensate for both phases.
     - ota1 deck prints phase_margin_phi1_deg as a design figure (runs now)
   * - DR10
     - A binary pointer needs three multiplexer levels, about 2.9 ns at the slow corner
       with derate, against 1.5 ns.
     - medium
     - One-hot pointer ring, one AND-OR level from therm to sel.
     - dwa_flow slack and a one-hot case in dwa_bench (later)
   * - DR11
     - The whole circuit at 288 clocks costs 5 to 15 minutes a corner, and a model fault
       in the modulator bench would rerun it everywhere.
     - medium
     - The model's SNDR moves to a model bench of block runs, the quantizer search runs
       in one transient, every bench's time is recorded.
     - CI wall time and bench times in the README (runs now)
   * - R1
     - With the CMFB sense capacitors on the OTA output, a probe between the OTA and
       the integrating capacitors leaves the CMFB loop closed, so the common-mode row
       can pass while the real loop rings.
     - high
     - The sense capacitors hang on the integrating-capacitor side of the break in both
       integrators, through the OTA cell's own sense ports.
     - ota1 and ota2 decks, cm_phase_margin_deg (runs now)
   * - R2
     - A settling drive of a fraction of a step never slews, and a final value taken at
       the end of phi2 hides a slow OTA (3.6% off at 20 ns reads 0.3%).
     - high
     - Drive u - v of +457 and -457 mV so that x1 moves between -1 and +1 step, and
       take the final value from a run with phi2 stretched.
     - settling deck (runs now)

The first circuit was then reviewed by one reviewer who had no part in it (R3 to R7),
and its revised switch drive by another (R8 to R10). The table below keeps their cases,
the fix that went in and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - The boosters lifted a capacitor precharged to vdd by vdd, so on the top's real
       gate load of about 0.1 pF the boosted phases reached 3.6 to 3.7 V at ff_cold and
       thin-oxide switches saw up to 3.2 V.
     - high
     - The boosters share a precharged 1.6 pF with their load and then lift its bottom
       plate to vcm, so the level is r (vcm + vdd) with r of 0.93 to 0.94. The DAC's
       plate-to-reference switch is a transmission gate (R8) and the summers' u samplers
       have their own bootstrap (R10).
     - gate_overstress and boost_level in the settling bench, and the same two rows of
       the modulator bench, at every corner (run now; signoff/pending lists what still
       misses)
   * - R4
     - The first integrator's offset was measured nowhere, and by hand it was about
       20 mV sigma referred to the input, near the -3 dBFS headroom.
     - medium
     - Measured as offset_mv in each settling run: 16.8 mV sigma over 30 ss_hot samples.
       An ideal loop keeps its SQNR to about 150 mV of offset, so no change. Its 3 sigma
       of both signs is a case of the model.
     - settling bench at ss_hot with 30 samples (run now, and in make mc), the model's
       cases (later)
   * - R5
     - The quantizer bench drove u through plain switches with no Cs1 or DAC on the node,
       and x1 and x2 through 100 ohm, so its trip figures were the bench's own.
     - medium
     - The bench drives the input through the real integrator1, with its bootstrapped
       switches, Cs1 and the DAC, and takes x1 and x2 from both OTAs in hold.
     - quantizer bench at every corner and in its 30 ss_hot samples (run now)
   * - R6
     - A DWA pointer of zero held sel at zero for good, and two hot bits selected the
       union of two rotations.
     - medium
     - The ring reloads one-hot at the next phi1 edge whenever it is not one-hot.
     - directed cases in dwa_bench (later, listed in signoff/pending)
   * - R7
     - ota1, ota2 and settling loaded x1 and x2 with 1 pF stand-ins, and power left out
       the charge drawn from vcm.
     - low
     - The three benches load with the quantizer cell, and power_mw counts vcm.
     - ota1, ota2, settling and modulator benches (run now)
   * - R8
     - A DAC transmission gate on plain phi2d delivers its charge 0.6 to 1.7 ns before
       Cs1's, so x1 first moves by about 0.5 V a side at k = 8.
     - medium
     - The gate closes on a logic copy of phi2d_boost, sensed through a low-threshold
       NMOS whose gate is at vdd, ANDed with phi2d. It closes 0.2 to 1.2 ns after
       phi2d_boost crosses vdd/2, before up is halfway to vcm, which is looser than the
       0.1 ns asked. x1 peaks at 244 mV differential at ss_cold against 228 mV at the
       end of the integration.
     - settling bench, x1_peak_mv beside the +457 and -457 mV steps, at every corner
       (run now)
   * - R9
     - A bootstrapped level of vcm + r vdd must keep r between about 0.88 and 0.95, and
       sized for the switch bench's 0.5 pF instead of the top's load r falls to 0.78.
     - medium
     - Cb sized for the load counted from the netlists (42 and 40 um of 0.15 um gates),
       the switch bench loaded with it, and the lowest level printed as a row.
     - boost_level rows in the settling and modulator benches, make switches (run now)
   * - R10
     - Released with the shared boosted phase, the summers' u bootstrap drew about
       27 fC from up at Cs1's sampling instant, or landed on a floating up during the
       decision.
     - medium
     - One bootstrap a side, released at the strobe after phi1's fall and before phi1d's,
       whose pull-downs wait until its gate is down. The comparators' strobe waits until
       both gates are down.
     - quantizer bench with its real drive (run now), the model's -3 dBFS run (later)

The quantizer's change for R5 and R10 (its own u bootstraps, a comparator clock held until
their gates are down, a latch that switches the threshold nodes, and hold capacitors on
them) was reviewed by a reviewer who had no part in it and saw only the specification and
the changed cells with a short description of the change. The reviewer ran decks of the clock generator, the quantizer and the
input switch at ss_cold, ss_hot and ff_cold, and the settling bench at ff_cold and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At the start of phi2 the top plates are reset while their bottom plates float and
       the comparators recharge, so they rise to 2.19 V at ff_cold, vdd + 0.21 V on the
       reset PMOS; the latch nodes reach vdd + 0.12 V.
     - high
     - The top-plate reset PMOS is 8 um instead of 1 um, which holds the plates within
       vdd + 0.065 V, and a minimum equalizer joins the latch nodes in reset. The
       reviewer's reordering of the resets was not needed.
     - gate_overstress in the settling bench (run now)
   * - Q2
     - The settling bench's window took a comparator on the clock generator's strobe, but
       the quantizer's comparators decide 0.55 ns later at ff_cold, which leaves no
       margin.
     - high
     - The bench now adds the quantizer's own delay of its comparator clock, measured in
       the same run. A faster gating chain after the u samplers' gates reached only
       -0.23 ns and overstressed the strobe driver, so it was not kept. g1 is now two
       delay stages longer, taken from phi1, and the u samplers are released at the
       strobe, which gives 0.095 ns at ff_cold.
     - window in the settling bench (run now)
   * - Q3
     - The threshold latch's node held_b undershoots to -0.14 V at ss_cold, vdd + 0.14 V
       on its driver.
     - medium
     - 4 fF on held and held_b, 3 fF on set and 2 fF inside the NOR.
     - gate_overstress in the settling bench (run now)
   * - Q4
     - The gated clock comes 1.22 to 1.28 ns after the strobe at the slow corners, so at
       ss_hot a comparator decides 1 mV in about 4 ns of the 5 ns allowed.
     - low
     - The u samplers' release at the strobe of Q2, which brings the gated clock to 0.85
       ns after the strobe at the slow corners. With no mismatch at ss_hot the delay fell
       from 4.09 to 3.61 ns. The 30 samples have not been rerun on it.
     - quantizer bench, delay_ns in the ss_hot samples (run now)
   * - Q5
     - The summers' x1 and x2 samplers stay on phi1d_boost, so an integrator output below
       about 0.8 V at ss_hot puts vdd + 0.15 V on them.
     - low
     - Show the x swing with these devices in the whole circuit's overstress scope, or
       bootstrap them too.
     - modulator_gate_overstress in the modulator bench (run now)
   * - Q6
     - Found after that review, not by it. The comparators' kickback pulls the top plates
       down by 0.3 to 0.6 V as they decide, and the threshold nodes, held by a PMOS at
       vrefp on one side and an NMOS at vrefn on the other, gave way unequally. The trips
       moved inward by up to 0.134 steps at tt with no mismatch.
     - high
     - An architecture change of the threshold path, reviewed as T1 to T6 below. The
       drivers of the trial levels turn off at phi1d's fall, so the threshold nodes float
       like the bottom plates while the comparators decide, and a dummy of half the
       released device takes back its channel charge.
     - quantizer bench at every corner, quantizer_systematic_trip (run at tt, ss_cold,
       ff_cold and ff_cold_high_rc, not yet at ss_hot)

The change of Q6 was reviewed by a reviewer who had no part in it and saw only the
specification, the change and the changed cells. The reviewer worked comparator 0 through
at ss, -40 C and 1.62 V by hand and in one deck of the release logic with all its switches,
dummies and hold capacitors and ideal phases, without the comparators, and did not simulate
the fast corner. There the PMOS-held node was 0.82 mV short of vrefp at its release, and
the dummies took back 91 to 99% of the released channel charge. Gate voltages, the strobe
path's load and the added power (about 6 uW) gave no finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Nothing makes the comparators wait for the release. The dummies finish about 0.9 ns
       after the strobe at ss, near the time the comparators' clock rises, and glitches of
       +2.2 and -2.9 mV on comparator 0's threshold nodes would add while they last.
     - medium
     - Not changed. If the trips at the slow corners show it, the comparators' clock is to
       wait for untake as it waits for the u samplers' gates.
     - quantizer_systematic_trip at ss_hot and ss_cold (run now)
   * - T2
     - The PMOS-held threshold nodes settle with a time constant of about 1.9 ns at ss,
       -40 C, and are 0.82 mV short at release, 0.0015 steps, which the decision no longer
       lets them make up.
     - low
     - Not changed. A 2 um driver with a 1 um dummy would take a third of it.
     - quantizer_systematic_trip at ss_cold (run now)
   * - T3
     - The comparators' kickback moves the floating threshold nodes with their top plates,
       by 0.16 to 0.37 of the top plate's swing, and phi2 then needs about 2 ns more to
       drive them back.
     - low
     - None needed by the reviewer's estimate, which leaves at most 0.4 mV at phi2's end.
     - quantizer bench at every corner (run now)
   * - T4
     - With their threshold nodes floating, the outer networks' top plates carry 37 to
       56 fF instead of 59 fF in the decision, so their kickback and their rise at the
       comparators' reset grow.
     - low
     - Not changed.
     - yield_comparator_delay at ss_hot and gate_overstress at ff_cold (run now)
   * - T5
     - At 1.98 V the NMOS dummy may turn on only 15 to 20 ps after its switch turns off,
       and its 0.42 um width took back 91% of the charge at ss.
     - low
     - Not changed.
     - quantizer_systematic_trip at ff_cold (run now)
   * - T6
     - Two comments described the drivers and the take gate wrongly.
     - low
     - Corrected.
     - none

A reading of the cells against the specification's rule on ideal elements found the case
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A plain 3 fF capacitor, no kit device, damped the clock generator's first delay tap.
     - low
     - A 3.1 fF cap_mim_m3_1.
     - tests/test_kit_devices.py, gate_overstress at every corner (runs now)
