Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases by hand from the kit's model files and reported only faults they could show. The table below keeps each finding, the fix taken into the plan, and the test or run that covers it, with its result so far. A second set of cases (S1, S2) was found later by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - fatal
     - At Gm = 1.0 uS and Cf = 5 pF the degeneration resistor, the tails and the sinks each add 90 to 130 uV through the sample window, so the transconductor alone exceeds the noise row before flicker and the OTA.
     - Gm 1.5 uS with Cf and the array 1.5 times larger, degenerated tails and sinks, sinks of L = 80 um (four 20 um devices in series). Sampled noise is printed beside the figure.
     - ``noise`` bench, transconductor part weighted by abs(W)^2/Cf^2 from 1 Hz to 1 MHz with a per-device breakdown in its post log: 162.4 uV at tt, 7 uV over the 155 uV the review set, after the pair and the sinks were resized for THD at ff_hot. The noise row is met at 167.5 uV (``signoff run``).
   * - R2
     - fatal
     - With pfet_01v8 pairs the transconductor's tail has 0.11 V at ss_cold and the THD peak, and the OTA's tail 40 mV.
     - pfet_01v8_lvt input pairs with bulks on sources.
     - ``r2_headroom`` at ss_cold with inp at 0.661 V: the least tail device V_SD is 0.185 V, 15 mV under the 0.2 V budget, with 0.354 V across the whole degenerated tail. The thd row at ss_cold is met at -68.31 dBc (``signoff run``). OTA tail V_SD at least 0.625 V in every half-window (``r3_ota_phases``). The r2_headroom figures were rerun on this revision and are unchanged.
   * - R3
     - serious
     - Resetting Cf with the loop closed puts the OTA input at VCMO for half of every even window.
     - Cf is reset with the loop open, inputs held at VCMI, outputs shorted.
     - ``r3_ota_phases``, a whole-channel transient at ss_cold over four windows of calibration with a full-scale tone on the pins: OTA input common mode 0.478 to 0.535 V and tail V_SD at least 0.625 V in every half-window, with VCMI lowered for the range crossings (rerun on this revision).
   * - R4
     - serious
     - A transmission gate across the pins as the calibration short leaks a live input into the trim.
     - Series switches from the pins open during calibration, and the short ties the gates to VCMIN behind them.
     - ``r4_dc_plus``, ``r4_dc_minus`` and ``r4_tone`` on seed 33, with +0.1 V, -0.1 V or a 1 kHz 0.2 Vpp tone on the pins through the whole calibration: residual 0.489 mV at ss_cold and 1.857 mV at ff_hot in all three, the same as with the pins at rest (calibrate in ``signoff run``). Rerun on this revision at ss_cold and ff_hot, not at tt.
   * - R5
     - serious
     - Standard transmission gates near mid-rail are 0.1 to 0.3 MOhm at ss_cold, a pole in the OTA loop.
     - lvt switches near mid-rail, sized from an on-resistance sweep.
     - ``r5_switches`` at ss_cold, 0.55 to 1.1 V: Cf output-plate gate 514 Ohm at most, Cf reset gate 2.99 kOhm, SAR model gate 2.34 kOhm. The ota_pm row is met at 88.87 deg at ss_cold with these switches in the loop (``signoff run``).
   * - R6
     - serious
     - An 8-sample wait puts the first trial at 170 us, before the start-up row allows the output to settle.
     - 11 samples of waiting, first decision 225 us after window 0, cal_done 42 clock cycles after window 0 (44 rising edges after rst_n rises, with the two-flop release of L1).
     - ``startup`` at every corner: settle_us 95 us, first decision 242 us after the start of the supply ramp (``signoff run`` of 3113f98).
   * - R7
     - serious
     - The calibrate bench took its seed from a run that a fresh clone does not have, and a seed gives the same devices only in the same deck.
     - ``make mismatch`` records the worst of 40 seeds at ss_cold in tests/cases. The offset and calibrate benches build one deck, and calibrate fails at ss_cold if its offset before trim differs from the record by more than 0.1 mV.
     - ``make mismatch`` recorded seed 33 at 20.565 mV. ``r7_seeds`` at ss_cold reran the worst seed and seed 7 through the calibrate deck: 0.0000 mV from the record. The calibrate bench's own check held in ``signoff run`` (20.565 mV at ss_cold).
   * - R8
     - minor
     - R of 2 MOhm gives a gain of 3.3 to 3.5 at tt.
     - R = 2/Gm - 2/gm.
     - gain_tt met at 4.06, gain 3.41 at ss_cold and 4.86 at ff_hot (``signoff run``), with R 4% under 2/Gm - 2/gm so that the passive crossings stay inside the gain row (doc/notes.md).
   * - R9
     - minor
     - 48 and 52 kHz alias onto the reference's second harmonic at 2 kHz.
     - Reference and alias tones are measured in separate intervals.
     - ``tests/test_spectrum.py::test_second_harmonic_of_reference_leaves_rejection_alone``: passes.
   * - R10
     - minor
     - A strobe at the end of the valid interval races the Cf-reset request.
     - The strobe rises at the start of each even window, 5 us from any switch edge.
     - The phases bench shows the strobe edge alone at that instant. ``make strobe-shift`` runs calibrate at ss_cold on seed 33 with the strobe moved 1 us late and 1 us early, each patched into a copy (tests/review). Late: residual 0.488 mV, as with the strobe in place. Early: the held samples agree with the nominal run to 0.002 mV up to the bit-1 trial at +1.70 mV, which the moved strobe decided the other way, so the final code is one step higher and the residual 3.30 mV. That decision lay within the comparator's offset spread (sigma 0.97 mV), and the residual stays inside the half step plus that offset and under the 8 mV row.
   * - R11
     - minor
     - The readout OTA noise was taken with gain 1 + (Cread + Cp)/Cf where the frozen part has Cread/Cf.
     - Sampled OTA noise uses Cread/Cf and is printed beside the figure.
     - ``tests/test_noise.py::test_sampled_noise_uses_read_to_feedback_ratio`` and ``test_flat_density_in_band``: pass.
   * - R12
     - minor
     - Figures bounded by a maximum fail sign-off when met only by their sign.
     - residual_mv and atten40_error_db are printed as magnitudes.
     - The calibrate bench prints abs(residual). The model's figure is not built yet.
   * - S1
     - serious
     - The rejection rows read the schematic array, though the specification asks for the extracted one. A miswired unit or unequal halves in the layout could fall below 30 dB while both rows pass.
     - The sampler is drawn, extracted and put back into the rejection benches, and gets a configuration of kind analog for DRC and LVS.
     - The sampler is drawn by layout/sampler.py and every channel bench simulates its extraction. ``signoff run signoff/sampler.toml``: DRC and LVS pass, and the rejection row is met on the extracted array at tt, ss_cold and ff_hot (52.25, 52.28 and 52.38 dB).
   * - S2
     - serious
     - Slow OTA noise reaches each sample with gain 1 + Cread/Cf = 3 because Cf is reset with the loop open, so an OTA part taken in hold is a third of the truth.
     - The OTA part of the noise figure is taken in the readout configuration with Cread connected, 1 Hz to 25 kHz.
     - ``noise`` bench: OTA part 39.3 uV in readout at tt, total 166.8 uV (``signoff run``).

