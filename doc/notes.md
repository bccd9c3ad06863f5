# Design notes

Each entry is a failure met while building the channel, with its cause and the fix. Figures of the intermediate designs come from plain-ngspice runs of single blocks in a scratch folder that is not kept, or from `signoff sim` runs of the benches at that revision. The current figures are in the README.

## Transconductor

- **Sinks of L = 80 um would not simulate.** The kit's nfet_01v8 bins stop at L = 20 um, so ngspice reported no valid model. Each sink is now four L = 20 um devices in series.
- **Common-mode sensing crushed its own pair.** The sensing pair fed a diode that replicated the long, degenerated sinks, which sat near 0.98 V and left the pair about 20 mV of V_SD. The loop now acts through small adjust sinks that carry a quarter of the tail current from a short diode near 0.65 V, and the long sinks take a fixed bias from their own replica.
- **A fast adjust path made flicker noise.** With 1.15/4 um adjust sinks the weighted noise read 165 uV, 58 uV of it the adjust sinks' flicker. They are now 5.33/16 um with 750 kOhm degeneration, and the tail and sink degeneration resistors were lengthened.
- **HD3 of -59 dBc at 0.245 Vpp, ss_cold.** The pair's 2/gm was too large a share of the degeneration at 0.375 uA a side. The pair now runs at 0.5 uA a side, which gives about -67 dBc in the DC transfer curve at every corner.
- **HD3 of -54.5 dBc at ff_hot in the whole channel.** Two causes showed in a DC sweep with the outputs forced to follow the input as the integrating capacitors make them do. The input pair's current moved with its drain voltage, because an L of 4 um gave it too little output resistance, and the sinks sat at the edge of saturation on the low swing. The pair is now 40/8 um and the sinks 6/20 um, which gives -64.7 dBc at ff_hot in that sweep. VCMI also follows the poly resistance now (see Bias).
- **Tail 15 mV under the 0.2 V budget at ss_cold.** The 8 um pair needs more VSG. The tail degeneration was cut to 330 kOhm, which leaves the tail device 0.185 V and the whole tail 0.35 V, at a cost of about 4 uV of noise.
- **Open-loop common-mode imbalance of 87 nA.** The sensing pair's current came from a mirror with a different drain voltage than the tails. Matching the degeneration drop of every PMOS source to the reference diode brought it under 10 nA.

- **Gain of 2.95 at fast transistors with high resistors and capacitors.** The range crossing at 1.62 V and 70 C (`make crossings`) puts the high resistor and capacitor corners, and their temperature rise, against fast devices, and the gain fell under the row's 3.0. The gain spread 2.95 to 5.28 over the crossings, a ratio of 1.80 against the row's 1.87. The eight degeneration segments went from 136 to 130.5 um, 4% under 2/Gm - 2/gm, which centres the spread at 3.04 to 5.39 with 4.05 at tt (scratch runs of the alias bench at each corner and crossing).

- **Output common mode 28 to 37 mV above VCMI at fs and 70 C.** The gm_cmfb bench read an output common-mode error of 11.5 mV at tt and 27.7 and 36.7 mV at fs, 70 C, 1.62 V with low and high passives. The output halves of the sensing pairs drained to vss while the VCMI halves drained into the adjust diode at about 0.63 V, and the 4/1 um lvt devices' current follows their drain voltage, so the loop balanced with the outputs high. In the channel the outputs' common mode sat 32 mV above VCMI at the ends of the windows, which the pair's headroom paid for. The output halves now drain into a copy of the adjust diode, and the error is -8.0 to 0.1 mV at all 32 range extremes, with the loop's phase margin 88.6 deg or more (gm_cmfb on a scratch configuration of the 32 points).
- **Pair out of saturation at the high output peak at fs and 70 C.** A DC sweep of the transconductor with its outputs forced as the integrating capacitors drive them (0.1 V a side at the input peak for 0.8 Vpp out at the point's gain) read HD3 of -56.4 dBc at fs, 70 C, 1.62 V and low passives against -70.7 dBc with the outputs held at VCMI. The pair's current made -56.9 dBc of it and the sinks' -82 dBc. In this PDK the fs corner gives the lvt pair its smallest VSG (sources at 0.87 V at 70 C, 0.93 V at ff and 1.09 V at tt), while VCMI (0.543 V there) followed mostly an NMOS diode, so the pair kept 0.20 V of V_SD at the high peak. The same sweep with VCMI offset in steps of 20 mV showed each point's window: 0.46 to 0.52 V at fs and 70 C, centred about 0.1 V lower than at slow and cold devices. The sinks are now three stacks wide, which moves the window's lower edge down by 0.04 to 0.06 V, and VCMI follows the pair more (see Bias). The sinks cost 6 uV of noise (178.7 uVrms at tt).

- **Gain follows the supply through the tails (not mended).** The range extremes' highest gain moved from 5.468 at ss, 0 C, 1.62 V and low passives to 5.494 at 1.98 V (+0.47%, thd probe in `make crossings`), which leaves the gain row's upper margin at 0.106 where the four crossings kept 0.131. The blocks bench at the same two points reads the transconductor's Gm 0.24% higher at 1.98 V (1.8454 against 1.8409 uS) and the OTA's DC gain 2599 against 2203. DC operating points of its transconductor deck there put each tail at 489.8 nA at 1.62 V and 499.8 nA at 1.98 V (+2.0%), the pair's gm 1.8% higher: the tail's source-drain voltage is what the supply leaves above the pair's sources (about 0.35 V at 1.62 V), and its output conductance is 37 nS there against 23 nS at 1.98 V. A tail cascode has no headroom at 1.62 V. The other half of the +0.47% is not run down; the transconductor's drawing (the next change) is where the tails change.

## OTA

- **Folding sinks with 0.04 V of V_DS margin.** The NMOS cascode gate was low. The cascode diode was lengthened to L = 14 um, which puts the folding nodes at 0.41 V.
- **PMOS mirror ratios off by 10 %.** Widths of 2 um and 16 um were scaled against each other. Every PMOS source is now built from one 2/4 um unit.
- **CMFB reference 30 to 47 mV from the sinks' need.** The narrow replica shifted Vt. The replica was widened by 20 %, which leaves about 9 mV.
- **Readout crossing at 345 kHz.** The 40/1 um pair gave too little gm. It is now 100/0.5 um, which gives 396 kHz.
- **Output noise of 62 uV.** Sink flicker dominated. The sinks went to L = 12 um and the cascodes to 8/2 um, which gives 39 uV.
- **Slow common-mode correction.** 100 fF switched capacitors corrected too little each cycle. They are 200 fF.

## OTA layout

- **Sink dummies floating.** The first extraction failed LVS with 11 nfet_01v8 against 7 and four unconnected gates. The dummy gate's tie stopped 0.08 um short of the contact column on the 3.75 um fingers, whose contacts start higher than on the 2 um ones. The tie now runs to the column's first contact.
- **vdd shorted to ib.** The same fix reused the names of the contact-row bounds in the gate-strap loop, so the dummy ties ran about 78 um up the cell. The variables were renamed.
- **Drain coupling to tail unbalanced.** The first clean extraction coupled trimp 26.3 fF and trimn 17.3 fF to tail, because the tail rail sat beside trimp's in both pair rows and tail's only trunk was on the p side. The second pair row now stacks the drain rails the other way round and tail has a trunk in each channel: 25.8 and 26.2 fF, with inp and inn to tail at 19.0 and 18.6 fF.

## Bias

- **VCMI at 0.605 V at ff_hot.** A VDD divider put VCMI high exactly where the transconductor's pair has the least VSG, so its drains came within 0.2 V of its sources. VCMI is now 4 uA into a res_high_po string, 0.55 V at tt, 0.57 V at ss_cold and 0.49 V at ff_hot.
- **Output common mode still moving at 226 us at ss_cold.** Each Cf reset dumps the output common-mode error into VCMO, whose 3.6 MOhm string (0.9 MOhm source) let it sag 20 mV, and the OTA's CMFB chased it. The VCMIN and VCMO string is now 360 kOhm, and start-up settles in 105 us at every corner (95 us since window 0 moved one clock period later, on the sample grid of the startup bench).

- **THD of -55.5 dBc at fast transistors with high resistors.** VCMI follows the poly resistance, while the transconductor pair's source follows the devices. The sign-off corners always pair slow devices with high resistors, which hid the crossing: fast, hot devices with high resistors put VCMI at 0.64 V against a pair source of 0.93 V, so the pair kept 0.11 V of V_SD at the input peak. A lower VCMI string trades this crossing against slow devices with low resistors, where the sinks run out of headroom: 83 um segments gave -54.9 and -67.3 dBc at the two crossings, 75 um -61.3 and -62.8 dBc, 70 um -62.7 and -57.7 dBc. The string is now two 75 um segments (0.50 V at tt), which with the shorter degeneration gives -61.4 dBc at both fast crossings and -63.4 dBc at slow devices with low passives (scratch runs of the thd bench). A VCMI that tracks the pair's threshold would widen this margin and is the next change to the bias.

- **VCMI on the wrong side of a narrow window.** DC sweeps of the transconductor with its outputs forced, as the integrating capacitors drive them, showed that fast devices leave VCMI a window of 0.50 to 0.555 V: below it the sinks run out of headroom at the low output peak, above it the pair at the high one. Slow devices take anything above about 0.5 V. The poly-tracking VCMI spanned 0.39 to 0.58 V over the corners and crossings, below the window at ff_hot_lv (0.44 V) and ss_low_rc (0.39 V) and above it at ff_high_rc (0.58 V). VCMI is now a resistor mix of an NMOS diode drop and a replica of the pair's drop (0.69 and 0.15 of them, 0.16 to ground, 100 kOhm at VCMI), fitted over the seven corners and crossings, which puts it at 0.52 V at fast and hot devices, 0.57 V at tt and 0.61 V at slow and cold devices, within 5 mV over the passives and the supply (bias_refs). The larger pair weight lifts VCMI at slow devices, where the OTA tail and the common-mode sensing are short of headroom.
- **Mirror ratio of the VCMI sources.** A 10/8 um PMOS copy of the 2/8 um diode gave 4.1 uA, not 5, so the source is five units with mult. Four 2/8 um NMOS units gave 25 mV more drop than one 8/8 um device at the same density (operating points at tt in a scratch deck).
- **ff_high_rc short with the new VCMI alone.** THD reached -62.87 dBc there, because the sinks and the pair lose headroom together at the largest input of the lowest gain. The sinks' degeneration went from 300 to 200 kOhm, which frees 37 mV and gives -63.26 dBc, for 5.1 uV more noise (172.7 uVrms at tt). The thd runs before and after the array's mended layout used different sampler extractions, so the THD differences between the two VCMI designs include a part of the layout that was not measured.

- **VCMI at the transconductor's centre starved the OTA.** A mix of 0.43 of the NMOS drop and 0.48 of the pair replica's put VCMI at 0.44 V at fs and 70 C, the centre of the transconductor's window, but the OTA's input pair reads at VCMI and came near its triode edge: a DC probe of the OTA in a readout with its loads (as the blocks bench takes its gain) read 435 against 1007 at zero output at fs, 70 C, 1.62 V, and the thd bench read -57.48 dBc there with the common-mode loop mended. The old mix read -59.69 dBc. The mix is now 0.55 of the NMOS drop and 0.30 of the replica's, 0.48 V at fast and hot devices, 0.54 V at tt and 0.60 V at ss_cold, and the replica runs at 4 uA so that the mix's pull leaves its density alone.
- **OTA gain lost at the output peaks at 1.62 V and 70 C.** Node waveforms of the thd bench at fs, 70 C and low passives showed the window-end charges of the transconductor at HD3 of -69 to -72 dBc at both 1.62 and 1.98 V, while the OTA's output at the end of readout read -59.8 dBc at 1.62 V against -67.9 dBc at 1.98 V. At 1.62 V the outputs' 0.2 V peaks reach 0.61 and 1.01 V, where the same DC probe of the OTA read a gain of 311 against 1007 at zero output at fs and 364 against 1619 at ss, both at 70 C. The OTA's and the trim DAC's currents now come from 0.8 uA copies, which keeps the gain at 736 at the peaks at ss and 70 C, with the trim step and the folding sinks' density unchanged since both scale together. THD at fs, 70 C, 1.62 V and low passives went from -59.60 to -62.93 dBc, and at ss from -62.17 to -64.78 dBc (thd runs of the candidates, each on a copy of the cells).

## Sampler

- **No model for the lvt PMOS switches.** pfet_01v8_lvt has no bin under L = 0.35 um. The mid-rail switches now use L = 0.35 um at twice the width.

## Sampler layout

- **Contact spacing.** The first DRC run failed KLayout's ct.2 and Magic's mcon.2 (about 2,900 errors), because the mcon contacts sat at the 0.34 um licon pitch. The mcon contacts now have their own 0.38 um pitch.
- **Top plate read as a second capacitor.** With the MIM top plate covered in met4, Magic counted met4 over capm as met4-to-met3 coupling, 83 fF per unit in a one-unit probe, which would have added 4.4% to each Cf although capm shields it in silicon. The top plate is now contacted through a 1.7 um met4 strip, and the coupling between sum and cfo fell from 337.6 to 45.6 fF.
- **Coupling between capacitors.** Parallel spines and buses coupled the nodes of different capacitors by up to 60 fF. Grounded shields and a wider pitch brought every such coupling to 27 fF or less.
- **Gain read 6% low on the extracted array.** With the drawn sampler the alias bench read a gain of 3.71 at tt against 3.96 on the schematic, and a DC input showed only 0.8% between the two. The held samples alternate by about 0.3 mV, because the samples read through CA and through CB see different couplings to Cf's output plate (26 and 14 fF). The 400 us reference interval is shorter than a period, so the fit's second and third harmonic terms were ill-conditioned and followed that pattern. The fit now drops the harmonic terms and carries an offset and a gain that alternate between even and odd samples, and reads 3.92 on the extracted array (a bisection on the extracted netlist, runs of the alias deck at tt not kept).

- **Stub couplings bent the response.** On the extraction 48 kHz read 1.53 dB above the formula at tt and 52 kHz 0.10 dB below it, where the schematic read within 0.24 dB. A bisection of the extracted netlist at tt (alias deck, each coupling group moved to ground from both of its nodes) found two terms of opposite sign. The met5 stubs of different capacitors ran side by side at a 4.6 um pitch for up to 200 um, 16 to 24 fF each, and carried charge from the integrating capacitor into held and read ones, which the 1, 2, 1 weighting leaves out (+3.3 and +2.1 dB at 48 and 52 kHz). The g rail lay between the sum and VCMO rails, so the window being integrated went straight into the held sample (-2.3 and -2.4 dB). The stubs are now 1.6 um wide at a 3.2 um pitch with a grounded met5 track between any two capacitors, every bus has a shield on both sides, the g rail sits between vss and vdd, and Cf's plates sit at the bottom of each row. Same-side stub couplings fell from 245 to 70 fF and gp to sump from 10.1 to 1.0 fF, and 48 and 52 kHz read 0.80 and 0.39 dB above the formula. The remainder with every coupling moved to ground, 0.49 and 0.47 dB, is the circuit's own: c_gm, which the model has, and the transconductor's output conductance of 8.8 nS a side acting on the array's wiring, which moves 40 kHz by under 0.02 dB and is left out of the model.
- **Even and odd samples read different gains.** CA and CB coupled 26 and 14 fF to Cf's output plate and the overlap halves' wiring differed by up to 20.7 fF, which gave 0.096% between even and odd samples at tt. The right side now swaps the spines of CA and CB and of each pair's halves, every spine runs equally high, each grounded track runs to its farther neighbour's unit, and a summing-node stub of the other side sits above the top row, which removed a coupling from the next row's output-plate stub (0.039% without it). CA and CB couple 11.5 and 11.1 fF, the halves differ by 4.3 fF at most, and the alias bench reads 0.026% at tt. At about 0.01% the figure follows the time step: the sampler's configuration with the new VCMI read 0.025% at xtrtol 1 and 0.037% at xtrtol 7. The schematic alone reads 0.020%, in the same sense.
- **Top-plate contacts under the bus vias.** The first shielded array failed Magic's DRC in 32 places ("MiM cap contact width < 0.32um"), where a via4 landed on the strip's via3. The strip's vias now sit between the tracks.

## Comparator

- **Residual offset of 7.2 mV at ff_hot.** On the worst seed the comparator called outputs of -2.2 and -5.3 mV positive, so the search lost its two last bits. The 2/0.15 um latch devices carried most of the mismatch. They are now 4/1 um and the input pair 16/2 um, and the residual is 3.6 mV at ff_hot, 2.7 mV at tt and 1.8 mV at ss_cold.

- **Hysteresis of 4.5 mV at tt and 7.8 mV at ff_hot.** The comparator_offset bench ramps the input up and down in one run, and the two trip points differed by that much (1.6 mV at ss_cold). Each NAND of the SR latch loaded xp or xn with an input capacitance that followed the stored decision. Kit buffers now sit between xp, xn and the latch, and the hysteresis is under the bench's 0.08 mV step at tt, ss_cold and ff_hot (`signoff sim signoff/rapsic.toml comparator_offset`).

- **Comparator offset followed the time steps.** At ngspice's default reltol the StrongARM's decision near its threshold depended on the time steps: trip points moved by up to 0.3 mV at ss_cold (seed 1 read 2.10 mV against 2.40 mV converged). The comparator_offset bench now sets reltol to 1e-4, which agrees with 1e-5 within 0.0002 mV. The mismatch record was regenerated with it.
- **Comparator bench cost.** A 10 mV ramp at 0.08 mV per strobe took 540 strobes. The bench now ramps in three passes (1 mV steps over 6 mV, 0.2 mV over 1.6 mV, then 0.04 mV up and down over 0.68 mV), 71 strobes in about 4 s, within 0.015 mV of the converged long ramp.
- **Latch output pulses near the threshold.** Both StrongARM outputs fall together at the start of a strobe, so the NAND latch briefly sees both inputs low and its output pulses high for a few ns in strobes that decide low within about 3.5 mV of the threshold. cal_sar reads comp at the falling clock edge, 5 us later, so it never sees the pulse. The comparator bench takes the last rise of a strobe and reads the input 0.1 us before the strobe, since reading at the strobe caught its kickback and put the threshold 0.8 mV low.

## Logic and phase drivers

- **Unknown registers after reset.** With rst_n low from time zero Icarus never saw a falling reset edge. rst_n is buffered through always_comb, which runs once at time zero.
- **Time reversal in the co-simulation.** A 100 ps output delay on the Icarus instance let Icarus run ahead of a time step that ngspice then rejected. The delay is 1 ns.
- **Gaps of 19.5 ns at ff_hot.** Two outputs took their delay from the opposite RC edge. Every output now has its own RC timed on the falling edge, with R at 167 kOhm.
- **26 s per 52 us of simulation.** The first phase driver used inv_2 drivers and buffered complements (276 transistors). It now uses inv_1 drivers with the complement from the gating NAND (158 transistors), 9.7 s per 52 us.

- **Two-flop reset release and the strobe stop.** The release now passes two flops and the strobe request ends with the search, as the design review asks (L1, L2). Every bench moved its window 0 by one clock period. cal_done rises 44 rising clock edges after rst_n rises.
- **Half unit of the wrong sign in the model.** The trim DAC's half-LSB unit lowers the output while it is on (half_mv about -1.5 mV). Taken as positive, the model's residuals fell between -4.65 and -1.55 mV. The model takes the dac_step bench's half_mv with its sign.
- **DAC term wrapped in one bit.** `weight * (bit - 1'b1)` subtracted in one unsigned bit, so a cleared bit counted +1. Each bit is converted to real before the subtraction.
- **A calibration case on a decision.** Offset steps of 2.587 mV put one trial 0.6 uV from the comparator's trip point, where rounding decides. The calibration testbench now fails any trial within 1 uV of the trip point, and its sweep steps 2.591 mV.
- **A one-sample wait slip is no fault.** With 10 waiting samples in place of 11 the first decision still falls in window 22, because decisions also need window mod 4 = 2, and the testbench rightly reads no failure. The planted logic fault drops the half unit one decision early instead.
- **Icarus limits.** `before` is a reserved word, functions take inputs only (the expected search is a task), unpacked array parameters are not supported, and a declaration with an initializer inside a loop body is initialized once.
- **Per-corner slack from the flow.** `report_worst_slack -corner` stops with STA-0562 in this OpenROAD, which uses scenes, and the flow's final report gives one worst path over both corners and the power of the last corner only. flow/corner_report.tcl writes `report_checks -scenes` for each corner, and the bench reads power per corner from the report text.
- **Clean route reports are empty files.** The detailed router's DRC report and antenna log are zero bytes when clean, so a lost report looked clean. The violation counts come from the route step's metrics file, and a missing key fails the flow bench.

## Testbenches

- **Rejection at 48 kHz read 1.6 dB above the formula.** With a 400 us reference the 1 kHz tone stopped 0.4 of a period in, so the input stepped by 59 mV where the 48 kHz interval began. The held samples then carried a tail of about 1 mV that decayed over some 200 us (0.4% of the 0.26 V output step), and the fit over the 300 us interval read part of it as the 2 kHz alias: 53.23 dB against the formula's 51.66 dB, while 52 kHz stayed within 0.1 dB (alias bench at tt). Ending the reference at a zero crossing did not change it (53.19 dB), so the tail was not the cause. The 300 us alias interval held only 0.6 of a period of the 2 kHz alias, and the fit could not tell the alias from the slow trend of the offset: its amplitude moved by 10% with the terms of the fit. Each alias tone now gets one whole period of its alias (500 us), and the reference half a period ending at a zero crossing.
  With whole periods the figures stayed (53.19 and 52.25 dB at tt), so the difference is the extracted array's own. A scratch run of the alias bench at tt without the 42 fF that couple the transconductor outputs (gp, gn) to the summing nodes, the Cf output plates and the outputs read 56.64 and 54.85 dB: that coupling adds a term outside the window weighting, which moves 48 and 52 kHz by 3.4 and 2.6 dB in different directions from the rest of the response. Every such figure stays above the 40 dB stretch row. The bisection that followed found the cause in the drawing (see Sampler layout, stub couplings).
- **The spectrum plot read 1 kHz 8 dB low.** It took each tone interval of the alias run, 25 held samples or half a period of 1 kHz, under a Hann window zero-padded to 1024 points, so the tone read -8 dB of its 0.4 V peak and spread across the band. The spectrum now comes from the thd run's 50 held samples, one whole period of 1 kHz at 0.8 Vpp, with a rectangular window and no padding. The tone reads -0.004 dB and HD3 -67.00 dB, as the thd bench reads, and the other lines lie near -120 dB (thd run at tt on revision cf9570e).
- **The alias intervals hold no clean whole period.** Each is 500 us, exactly one period of the 2 kHz alias, but its first held sample still carries the previous interval's last windows: 82.6 mV at 48 kHz and -5.9 mV at 52 kHz against an alias of about 0.97 mV, and 1.1 mV more in the second sample at 48 kHz (alias run at tt on revision cf9570e). The plot fits the alias over the 22 samples after the bench's guard and draws the guard samples apart. The response runs give 48 and 52 kHz whole periods in their own intervals and read 52.39 and 52.70 dB, against the alias bench's 52.42 and 52.69 dB.
- **Response bench refused 92 kHz at the pins.** The bench checks each tone's amplitude at the pins from the run's record, which interpolates between time points up to 0.25 us apart and read the 92 kHz tone 0.15% low. The check allows 0.5%.
- **THD bench refused its own run at a crossing.** It chose the input amplitude from VDD, but the gain follows the resistor and capacitor corners, so fast and hot at 1.62 V drove about 1.15 Vpp. After calibration the bench now puts a plus and minus 80 mV probe on the input, reads the held gain from two samples of each sign (which cancels the residual offset), and sets the tone for 0.8 Vpp in the same run (`stop when`, `alter`, `resume`). It reaches 0.798 to 0.801 Vpp at every corner and crossing.
- **ota_loop voided at some corners.** Its common-mode step transient starts from an operating point in which the CMFB node has no DC path, and a few netlists failed at the first time point ("timestep too small" at trimp). A nodeset on the CMFB node now guides that first point and leaves the solution alone.

- **Trip points lost on the ramp's flat steps.** The comparator_offset post script required a strictly rising input and failed on the settling segments. It now splits the run at the highest input.
- **Chatter at the threshold.** The buffered comparator seemed to flip over about three strobes at its threshold. Flips within 10 strobes count as one crossing, and wider chatter fails the run. The chatter was the simulator's tolerance, not the circuit (see the comparator's offset below): at reltol 1e-4 the bench sees one clean flip.