Review of the first landing and of the remaining plan
------------------------------------------------------

The first landing was read against the specification, and the remaining plan by one reviewer who had no part in it. The table keeps the faults they showed, with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - T1
     - serious
     - The trim DAC's binary sources carried m= without mult=, and the PDK scales each mismatch draw by 1/sqrt(w l mult), so the 16-unit source had the spread of one unit and one draw for all its copies.
     - Every multiplied device in cells/ (and in the benches) carries mult equal to m.
     - ``dac_step`` on 40 seeds at ss_cold (``make mismatch``): bit 4 spreads 2.05% and bit 0 3.09%. About 2.0% is common to every bit and follows the OTA tail current through the input pair's gm. Without it bit 4 spreads 0.62% against 2.45% for bit 0, a ratio of 0.25, as one sixteenth of the area gives.
   * - T2
     - minor
     - The alias bench printed the measured rejection but never the formula it must be checked against.
     - The bench prints sinc(f 10 us) cos^2(pi f 10 us) against 1 kHz for each tone (51.66 dB at 48 kHz, 52.35 dB at 52 kHz) and the measured difference.
     - ``tests/test_spectrum.py::test_ideal_rejection_of_the_formula`` pins 48, 52 and 40 kHz (22.81 dB), and ``test_double_null_at_50k`` the double null. The alias bench on the extracted array reads 1.53 dB above the formula at 48 kHz and 0.11 dB under it at 52 kHz at tt (``signoff run``), where the first landing's schematic read 0.24 and 0.22 dB above. Coupling of 42 fF from the transconductor outputs to the OTA side of the array moves the two tones by 3.4 and 2.6 dB in a scratch run without it (doc/notes.md).
   * - T3
     - serious
     - The THD bench chose its input amplitude from VDD, but the gain follows the resistor and capacitor corners, so fast and hot at 1.62 V drove about 1.15 Vpp and the bench refused its own run.
     - After calibration the bench puts a plus and minus 80 mV probe on the input, reads the held gain, and sets the tone for 0.8 Vpp in the same ngspice run. The post script refuses a swing outside 0.8 Vpp plus or minus 5%.
     - ``thd`` in ``signoff run``: 0.8000, 0.7996 and 0.8006 Vpp at tt, ss_cold and ff_hot, with probe gains of 4.064, 3.410 and 4.871. ``make crossings``: 0.798 to 0.801 Vpp at the four crossings, including fast and hot at 1.62 V.
   * - T4
     - minor
     - requirements.txt named its packages without versions, so a fresh machine could install releases the tests never saw.
     - numpy, matplotlib and pytest are pinned to the versions that CI installs and runs.
     - .ci/run on a clean clone.
   * - V1
     - fatal
     - CI time: the yield row's 40 samples, the model bench and the sampler configuration's own rejection bench, run after the channel's configuration, would take CI to 37 to 45 minutes before the extracted array's slowdown.
     - The alias bench's tone intervals are 500 us each, a half period of the reference and a whole period of each alias, where they were 600 and 560 us (the reference fit carries even and odd sample terms instead of harmonics, see doc/notes.md), and ``make test`` runs the two configurations side by side. The comparator bench takes about 4 s and the DAC-step bench about 9 s, the offset run is the yield bench's only whole-channel transient, and the model bench takes 1 and 40 kHz together in one 500 us interval after cal_done. ngspice keeps its analog truncation tolerance in every bench but THD and phases, which halves the whole-channel runs (2.05 CPU minutes per simulated ms, ``make cpu-rate``).
     - ``.ci/run`` on clean clones with the model, yield, logic, reset and flow benches and four planted faults: 19.4 minutes of wall time and 111 CPU minutes on eight cores (3113f98), and 19.5 minutes and 120 CPU minutes (99daaa9), so about an hour on two. Before the model and yield: 17.0 minutes and 120 CPU minutes.
   * - V2
     - fatal
     - ngspice draws mismatch in netlist order, so the mult fix and the extracted array's new devices moved every seed's offset and the calibrate bench's 0.1 mV guard failed at ss_cold.
     - The sampler is placed last in rapsic_core. The mismatch record and the worst seed were regenerated from one ``make mismatch`` run after the mult fix, the layout and the last cell change.
     - The calibrate bench's own guard at ss_cold in ``signoff run``: offset before trim 20.565 mV at ss_cold on seed 33, equal to the record.
   * - V3
     - serious
     - A slip in the drawn sampler's schematic never reaches the simulation, a unit moved between overlap halves keeps the double null, and a crash is no catch.
     - Four faults, each moving a printed figure past its row. Circuit: a one-digit slip in the transconductor's tail degeneration (noise row), and the last degeneration segment started one node early, which moves the model's Gm parameter and the gain (gain_tt row). Layout: one overlap unit wired to the other half of its pair (LVS). Logic: the half-LSB unit dropped one decision early (logic_bench row). The yield bench prints its differences from the mismatch record as figures and guards nothing.
     - ``signoff run`` of both configurations, faults check. The segment slip read a gain of 4.507 at tt in a scratch alias run, and the logic slip 10 failures of 49 calibrations.
   * - V4
     - serious
     - The sampler's own configuration lists the sampler alone, while the channel decks included rapsic_core only, so the other cells were undefined there.
     - benches/common/channel.inc includes every cell. Signoff drops the listed cells' includes and supplies their netlists, and the calibrate command takes every cell from the sign-off netlist alone.
     - ``signoff run signoff/sampler.toml``: SIGNOFF PASS, with the rejection row read on the extraction.
   * - L1
     - serious
     - rapsic_logic released ``run`` from one flop, and ``run`` gates every switch request combinationally, so a metastable release would reach all the switch drivers at once.
     - The reset is released through two flops, so window 0 starts at the second rising clock edge after rst_n rises. Every bench moved its window 0 from 17 to 27 us (the start-up bench from 7 to 17 us), and cal_done now rises 435 us (43.5 clock periods) after rst_n.
     - The reset test in Icarus (``reset`` bench) and every whole-channel bench in ``signoff run``, which take window 0 from valid. The offset before trim on seed 33 at ss_cold stayed at 20.565 mV.
   * - L2
     - minor
     - The comparator strobed in every even window for as long as the channel ran, and its kickback was a glitch on the held output inside the valid interval.
     - cal_sar asks for strobes only until the search ends. phase_gen registers the request at the edge that starts the next window, so window 40 gets the last strobe and the comparator stays in reset from window 41 on.
     - The logic bench (tests/logic/calibration_bench.sv) checks in each of its 49 calibrations that no strobe comes after cal_done or while the input is connected, with the decisions and the cal_done timing. ``make strobe-shift`` for R10 was run on this logic.