- **The calibrate bench lost its logic in a fresh clone.** ngspice lower-cases the deck, so the absolute path to the logic's compiled image broke in a folder with capitals, and the logic never ran. The bench now copies the image beside its deck and names it by a relative path.

- **DAC-step bench started 0.8 V off in common mode.** The CMFB node floated in the operating point, so the output common mode started at 0.13 V and was still 12 mV low after ten settling cycles. Every phase now starts in reset with both CMFB phases high, and six cycles leave code 0 within 0.002 mV. The bench uses reltol 1e-4, since at the default its held outputs moved by up to 0.01 mV with the time steps.
- **Transconductor slope taken at 1e-17 V.** The DC sweep lands a hair off zero, and a slope there put gm 0.12% low and vrange at 1.38 V instead of 1.59 V. The slope is extrapolated from the two sweep points nearest zero.
- **Cf cannot be probed alone.** Its output plate is always switched to the output or to VCMO, so driving the plate alone drew 5.8 mA through the switch. c_f is taken with the plate and its output driven together.
- **Model against transistors at 40 kHz.** The first model put 40 kHz 22.81 dB below 1 kHz, as the formula does, while the transistors read 23.45, 23.37 and 23.63 dB at tt, ss_cold and ff_hot (`signoff sim signoff/rapsic.toml model` at each corner, 0.64, 0.56 and 0.82 dB apart, with 1 dB allowed). The transconductor's output node keeps its own capacitance through every window (147 fF a side at tt in the blocks bench: 61 fF of the cell, 56 fF of the array's switches and wiring, 30 fF of wire estimate), so it carries a share of each window's charge into the next, a filter (1 - a)/(1 - a z^-1) with a of about 2%. The model now has that node (c_gm), which took the differences to 0.35, 0.31 and 0.43 dB (CI run of 3113f98). Most of the rest was the drawn array's stub couplings, since mended (see Sampler layout), which took the difference at tt to 0.10 dB.
- **Offset after a clock stop.** In the operation bench at tt the clock was held low for 102 us. After it returned, two samples were wrong by up to 519 mV, and the samples after them sat 1.15 mV below the tone fitted before the stop until the reset pulse 200 us later (`make operation`). Its cause was not run down, and the calibration that the reset pulse starts removes it. The datasheet asks for a reset pulse after a clock interruption.
- **THD short of margin away from the crossings.** thd runs at other extremes of the ranges read -58.97 dBc at fs, 70 C, 1.62 V and low passives (gain probe 4.96), -62.12 dBc at ss there and -62.99 dBc at ff with high passives, where the four crossings had kept -63.26 dBc or better, because the crossings never paired the fs devices' low lvt threshold with 70 C and 1.62 V. `make crossings` now runs thd at all 32 extremes, each point in its own signoff sim, four at a time, and doc/crossings.md lists them with signoff's verdict. The candidates of this revision were each run at fs, 70 C, 1.62 V, low passives on a copy of the cells: -59.27 dBc with the wider sinks and the replica-heavy VCMI, -57.48 dBc with the mended common-mode loop added, -59.69 and -59.60 dBc with the old and the present VCMI mix, and -61.61 and -62.93 dBc with the OTA and DAC at 0.8 uA. At ss, 70 C, 1.62 V the last two read -64.78 and -64.77 dBc. The run of `make crossings` on this revision reached every point in two starts, the eleven cold points in the second. THD at tt reads -67.22 dBc (gain probe 4.0715), and the alias bench at tt 52.51 dB of rejection with a gain of 4.0652.

- **OTA benches kept the old bias.** The ota_loop deck and the OTA noise fixture fed the OTA from a 1 uA source and the folding nodes from two 1.5 uA sources, so when the bias cell's OTA and DAC mirrors went to 0.8 uA the ota_pm row and the OTA's part of the noise figure still judged the OTA at its old current (readout crossing 389 kHz at tt on the extraction). Both now take the OTA's current from the bias cell and the folding-node currents from the trim DAC cell at code 16 with the half unit off. The extracted OTA then reads a readout crossing of 353 kHz and a phase margin of 87.69, 88.19 and 87.41 deg at tt, ss_cold and ff_hot, and the OTA's noise part reads 40.7 uV at tt, where it read 40.9 uV (`signoff sim` of ota_loop in signoff/ota.toml and of noise at tt).

- **The alias bench's even/odd term cannot resolve 0.03%.** It fits the alternating gain over the 1 kHz reference, 22 held samples after the guard, less than half a period. There the alternating sine and cosine terms lean on the alternating offset, which still settles after the start, so the figure follows the start rather than the array: the sampler's alias bench read 0.008% with its reference five samples after window 0 and 0.041% two samples after it, on the same cells and with the same rejection (52.48 and 52.77 dB), and on the channel's alias run at tt a fit with a trend term read 0.023% against 0.037%, with an alternating trend 0.15% (ill-conditioned). The thd bench now prints the same fit over its whole period of 1 kHz at trtol 1, where the alternating terms are orthogonal to the harmonics and to the alternating offset: 0.0101%, 0.0093% and 0.0129% at tt, ss_cold and ff_hot (CI run of dc93fd9), and 0.0093% and 0.012% at fs, 70 C, 1.62 V with high and low passives (`make crossings` runs on e92f81c, read from their records). The alias bench's figure stays in signoff/pending.