Review of the finished channel and of the next change
------------------------------------------------------

The finished channel was read against the specification and run on a clean clone (P1 to P7), and the plan for this change by one more reviewer (Q1 to Q5). The table keeps each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - P1
     - serious
     - CI took 269 CPU-minutes on a machine whose power bench ran at 6.15 CPU-minutes per simulated ms, against 120 at 2.05, so a slow 2-core machine would need about 135 minutes.
     - CPU time is counted in whole-channel ms through a fixed yardstick (benches/yardstick.sp, kit devices alone). The yield takes its offset from a short deck (Q2), the trim weights from eight codes in place of the 32-code sweep, the model and THD benches skip the search with the logic's requests from sources, and the fault that reran the 2 ms alias bench is replaced (P6). The drawn OTA's merged extraction costs 5% where Magic's finger netlist cost 20%. The configurations allow three times signoff's time-outs, for two cores.
     - ``.ci/run`` on a clean clone of 6c1998a with nothing else running: 163.2 CPU-minutes, 31.5 whole-channel ms at this machine's 5.18 (``make cpu-rate``), against 44 in the reviewers' run of 8093f92 and 59 in the README's before it. An earlier run with ``make crossings`` beside it read 34.4. Closed. Per-bench table in the README (Simulation cost).
   * - P2
     - serious
     - THD read -61.4 dBc at both fast crossings and -60.9 dBc at 0.81 Vpp in one run, and moved 2.1 dB with the truncation tolerance.
     - VCMI is now a resistor mix of an NMOS diode drop and a replica of the pair's drop (0.52 V at fast and hot devices, 0.57 V at tt, 0.61 V at slow and cold devices, within 5 mV over the passives and the supply), and the sinks' degeneration is 200 kOhm. Convergence: reltol 1e-4 moved the figure by 0.21 dB or less at ff_hot and both fast crossings, trtol 0.25 by 0.08 dB, so the bench keeps xtrtol 1 at the default reltol.
     - thd in the CI run of 6c1998a: -67.00, -68.21 and -68.16 dBc at tt, ss_cold and ff_hot. At the crossings, thd runs on this revision's cells with the logic-driven bench (build/h_thd, before the bench took its sourced start, which moved ff_hot by 0.02 dB): -66.54 dBc at ss_cold_hv, -64.55 at ff_hot_lv, -69.22 at ss_low_rc and -63.26 at ff_high_rc (-63.21 at reltol 1e-4), so every corner and crossing is at -63 dBc or better, ff_high_rc by 0.26 dB. Probe gains 3.057 to 5.469 over the crossings: the lower margin grew from 0.05 to 0.057, the upper one fell from 0.161 to 0.131, which stands in signoff/pending. ``make crossings`` was not rerun on this revision, so doc/crossings.md still holds the figures of revision 3113f98.
   * - P3
     - minor
     - On the extraction 48 kHz read 1.53 dB above the formula at tt, where the schematic read within 0.24 dB.
     - A bisection of the extracted netlist at tt found the cause in the drawing: stubs of different capacitors side by side (+3.3 dB at 48 kHz) and the g rail between the sum and VCMO rails (-2.3 dB). The stubs are shielded by grounded met5 tracks and the g rail moved between vss and vdd (doc/notes.md, Sampler layout). The rest (0.49 and 0.47 dB with every coupling moved to ground) is the circuit's: c_gm, which the model has, and the transconductor's output conductance (8.8 nS a side), which moves 40 kHz by under 0.02 dB and is left out of the model. The departure is not numerical: a 0.125 us step and xtrtol 1 agree with the bench within 0.03 dB.
     - alias in the CI run of 6c1998a: 48 and 52 kHz 0.76 and 0.34 dB above the formula at tt (1.53 and -0.10 dB before). The model against the transistors at 40 kHz: 0.084, 0.074 and 0.106 dB at tt, ss_cold and ff_hot (0.35, 0.31 and 0.43 dB before). Closed.
   * - P4
     - minor
     - CA and CB coupled 26 and 14 fF to Cf's output plate and the overlap halves' wiring differed by up to 20.7 fF, so even and odd samples differed in gain by 0.096% at tt.
     - The right side swaps the spines of CA and CB and of each pair's halves, and every spine runs equally high: 11.5 and 11.1 fF to the output plate, halves within 4.3 fF (``make sampler-caps``). The alias bench prints the term as even_odd_gain_pct.
     - even_odd_gain_pct in the CI run of 6c1998a: 0.037% at tt, 0.026% at ss_cold, 0.037% at ff_hot, against 0.03%. The same netlist read 0.025% at xtrtol 1, so at this level the figure follows the time step. The alias bench's fit over its half-period reference cannot resolve the term: the sampler's alias bench read 0.008% and 0.041% with its reference five and two samples after window 0 (doc/notes.md, Testbenches). The thd bench fits it over a whole period at finer steps: 0.0101%, 0.0093% and 0.0129% at tt, ss_cold and ff_hot in the CI run of dc93fd9, where the alias bench read 0.037%, 0.024% and 0.040%. Open in signoff/pending on the alias bench's figure.
   * - P5
     - serious
     - The rejection row had no mismatch figure, though the double null rests on the overlap halves' ratio.
     - With halves C(1 ± r/2) the earlier sample takes (1 - r/2)/2 of the shared window and the later one (1 + r/2)/2, so the response is 1 + cos(wT) - j(r/2)sin(wT) with T = 10 us: the error is in quadrature and adds in power. At 48 kHz 1 + cos(wT) = 7.9e-3 and sin(wT) = 0.125. The kit's MIM unit has a relative sigma of 1.5e-4, a half holds two units, so at 3 sigma (r/2)sin(wT) = 2.9e-5 and the response moves by 6e-5 dB. The drawn halves' own 0.11% gives 4e-4 dB.
     - ``make alias-mismatch`` at tt on the mended array: 52.46 and 52.74 dB at 48 and 52 kHz nominal, seed 1 +0.02 and -0.01 dB, seed 2 +0.01 and -0.01 dB, gains within 0.16%. Closed.
   * - P6
     - minor
     - The planted segment fault was caught only by gain_tt, so every CI run repeated the 2 ms alias bench at tt.
     - The tail-degeneration fault, caught by the noise row, also moves the model's Gm from 1.54 to 1.77 uS at tt (blocks bench), so it stands for the slip that moves the model. The segment fault gave way to a second noise-row slip, the adjust sinks' degeneration typed as 75 um for 750 um. Halving the degeneration string (174 uV) or widening its segments tenfold (195 uV) stays under the noise row, and slips in the common-mode loop left its margin above 78 deg, so no short row catches the segment slip itself.
     - signoff's faults check in the CI run of 6c1998a: both noise-row slips caught, with the layout slips of the sampler and the OTA (LVS) and the logic slip. The faults check of the channel took 8 s where the segment fault's alias rerun took 7.5 minutes of serial wall time. Closed.
   * - P7
     - serious
     - After a 100 us clock stop the two samples that follow the restart are about 0.4 V off with valid high (the operation bench reads 519 mV).
     - Open. The datasheet asks for an rst_n pulse after a clock interruption, which calibrates the channel again. A clock-loss detector that drops valid follows in a later change.
     - ``make operation`` at tt. Not rerun on this revision.
   * - Q1
     - fatal
     - The drawn OTA's extraction, a tracking VCMI and the changed array move every later mismatch draw, so the calibrate bench's 0.1 mV guard would fail at ss_cold.
     - The mismatch record and the worst seed were regenerated from one ``make mismatch`` run after the last cell, layout and netlist-order change.
     - ``make mismatch`` on this revision (after the VCMI, the mended array and the drawn OTA): worst seed 38 at 24.5875 mV. The calibrate bench's guard held in the CI run of 6c1998a (offset before trim 24.5850 mV at ss_cold, residual 0.80 mV).
   * - Q2
     - serious
     - A short offset deck with the trim at code 16 and the half unit off reads about 1.55 mV away from the calibrate deck's waiting samples.
     - benches/offset.py builds the channel deck with every device line in its order and only the logic and its bridges replaced by sources of its requests (trim 10000, half unit on, calibration short closed, strobes in even windows), from an operating point with both CMFB phases high. tests/test_logic_sources.py checks the sources against the logic's own trace in Icarus through the waiting samples and after the search.
     - ``make offset-agreement`` at ss_cold on this revision: 24.5875 against 24.5850 mV on seed 38 and 6.9024 against 6.9229 mV on seed 7. On the previous record seeds 33 and 7 agreed within 0.023 and 0.034 mV, after the first short deck, read at its third to fifth samples, missed seed 7 by 0.32 mV (doc/notes.md).
   * - Q3
     - serious
     - The listed cuts could not reach 32 whole-channel ms, and ``make cpu-rate`` timed a bench that would itself simulate the drawn OTA.
     - ``make cpu-rate`` times the yardstick beside the power bench, and counts whole-channel ms at revision 8093f92's rate in yardstick units. ``make ci-cost`` samples every process of ``make test`` and gives the table in the README.
     - See P1.
   * - Q4
     - serious
     - Without the 42 fF from gp and gn the extracted array read 5.0 and 2.5 dB above the formula, so shielding alone would move the response further off, and the halves' wiring alone left 0.07% between even and odd samples.
     - Bisected and mended with P3 and P4.
     - See P3 and P4.
   * - Q5
     - serious
     - A 40-seed rejection through the model would compare unrelated draws and a near-zero quantity.
     - Closed by the analysis of P5, confirmed on two seeds with the transistor alias bench.
     - See P5.
   * - O1
     - minor
     - The drawn OTA's extraction leaves out well proximity and diffusion length (LOD), wire resistance (capacitance only), substrate coupling (vss is one node) and coupling to neighbouring blocks, and Magic gives a shared diffusion's whole area to one device.
     - The pair's fingers sit 2.4 to 4 um from their well edge and every matched row ends in dummies with its A and B fingers in equal positions (ABBAABBA and BAABBAAB for the pair, PPNNNNPP for the loads, crossed rows for the sinks), so both proximity effects are common to the two sides to first order. The area that Magic moves lands on dummies at zero bias. Left unmodelled.
     - ``signoff run signoff/ota.toml``: DRC and LVS pass, ota_pm on the extraction 87.9, 88.5 and 87.6 deg at tt, ss_cold and ff_hot in the CI run of 6c1998a. The outputs load vss with 29.3 and 21.9 fF, equal in total (54.7 and 54.3 fF).

Review of the plan for the drawn blocks and the patch modes
-----------------------------------------------------------

One reviewer read the plan for drawing the transconductor, the comparator and the trim DAC, and for clock-loss detection and power-down, with the built channel and the sign-off tool's pages. M1 was confirmed in rapsic/channel_deck.py and benches/gm_cmfb.sp. Every finding is taken into the plan, and each stays open until the change that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - M1
     - serious
     - The command benches take every cell from the sign-off netlist (rapsic/channel_deck.py drops all eight cell includes), and gm_cmfb.sp does not include the bias cell. In a configuration that lists one block, ngspice stops on the undefined cells, so the residual and gm_cmfb_pm rows would fail at every corner.
     - The command benches drop only the includes of the cells that the sign-off netlist defines and keep the rest as schematics. gm_cmfb.sp includes the bias cell. The calibrate bench's 0.1 mV guard against the mismatch record becomes a switch that only the channel configuration sets, because a one-block netlist draws its mismatch in another order.
     - Open until the transconductor is drawn. Each new configuration runs once at tt before it lands.
   * - M2
     - serious
     - A trip window of 20 to 60 us lets a detector that trips at 45 us miss a 30 us stop just after a falling edge (40 us between rising edges). The window in progress then carries four periods of charge and one sample reads 2.5 times its value with valid high.
     - The clock monitor trips 15 to 35 us after the last rising edge at every corner and crossing, and never under 15 us with the clock running. The datasheet states that a gap shorter than the trip time is a clock outside its specification and is not flagged.
     - Open until the clock monitor is built: a stop bench with gaps of 40 us, 110 us and 1 ms between rising edges.
   * - M3
     - serious
     - cal_sar starts its search when rst_n rises, whatever the power-down pin does. Powering up with pd high, or an rst_n pulse in power-down, runs every decision on a switched-off comparator, so the code ends at 0 or 31 with cal_done high and the worst seed sits 23 or 73 mV off after wake.
     - The reset release is held low while pd is high, so a search starts only after wake and waits its 11 samples.
     - Open until power-down is built: benches with pd high through the supply ramp and with an rst_n pulse in power-down.
   * - M4
     - serious
     - A clock loss during the search restarts the window sequence but not cal_sar, so the next decision can fall on the first read after the restart, the sample that P7 saw 0.4 V off. The search can then end 13.6 mV off with cal_done high.
     - A clock loss before cal_done restarts the whole calibration (trim 10000 with the half unit on, then the 11 waiting samples). A loss after cal_done keeps the trim.
     - Open until the clock monitor is built: the stop bench holds one stop inside the search.
   * - M5
     - serious
     - The drawn blocks add about 3.1 whole-channel ms of calibrate runs and 1.2 to 2.4 of extraction load, and the stop and wake rows would pay the 447 us search once more at each corner, about 41 whole-channel ms in all against 32.
     - The stops and the wake run after cal_done inside the calibrate bench's own run of the channel configuration, so the search is paid once a corner. The simulation cost is first cut to 26 whole-channel ms (N2), and each change carries its own line in the README's CPU table.
     - Open until the modes are built. The cut to 26 is N2.
   * - M6
     - minor
     - In power-down the bench's Iref still pushes 1 uA into iref, so a supply-current figure that counts it reads at least 1 uA against 100 nA. The logic's Liberty leakage differs 250 times between the flow's two corners.
     - The power-down row is the vdd pin current with Iref stepped to zero by pd in the bench. The datasheet says that the system stops the reference in power-down. The logic's leakage is quoted beside the row from the fast Liberty at 100 C as a bound.
     - Open until power-down is built.