## Simulation time

- **Twice the run time from the co-simulation.** With any XSPICE device in a deck, ngspice cuts its truncation-error tolerance (trtol) from 7 to 1 for the whole circuit, and the channel took about 25 time points per microsecond, most of them sub-nanosecond steps around each switch edge. Both configurations now set `set xtrtol=7` in their start-up lines, which keeps the analog default and halves the CPU time of every whole-channel bench (78 s against 45 s for 250 us of the calibrate deck at tt). On the same netlists, seed 33's settled held samples at tt moved by under 0.01 mV. The alias bench at tt kept the rejection and gain of the previous CI run (52.25 dB, 4.059).
- **Distortion and edge times need the finer steps.** At the analog default the THD bench read -64.14 dBc at ff_hot against -64.75 dBc with the reduced tolerance, and -61.40 against -63.52 dBc at the ss_low_rc crossing. The phases bench read edges of up to 14.8 ns against 2.0 ns, where the coarser steps around an edge stretch the interpolated edge. Both benches set `xtrtol=1` in their own control section and keep the tolerance that XSPICE asks for.
- **Short offset deck read too early.** The yield and mismatch runs now take the offset before trim from a deck whose logic requests come from sources (rapsic/logic_sources.py, checked against the logic's own trace in Icarus), started from an operating point with both CMFB phases high. Read at its third to fifth held samples it agreed with the channel deck on seed 33 (0.007 mV) but not on seed 7 (0.316 mV at ss_cold), because the third sample still carried 0.75 mV of the start's settling. It now reads the fifth to seventh samples, 152 us of simulation against the channel deck's 247 us, and agrees within 0.034 mV on seed 7 and 0.023 mV on seed 33 (plain ngspice runs of the deck with the sign-off header of the CI run of 8093f92).
- **The extracted OTA slowed every channel bench.** Magic's netlist of the drawn OTA holds each finger and dummy as its own device, 100 in all, and the power bench at tt took 20 to 38% more CPU time than with the schematic OTA (side-by-side `signoff sim` runs on a loaded machine). scripts/merge_fingers.py merges parallel fingers with the same nets, model, width and length into one device with mult and m, as LVS merges them, and keeps every wiring capacitance. The power bench then reads 64.148 uW with either netlist and costs 5% over the schematic.
- **A longer time step saves nothing.** The channel's time points come from the switch edges, so a maximum step of 0.5 or 1 us in place of 0.25 us cut the alias bench's CPU time by 1 and 5% at tt. The 1 us step moved the 48 kHz rejection from 53.19 to 51.47 dB. A step of 0.125 us (53.21 and 52.28 dB at 48 and 52 kHz) and xtrtol 1 (53.19 and 52.25 dB) agree with the bench's own settings within 0.03 dB, so the extracted array's departure from the formula at 48 kHz is not a simulation error.
- **The CPU yardstick depends on the load.** The ratio of the power bench's rate to the yardstick's CPU time was 0.161 and 0.160 per second on a machine loaded with about 20 runs, and 0.206 and 0.197 with three to six (revision 8093f92's power bench and the yardstick, timed one after the other). The yardstick is smaller than the channel and gains more from an idle cache. Counts in whole-channel ms are therefore good to about 25%, and `make cpu-rate` should run on the machine as CI finds it.
- **The segment fault cost a 2 ms run.** The planted slip that started the last degeneration segment one node early was caught only by gain_tt, so every CI run repeated the alias bench at tt for it. Halving the degeneration string moves noise only to 174 uV and widening its segments tenfold to 195 uV, under the row, because the tails and sinks set the noise. The tail-degeneration fault moves the model's Gm from 1.54 to 1.77 uS at tt (blocks bench), so it now stands for the slip that moves the model, and the second circuit slip is the adjust sinks' degeneration typed as 75 um for 750 um, which reads 266.8 uV on the noise row.
- **The THD and model benches paid for a search they do not judge.** Each ran the 440 us calibration before its tones. Both now take the logic's requests of a finished search at mid-code from sources (benches/common/requests_calibrated.inc, written by `make requests`) and start from the operating point with the reset released. At ff_hot the THD bench read -68.20 dBc against -68.22 dBc with the logic, in 568 against 763 s of CPU time, and the model bench's transistors read 23.449 dB at 40 kHz at tt, as after the search. Without XSPICE devices ngspice keeps trtol at 7, so the THD deck sets trtol to 1 itself.
- **The trim weights took a 32-code sweep.** The model and yield benches need only the bit weights, the half unit and the offset at code 16, so they run eight codes (benches/dac_bits.sp, 140 us in place of 390 us). The weights agree with the sweep within 0.005 mV and the half unit within 0.0014 mV at tt (blocks bench). The mismatch record keeps the whole sweep for its DNL.
- **Where the channel's time points go.** `make profile` runs 200 us of the alias deck at tt from window 0 and reads ngspice's `rusage all` at both ends. On this revision it read 3346 accepted time points (16.7 a microsecond), 519 rejected, 4.81 Newton iterations a point, 69% of the CPU time in device evaluation, 22% in factoring and solving and 365 s of CPU per simulated ms beside one other run. Half the points lie within 100 ns of a clock edge: 1069 in the first 10 ns (the clock's 2 ns ramp, the bridges into and out of Icarus and the request inverters, at steps of about 0.15 ns) and 560 from 10 to 100 ns (the phase drivers' 30 ns delays and the switch edges). After every breakpoint of a source ngspice restarts at a tenth of the gap to the next one and doubles its step about a dozen times back to 0.25 us, so each of the SAR model's four edges a sample costs about 16 points, a fifth of the slice. The same slice from a calibrated start, the requests from sources and Sparse as the solver (a plain-ngspice copy of the deck), read 3293 points, 405 rejected and 4.27 iterations a point, so the co-simulation adds about half an iteration a point and a quarter more rejections.
- **Bypass moved the rejection.** `.options bypass=1` lets a device keep its last evaluation while its terminal voltages move by less than the convergence tolerance. It cut the alias bench at tt from 698 to 532 s of CPU time (side by side), but moved 48 kHz from 52.42 to 53.29 dB, 52 kHz from 52.69 to 52.50 dB and the even/odd gain term from 0.037 to 0.062%, where the bench's step settings agree within 0.03 dB. It was not taken.
- **KLU only where the input rests (since found wrong, see below).** KLU stops at the first nanosecond in the co-simulated decks. In the short offset deck (seed 2 at ss_cold with the sampler's fingers merged as below, plain-ngspice copies side by side) it took 42.5 against 54.1 s of CPU time and read the same offset (-2.1872 mV with either), and in the profile slice from a calibrated start it took the same time steps and iterations as Sparse in 48.0 against 61.8 s. `make offset-agreement` with it, still reading the fifth to seventh samples, read 24.587 and 6.9024 mV on seeds 38 and 7 as before, 0.0205 mV from the calibrate deck, and the yield bench's first two seeds read no difference from the mismatch record. With a 1 kHz tone on the input it is slower: 300 us of the sourced alias deck took 135 s with Sparse, and the KLU run was stopped unfinished after 314 s. So the offset deck solves with KLU (yield, mismatch and offset agreement), and the THD, model and alias decks keep Sparse.
- **The sampler's configuration paid for a search it does not judge.** Its alias bench judges the rejection row alone, so it now takes the logic's requests of a finished search from sources (benches/alias_sourced.sp) and starts its 1 kHz reference five samples after window 0, where the channel's alias bench keeps the search. At tt it read 52.39 and 52.69 dB at 48 and 52 kHz against 52.40 and 52.68 dB with the search, in 632 against 780 s of CPU time (side by side). At ff_hot and ss_cold it read 52.60 and 52.29 dB at 48 kHz against 52.64 and 52.36 dB with the search in the CI run of 6c1998a (52.83 and 52.63 dB at 52 kHz), and a start ten samples after window 0 read the same at both corners (plain-ngspice copies of the deck), so the 0.04 and 0.07 dB do not come from the start's settling. They are the run without the search, whose trim stays at mid-code, and they lie on the low side. The even/odd gain term does follow the start (0.007% at tt and 0.011% at ff_hot, 0.037% at ff_hot with the later start), and the sampler's configuration does not judge it.
- **The short offset deck waited one sample too long.** Its fourth held sample still carries up to 0.05 mV of the start's settling (24.5401 against 24.5850 mV of the calibrate deck on seed 38 at ss_cold), but the mean of the fourth to sixth agrees with the calibrate deck within 0.029 mV on seeds 38 and 7, where the fifth to seventh read 0.021 mV (`make offset-agreement`). The deck now reads the fourth to sixth and stops at 132 us in place of 152 us. With both cuts the yield bench (`signoff sim` on seeds 1 to 40 at ss_cold) calibrates 40 of 40 within 3.19 mV, reads offsets within 0.036 mV of the mismatch record and took 39.1 CPU-minutes beside up to six other runs.
- **Merging the sampler's fingers did not show.** The extraction's 74 switch fingers merge into 48 devices as the OTA's do, but two side-by-side pairs of the profile slice read 13% less and 10% more CPU time, within the load's noise, and the merge redraws the switches' mismatch (seed 1 moved by 0.045 mV at ss_cold). It was not taken.
- **Gear integration took more steps.** `.options method=gear` on the profile slice took 4316 time points, 1209 rejected and 5.40 iterations a point, 119 against 80 s of CPU time beside the trapezoidal run (plain-ngspice copies of the profile deck).
- **Shared SAR edges saved little.** Starting the SAR model's reset 2 ns after its gate opens and ending it at a clock edge removes two of its four step restarts a sample. The profile slice then took 3140 time points against 3346, but 5.01 iterations a point against 4.81, 2% fewer iterations in all, so the SAR timing stays.
- **KLU stalled on a behavioural source of time, not on tones or on the co-simulation.** Every channel deck put its input on the pins through B sources, and the tones' gates made them expressions of time. A copy of the sampler's alias deck at tt solved with KLU crawled at steps of about 0.1 ns from the first switch edge at 12 us, before any tone, and a 30 us copy with the B sources replaced by constant V sources ran. With each tone as a SIN source from its start in series with one of the opposite sign from its end (rapsic/stimulus.py; tests/test_stimulus.py holds the chain against the tones in ngspice) and the pins from linear E sources about 0.6 V, KLU took the same 6813 time points and 29660 iterations as Sparse on 300 us of that deck, in 44.0 and 43.3 s against 50.2 and 50.4 s (four plain-ngspice copies at once), and a 30 us slice of the co-simulated profile deck ran with KLU in 10.3 against 12.1 s. Every channel deck now takes its input from such sources and solves with KLU. `signoff sim` of each bench at tt, this revision beside the previous one on the same machine: alias 431 against 516 s of CPU, the sampler's alias 377 against 461 s, thd 550 against 647 s, calibrate 118 against 138 s, model 131 against 152 s, startup 57 against 74 s and power 65 against 73 s, 11 to 23% less, and every figure the benches print identical to its last digit (rejection 52.51 and 52.77 dB, gain 4.0652, even/odd 0.0371%, probe gain 4.0715, THD -67.22 dBc, residual 0.9375 mV, model error 0.105 dB, settling 95 us, power 69.941 uW).
- **The THD bench's probe waited longer than it needed.** It stepped the probe at windows 8 and 16 and read gates 6, 7, 10 and 11, two windows after each step, and the tone started 240 us after window 0. The start from the operating point has settled within 0.02 mV by gate 3 on mismatch seeds 1 and 2 at ss_cold (offset deck), so the probe now steps at windows 2 and 10 and reads gates 3, 4, 7 and 8, still two windows after each step, and the tone starts 180 us after window 0, 60 of the bench's 1332 us fewer. One window after each step was tried first (windows 1 and 7, tone at 140 us): the probe gain at tt read 4.0678 against 4.0715, because a step still settles by about 1 mV over the following windows (the old run's two samples of each sign differ by 0.35 and 0.75 mV), and that would have moved every gain of the crossings' table by 0.1%.
- **The sampler's alias bench waited five samples for its reference.** Its reference now starts two samples after window 0 (40 us in place of 100 us, 4% of the run). At tt the rejection read 52.48 and 52.77 dB at 48 and 52 kHz, as before, and the gain 4.0641 against 4.0644; the even/odd term, which this configuration does not judge, read 0.041% against 0.008%, since it follows the reference's start (`signoff sim signoff/sampler.toml alias` at tt on copies of both decks).