Review of the drawn OTA and the tracking VCMI
---------------------------------------------

The channel at revision 4d060c8 was run on a clean clone (CI green, 29.0 whole-channel ms at a ``make cpu-rate`` of 5.94) and at points of the specification's ranges that the sign-off corners and the four crossings leave out.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - N1
     - serious
     - THD, set by HD3, read -62.99 dBc at ff, 70 C, 1.62 V and high passives, and -62.12 dBc with a gain of 5.17 at ss, 70 C, 1.62 V and low passives, which the four crossings did not run. The 3 dB margin held at the corners only.
     - ``make crossings`` runs the thd bench and its gain probe at every combination of the range extremes (N4). DC sweeps of the transconductor with its outputs forced, the gm_cmfb bench and node waveforms of the thd bench found three causes at the hot, low-supply points: the transconductor's common-mode loop balanced 28 to 37 mV high, the pair left its saturation at the high output peak, and the OTA lost gain at its output peaks. The sensing pairs' output halves now drain into a copy of the adjust diode, the sinks are three stacks wide, VCMI follows the pair replica more (0.55 and 0.30 of the two drops), and the OTA and the trim DAC run from 0.8 uA copies (doc/notes.md, Transconductor and Bias).
     - See N4.
   * - N2
     - serious
     - 200 us of the alias deck at tt took 3705 time points (499 rejected) and 4.2 Newton iterations a point, and the next two drawn blocks add about 3.1 whole-channel ms of calibrate runs and 5 to 10% to every channel bench against a budget of 32.
     - ``make profile`` counts time points, rejections, iterations and the CPU split of 200 us of the channel with the logic and from sources. Half of the points lie within 100 ns of a clock edge. The sampler's alias bench starts from the logic's requests of a finished search (19% of its CPU time), and the short offset deck solves with KLU and reads its fourth to sixth samples (about 30% of the deck). KLU had stalled on the decks' behavioural input sources, whose expressions held time: every channel deck now takes its input from SIN sources in series and linear pin sources and solves with KLU (11 to 23% of each bench at tt, every figure unchanged). The THD probe starts at window 2 (4.5% of its run) and the sampler's reference two samples after window 0 (3.7%). Device bypass, Gear integration and SAR edges on the clock edges were measured and not taken (doc/notes.md, Simulation time).
     - ``make profile`` before and after (README, Simulation cost). The clean-clone CI run of 33b61c5 took 169.8 CPU-minutes, 27.0 whole-channel ms. The clean-clone CI run of dc93fd9 took 155.3 CPU-minutes, 19.4 whole-channel ms at the rate that ``make cpu-rate`` read twice during it (8.00), and 23.0 at the lowest of the four readings before, during and after it (6.76), within 26. Fixed.
   * - N4
     - fatal
     - At fs, 70 C, 1.62 V and low passives THD read -58.97 dBc, past the specification's -60, and -58.18 dBc with typical passives. The transconductor's output common mode sat 27.7 mV off VCMI there, and its outputs swung about 0.13 V a side in a window where the plan budgets 0.1 V. The skewed processes, which no configuration or crossing ran, move the pair's and the sinks' headroom apart.
     - As N1. In this PDK the fs corner gives the lvt pair its smallest VSG (sources at 0.87 V at 70 C), so that point sets the pair's headroom, and at 1.62 V the OTA's gain at the 0.2 V output peaks falls to a third of its gain at zero.
     - ``make crossings`` on this revision, all 32 range extremes: THD reads -61.54 dBc at fs, 70 C, 1.62 V and high passives and -62.93 dBc with low passives, and -63.77 dBc or better at the other 30 (-58.97 dBc before). The sign-off corners read -67.22, -68.57 and -69.12 dBc in CI. The gain probe reads 3.057 to 5.494, inside the row, with 0.106 of upper margin at ss, 0 C, 1.98 V and low passives, a point the crossings never ran before. The two fs points short of -63 dBc and the gain margin stand in signoff/pending.
   * - N3
     - serious
     - After a 100 us clock stop two samples read +402 and +408 mV off with valid high, as P7 found. An rst_n pulse later recalibrates within 1.5 mV.
     - A clock monitor that drops valid, with the restart rules of M2 and M4.
     - Open until the clock monitor is built. The datasheet asks for an rst_n pulse after a clock interruption.
   * - N5
     - serious
     - The datasheet's settled interval ran past the CMFB phase change 5 us after valid rises, the first two samples after cal_done went unflagged, and recalibration promised 0.26 mV.
     - Datasheet Timing and reset paragraph corrected.
     - Documents only; nothing rerun.
