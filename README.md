# Rapsic

Rapsic is a charge-sampling anti-alias front end for the bio-impedance receiver of a wearable patch, on SKY130. It sits between the electrode demodulator and the patch's 10-bit SAR ADC. A degenerated PMOS transconductor turns the differential input into a current, which is integrated on MIM capacitors in 10 us windows set by a 100 kHz window clock. Every 20 us a charge-transfer OTA collects three consecutive windows, weighted 1, 2, 1, onto its feedback capacitor and holds the result for the SAR. The weighting is built by the overlap topology: two centre capacitors take alternate odd windows, and each even window is integrated on a split overlap capacitor whose halves go one to the sample before and one to the sample after. The response is sinc(f·10 us)·cos²(pi·f·10 us), with a double null at 50 kHz, and the differential gain is Gm·20 us/Cf = 4. At power-up the input is disconnected and shorted, a comparator reads the sign of the output offset and a 5-bit successive-approximation search sets a current trim DAC at the OTA's folding nodes.

```
 inp/inn ─[series sw]─┬─ gm ──► sampler (2 centre caps, 2 overlap pairs, Cf) ◄──► ota ──► outp/outn ──► SAR
                  [cal short to VCMIN]  ▲ switch drives            ▲ trim current      │
 iref ─► bias (VCMIN, VCMI, VCMO, currents) ─────────── trimdac ───┘                   ▼
 clk, rst_n ─► phase_gen (SV) ─► phases (non-overlap drivers)      cal_sar (SV) ◄── comparator
```

## Results

Each figure names the run that made it; `signoff sim signoff/rapsic.toml BENCH --corner C` repeats one. The channel's benches simulate the drawn sampler and the drawn OTA from their extractions (Magic, capacitance only, the OTA's fingers merged) with every other block on its schematic (transistors with junction areas and estimated wire loads) and the logic in Icarus through d_cosim. The THD and model benches take the logic's requests of a finished search from sources instead (see Simulation cost). The yield row and the model's side of the agreement row come from the behavioural model (model/), with its parameters from block simulations at the same corner.

The table is the run `signoff run signoff/rapsic.toml` that `.ci/run` made on clean clones of revisions dc93fd9 and 00e4c98, which read the same (build/signoff/rapsic/spec/values.csv), whose verdict is SIGNOFF PASS. Signoff labels the channel's rows "met on the schematic" because the configuration's other blocks are schematics, although the sampler and the OTA in them are extracted.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Rejection of 48 and 52 kHz against 1 kHz | at least 30 dB (stretch 40 dB) | 52.51 dB | 52.41 dB | 52.75 dB | alias |
| Gain at 1 kHz | 3.8 to 4.2 at tt, 3.0 to 5.6 | 4.065 | 3.412 | 4.881 | alias |
| THD, 1 kHz at 0.8 Vpp out | at most -60 dBc | -67.2 dBc | -68.6 dBc | -69.1 dBc | thd |
| OTA phase margin, least of readout and hold | at least 60 deg | 88.0 deg | 88.3 deg | 87.9 deg | ota_loop |
| Residual output offset after calibration, seed 4 | at most 8 mV | 0.94 mV | 0.40 mV | 1.25 mV | calibrate |
| Calibration yield, 40 seeds, model | at least 38 of 40 (stretch at 5 mV) | | 40 of 40 (40 at 5 mV) | | yield |
| Model against transistors, 40 kHz against 1 kHz | at most 1 dB | 0.105 dB | 0.092 dB | 0.139 dB | model |
| Transconductor common-mode loop phase margin | at least 60 deg | 88.9 deg | 89.0 deg | 89.7 deg | gm_cmfb |
| Start-up, supply ramp to settled samples | at most 200 us | 95 us | 95 us | 95 us | startup |
| Output noise, 0 to 25 kHz, .noise estimate | at most 200 uVrms at tt | 178.6 uVrms | | | noise |
| Supply power | at most 500 uW at tt | 70 uW | | | power |
| Logic testbench failures, calibrations checked | none, at least 32 | 0 of 49 | | | logic |
| Unknown logic outputs after reset | none | 0 | | | reset |
| Logic flow: route violations, setup and hold slack | none, at least 0 ns | 0, 2997 ns, 0.159 ns | | | flow |

The sampler's own configuration, `signoff run signoff/sampler.toml` in the same CI run, judges the rejection row on the extracted array with the OTA on its schematic: 52.48, 52.36 and 52.72 dB at tt, ss_cold and ff_hot, with zero DRC errors in KLayout's and Magic's decks and an LVS match. Its alias bench skips the search and starts from the logic's requests of a finished search at mid-code (benches/alias_sourced.sp), because its row judges the array and not the calibration. The channel's own alias bench calibrates with the logic first. The OTA's configuration judges the OTA's phase margin on its extraction: 87.7, 88.2 and 87.4 deg at tt, ss_cold and ff_hot, with zero DRC errors and an LVS match. Both verdicts are SIGNOFF PASS. The formula sinc(f·10 us)·cos²(pi·f·10 us) puts 48 kHz 51.66 dB and 52 kHz 52.35 dB below 1 kHz, and the alias bench prints the measured difference from it: 0.85 and 0.42 dB at tt, where the first drawing of the array read 1.53 and -0.10 dB (doc/notes.md, Sampler layout). The bench also prints the gain difference between even and odd samples, 0.037% at tt (0.024% at ss_cold, 0.040% at ff_hot), from its 1 kHz reference, half a period of 22 samples after the guard. Over less than half a period the alternating gain terms of the fit lean on the alternating offset, which still settles after the start: the sampler's alias bench read 0.008% with its reference five samples after window 0 and 0.041% two samples after it, on the same cells, and a trend term in the fit moved the channel's tt figure to 0.023% (doc/notes.md, Testbenches). The thd bench fits the same term over its whole period of 1 kHz at finer time steps and reads 0.0101%, 0.0093% and 0.0129% at tt, ss_cold and ff_hot in the same CI run, under the 0.03% that the array's matching aims at; the image it puts at 24 kHz reads -86 dB of the tone in doc/spectrum_tt.png. The alias bench's figure stands in signoff/pending, since it is the one the array's matching was first judged by.

The noise figure is a .noise estimate of the transconductor weighted by the sample window and of the OTA in readout. ngspice has no periodic noise analysis, so the sampled noise (the OTA's wideband noise frozen at readout and in hold, and the array's kT/C) is left out of the figure and printed beside it (132.3 uV, 222.3 uV with the figure; the figure itself is 173.9 uV from the transconductor and 40.7 uV from the OTA). The transconductor's sinks, three stacks wide since revision 33b61c5, add about 6 uV. Seed 4 has the largest uncalibrated offset of seeds 1 to 40 at ss_cold, -17.26 mV (tests/cases/worst_seed.toml, from `make mismatch` on revision 0ecb650), and the calibrate bench reads -17.27 mV before trim at ss_cold.

The yield bench runs once for each of the mismatch seeds 1 to 40 at ss_cold. It takes the seed's offset before trim from the short offset deck, its comparator offset from the comparator_offset deck and its trim bit weights from eight codes of the trim DAC (benches/dac_bits.sp), and its signal path from the block simulations, and calibrates the model with the logic of rtl/. Every seed ends within 3.89 mV, 44 clock cycles after rst_n rises (doc/residual_histogram.png). The bench prints its differences from tests/cases/mismatch_ss_cold.toml as figures: 0 for every seed's offset and comparator offset and at most 0.0003 mV for the trim step, whose record comes from the whole sweep.

Five planted faults, each a patch in tests/faults/ that signoff applies to a copy, are caught: a tail degeneration of 33 um for 330 um, which also moves the model's Gm (1.54 to 1.77 uS at tt in the blocks bench of revision 6c1998a) and is caught by the noise row, the adjust sinks' degeneration typed as 75 um for 750 um (noise row), one overlap unit wired to the other half of its pair (LVS of the sampler), one finger of the OTA's p-side NMOS cascode on the other folding node (LVS of the OTA), and the half-LSB unit dropped one decision early (logic_bench row).

doc/response_tt.png is the channel's response against 1 kHz at tt, from `make response` on revision 4e71af3, whose cells are this revision's (the later revisions changed only how the benches write their input sources and which solver they use, with every printed figure unchanged): 17 tones from 2 to 92 kHz on the transistors, against the formula and against the model with its parameters from the block simulations at tt. The transistors read 0.004 dB under the formula at 2 kHz, 0.39 dB under it at 40 kHz, 0.43 dB at 52 kHz and 0.81 dB at 48 kHz. The model follows them within 0.15 dB at every tone but 48 kHz, where it reads 0.51 dB above them. doc/datasheet.md lists every tone. The two transistor runs simulate 1.74 and 1.24 ms of the channel side by side, and the whole target took 10 minutes of wall time on this machine beside other runs.

doc/spectrum_tt.png (scripts/plot_spectrum.py, which `make` runs) shows the thd and alias runs at tt of the CI run of the table. The spectrum is taken from the 50 held samples that the thd bench judges, one whole period of 1 kHz at 0.8 Vpp, with a rectangular window and no padding. The tone reads -0.003 dB of its 0.4 V peak, HD3 -67.2 dB, the image that the even and odd samples' gain difference puts at 24 kHz -86.0 dB, and the median of the other lines lies at -120.3 dB. The alias run's 48 and 52 kHz tones read 52.51 and 52.77 dB under its 1 kHz reference. Each alias interval holds exactly one period of the 2 kHz alias, but its first held sample still carries the end of the previous interval (82.6 mV at 48 kHz against an alias of 0.97 mV in a run of revision cf9570e). The plot therefore fits the alias over the 22 samples after the bench's guard, as the bench does, and shows the guard samples apart. The response runs take 48 and 52 kHz over whole periods in their own intervals.

doc/datasheet.md gives the channel to an integrator.

Rows and figures that are not met stand in [signoff/pending](signoff/pending), which CI prints. No row of the specification stands there. The project's own rows there are the alias bench's even/odd gain term above, THD margin short of 3 dB at two range extremes, the gain row's upper margin at the range extremes, and the locked rows of the blocks that are not drawn yet.

### Mismatch

`make mismatch` runs the offset, comparator_offset and dac_step benches on mismatch seeds 1 to 40 at ss_cold and writes tests/cases/mismatch_ss_cold.toml and tests/cases/worst_seed.toml from that one run. The table is that run, made on revision 0ecb650, after the last cell and netlist-order change (the transconductor's sensing diode and wider sinks, the new VCMI mix, and the OTA and trim DAC at 0.8 uA) and after the decks' last change (the input from independent sources, KLU in every deck). It read every figure of the run before that change again, but for two seeds' offsets, which moved by 0.0001 mV. The DAC figures are taken with the half-LSB unit off, as the channel keeps it after calibration.

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Uncalibrated output offset (offset) | -1.32 mV | 7.74 mV | -17.26 mV (seed 4) |
| Comparator input offset (comparator_offset) | 0.06 mV | 0.97 mV | +2.39 mV |
| Trim step per code (dac_step) | 3.058 mV | 0.081 mV | 3.224 mV |
| Largest DNL (dac_step) | 0.15 LSB | 0.08 LSB | 0.41 LSB |
| Half-LSB unit, on during the search (dac_step) | -1.550 mV | 0.057 mV | -1.659 mV |

The offset bench takes the offset before trim from a short deck (benches/offset.py). It keeps every device line of the channel testbench in its order, so a seed draws the same devices as in the calibrate deck, and replaces only the co-simulated logic and its bridges by sources of the requests that the logic issues while it waits: trim 10000 with the half-LSB unit on, the calibration short closed and the comparator strobing in even windows. tests/test_logic_sources.py holds those sources against the logic's own trace in Icarus. The deck starts from an operating point with both CMFB phases high, solves with KLU and reads its fourth to sixth held samples, 132 us of simulation where the calibrate deck needs 247 us. `make offset-agreement` runs both decks on the worst seed and seed 7 at ss_cold: -17.259 against -17.267 mV on seed 4 and 0.0574 against 0.0754 mV on seed 7, 0.018 mV apart at most, on revision e92f81c, as on the revision before the decks' input change.

The bit weights spread 4.0% (bit 0) to 2.6% (bit 4), and 2.7% is common to every bit, because the OTA's tail current sets the input pair's gm that turns the trim current into an offset. The common part takes up all of bit 4's spread. The trim step keeps its value with the OTA and the DAC at 0.8 uA, because both currents scale together.

### Drawn sampler

layout/sampler.py draws the sampler with klayout.db: 40 cap_mim_m3_1 units of 30.47 um at a 35 um pitch in a 10 by 4 core with a ring of 32 dummies, in common centroid. Every capacitor's units sit symmetrically about the array's centre, the halves of each overlap pair are interleaved, and the n side mirrors the p side with the spines of CA and CB, and of each pair's halves, swapped, so that every capacitor sees the same wiring on both sides. Each unit reaches its capacitor's spine by one straight met5 stub, 1.6 um wide at a 3.2 um pitch, with a grounded met5 track between the stubs of any two capacitors. Every bus has a grounded shield on both sides, the transconductor's rail (g) runs between vss and vdd away from the summing and VCMO rails, and the switches sit in one row below the buses. The cell is 554.0 by 363.6 um (2.014e5 um²). `make layout` writes build/layout/sampler.gds, and `make layout-image` redraws doc/sampler_layout.png from it.

![sampler layout](doc/sampler_layout.png)

`make sampler-caps` extracts the cell and prints each capacitor's total. The wiring of a grounded capacitor is everything on its top plate, that of Cf only what lies across its plates.

| Capacitor | MIM, pF | Wiring p / n, fF |
|---|---|---|
| CA | 7.50 | 356.6 / 363.6 |
| CB | 7.50 | 388.4 / 395.4 |
| OA.a | 3.75 | 330.2 / 335.4 |
| OA.b | 3.75 | 333.5 / 338.8 |
| OB.a | 3.75 | 349.1 / 350.9 |
| OB.b | 3.75 | 352.4 / 355.3 |
| Cf | 7.50 | 49.2 / 50.3 |

The largest ratio error is 0.106% between the halves of an overlap pair and 0.128% between the p and n sides. CA and CB couple 11.5 and 11.1 fF to Cf's output plate, and the halves of a pair differ by 4.3 fF of wiring at most. The same-side couplings between capacitors' stubs total 70 fF, where the first drawing had 245 fF, which had put 48 kHz 1.53 dB above the formula (doc/notes.md, Sampler layout).

A ratio error r between the halves of an overlap pair adds only a quadrature term (r/2)·sin(wT) to 1 + cos(wT), so with the kit's MIM spread (a relative sigma of 1.5e-4 for a half of two units) it moves 48 kHz by 6e-5 dB at 3 sigma. `make alias-mismatch` confirms it on two mismatch seeds at tt: 48 and 52 kHz move by 0.02 dB at most from the nominal 52.46 and 52.74 dB, and the gain by 0.16% at most (run on the mended array before the VCMI change).

### Drawn OTA

layout/ota.py draws the OTA with klayout.db from the primitives in layout/kit.py, which the sampler's script shares. The input pair is two rows of eight 6.25/0.5 um fingers a side in the patterns ABBAABBA and BAABBAAB, with dummies at the row ends, in its own n-well ringed by a tap on the tail. The PMOS loads share one row (PPNNNNPP with dummies), the tail units another, the folding sinks are two crossed rows of 3.75/12 um fingers with dummies, and each cascode is two 4 um fingers. The CMFB switches and capacitors are mirrored about the vertical axis, and the two 2 pF loads sit at the top on a shared vss plate. Every port is labelled on metal in the top cell, and so are the internal nets that the benches probe (tail, ctrl, vbn). The cell is 111.7 by 150.4 um (16,805 um²). `make layout` writes build/layout/ota.gds, and `make layout-image` redraws doc/ota_layout.png.

![OTA layout](doc/ota_layout.png)

signoff/ota.toml judges the OTA alone: zero DRC errors in KLayout's and Magic's decks, an LVS match, and the ota_pm row on Magic's extraction, with the bias, the trim DAC at code 16 and the sampler's schematic around it in the ota_loop deck. The OTA takes its 0.8 uA from the bias cell. The extraction in that deck (the CI run of revision dc93fd9, which read every figure of the run of 33b61c5 again):

| Corner | Readout margin | Hold margin | Readout crossing | DC gain |
|---|---|---|---|---|
| tt | 89.81 deg | 87.69 deg | 352.6 kHz | 66.32 dB |
| ss_cold | 89.93 deg | 88.19 deg | 335.2 kHz | 66.86 dB |
| ff_hot | 89.75 deg | 87.40 deg | 360.7 kHz | 64.13 dB |

On revision 6c1998a, with the OTA at 1 uA, the drawing cost about 1% of readout crossing and half a degree of hold margin against the schematic, and added 0.3 dB of gain (`signoff sim signoff/ota.toml ota_loop --schematic` at each corner). The schematic was not run again at 0.8 uA.

The channel's benches simulate the same extraction with its parallel fingers merged into multiplied devices (scripts/merge_fingers.py, run by `make layout`'s OTA netlist rule), as LVS merges them. Every wiring capacitance stays, and the power bench reads the same current with either netlist at tt. Magic's netlist holds 100 fingers, which cost 20% of CPU time in the power bench against 5% for the merged 37 devices (`signoff sim` of the power bench at tt with each, side by side). Each merged device draws its mismatch once with mult equal to its finger count, so its spread is that of the fingers together.

What the extraction leaves out: well proximity and diffusion length (the pair's fingers sit 2.4 to 4 um from their well edge, and every matched row ends in dummies with equal A and B positions, so both effects are common to the two sides to first order), resistance (capacitance only), substrate coupling (vss is one node), and coupling to neighbouring blocks. Magic gives each shared diffusion's whole area to one device, which is harmless for the dummies at zero bias where it shows. The outputs load vss unequally (29.3 and 21.9 fF) with equal totals (54.7 and 54.3 fF).

### Range crossings

`make crossings` runs the THD bench, which prints the gain probe too, at all 32 combinations of the extremes of the specification's ranges (process ss, ff, sf and fs, 0 and 70 C, 1.62 and 1.98 V, low and high passives), and each block's shortest bench at four crossings among them: slow and cold at 1.98 V, fast and hot at 1.62 V, slow devices with low resistors and capacitors, and fast devices with high ones. doc/crossings.md holds every figure with signoff's verdict, from one run of `make crossings` on revision e92f81c, whose THD deck (the probe from window 2, input sources and KLU) and cells are this revision's. THD reads -75.23 dBc (sf_cold_lv_high_rc) to -61.47 dBc (fs_hot_lv_high_rc), within the row's -60 dBc, and every point within 0.11 dB of the previous revision's run. Only -62.92 dBc at fs_hot_lv_low_rc and -61.47 dBc at fs_hot_lv_high_rc keep less than 3 dB of margin. The gain probe reads 3.0573 (ff_high_rc) to 5.4931 (ss_cold_hv_low_rc). At 1.62 V and 70 C the OTA's gain at the output peaks and the transconductor pair's headroom at fs devices set the remainder (doc/notes.md, Bias), and the highest gain follows the supply through the transconductor's tails (doc/notes.md, Transconductor). Every crossing keeps both loops at 87.8 deg or more, start-up at 95.1 us or less, non-overlap gaps of 21.4 ns or more and trim steps of 3.03 to 3.47 mV.

## Getting started

Two commands do all the set-up on a fresh machine of this kind (with ngspice 45, Icarus Verilog 13, KLayout, Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, a Python with the klayout module in `$PYTHON_EXE`, the sky130A PDK under `$PDK_ROOT` and the `signoff` command installed):

```
make        # the thd and alias benches at tt: prints THD, gain and rejection, writes build/plots/spectrum_tt.png
make test   # installs the Python packages, runs the tests, draws the sampler and the OTA, then `signoff run` on the three configurations in signoff/, side by side
```

`signoff` is the project's sign-off tool and the project needs it: it runs the benches at every corner and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

`.ci/run` installs what it uses and calls `make test`.

Longer runs are make targets, outside CI.

| Target | What it runs |
|---|---|
| `make layout` | layout/sampler.py and layout/ota.py, which write build/layout/sampler.gds and build/layout/ota.gds, and the OTA's extraction with merged fingers for the channel (build/extracted/ota_channel.spice); `make test` builds them first |
| `make layout-image` | doc/sampler_layout.png and doc/ota_layout.png from the GDS |
| `make sampler-caps` | extracts the sampler and prints each capacitor's total and the largest ratio errors |
| `make mismatch` | the offset, comparator_offset and dac_step benches on mismatch seeds 1 to 40 at ss_cold; writes tests/cases/mismatch_ss_cold.toml and the worst seed to tests/cases/worst_seed.toml, which the calibrate bench uses |
| `make offset-agreement` | the short offset deck and the calibrate deck on the worst seed and seed 7 at ss_cold; fails if they differ by more than 0.1 mV |
| `make alias-mismatch` | the alias bench at tt, nominal and on mismatch seeds 1 and 2 |
| `make crossings` | each block's shortest bench at the four range crossings; writes doc/crossings.md |
| `make review` | the runs of the design review (doc/design_review.rst) at their corners |
| `make strobe-shift` | calibrate at ss_cold with the comparator strobe moved 1 us late and early, each patched into a copy (design review R10) |
| `make operation` | the operation bench at tt: settled interval inside valid, a clock stop and a reset pulse while the channel runs |
| `make model` | compiles the model's runner into build/model/ |
| `make logic`, `make reset` | the logic's calibration testbench and reset test in Icarus |
| `make flow` | the logic through the stock OpenROAD flow into build/flow/, with its violations, slack, area and power |
| `make response` | benches/response.py at tt: 17 tones from 2 to 92 kHz in four groups on the transistors (two runs from a sourced start, side by side) and every tone on the model with its parameters from the block simulations; writes doc/response_tt.png |
| `make datasheet-plots` | doc/model_response.png and doc/residual_histogram.png from the model and yield runs of the last `signoff run` |
| `make cpu-rate` | the CPU time of the yardstick deck and of a whole-channel transient per simulated ms, and revision 8093f92's whole-channel rate on this machine |
| `make ci-cost` | `make test` with every process's CPU time sampled, by run folder, into build/ci_cost.tsv; `python3 scripts/ci_cost.py build/ci_cost.tsv --rate R` makes the table below |
| `make profile` | 200 us of the channel at tt, with the logic (the alias deck from window 0) and from the requests of a finished search: time points, rejected points, Newton iterations a point, the CPU split and CPU time per simulated ms |
| `make requests` | benches/common/requests_calibrated.inc, the logic's requests of a calibrated channel for the THD bench and the sampler's alias bench |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog input | differential, common mode 0.6 V, 0.2 Vpp full scale at gain 4 |
| outp, outn | analog output | to the SAR, common mode VDD/2, 0.8 Vpp differential full scale |
| iref | analog input | 1 uA reference current sourced into the pin |
| clk | digital input | 100 kHz window clock, 50% duty |
| rst_n | digital input | low resets the logic, calibration starts when it rises |
| valid | digital output | high while the output holds a settled sample |
| cal_done | digital output | high once the trim code is set |

## Timing

Windows are 10 us, one clock period. The reset is released through two flops, so window 0 starts at the second rising clock edge after rst_n rises. The clock level tells the half of a window.

| Window k mod 4 | Integrates on | First half | Second half |
|---|---|---|---|
| 0 | OA, both halves | hold, comparator strobe | Cf reset |
| 1 | CA | read CB + OB.b + OA.a | hold, reset CB and OB |
| 2 | OB, both halves | hold, comparator strobe | Cf reset |
| 3 | CB | read CA + OA.b + OB.a | hold, reset CA and OA |

valid is high from the middle of each odd window to the middle of the next even window. Calibration waits 11 samples, then decides one trim bit every 2 samples, MSB first, at the strobes of windows 22, 26, 30, 34 and 38. The input is reconnected and cal_done rises at the start of window 42, 44 rising clock edges after rst_n rises. The comparator strobes in the even windows up to window 40 and stays in reset afterwards.

## Blocks

| Cell | Design |
|---|---|
| gm | 40/8 um pfet_01v8_lvt pair at 0.5 uA a side with bulks on sources, 1.04 MOhm res_high_po between the sources, degenerated PMOS tails, four-high L = 80 um degenerated NMOS sinks, three stacks wide, for three quarters of the current, common-mode loop on small adjust sinks for the rest with both halves of each sensing pair on equal diodes, series input switches and a calibration short to VCMIN |
| sampler | 40 cap_mim_m3_1 units of 1.875 pF: CA, CB and Cf of 7.5 pF and four 3.75 pF overlap halves per side, lvt NMOS integrate and read switches, lvt transmission gates near mid-rail; drawn in common centroid by layout/sampler.py and simulated from its extraction |
| ota | folded cascode, pfet_01v8_lvt 100/0.5 um pair at 3.2 uA a side from a 0.8 uA bias, L = 12 um folding sinks, switched-capacitor CMFB to VCMO, 2 pF on each output; drawn by layout/ota.py and simulated from its extraction |
| trimdac | 5-bit binary PMOS current DAC of about 31 nA units from a 0.8 uA bias steered between the folding nodes, plus a half-LSB unit into trimn during the search |
| comparator | StrongARM with 16/2 um NMOS inputs on the outputs, 4/1 um latch devices, and kit buffers into a NAND SR latch so that the stored decision never loads the StrongARM's outputs unequally |
| bias | a 1 uA mirror for the transconductor and 0.8 uA mirrors for the OTA and the DAC; VCMI as a res_high_po mix of an NMOS diode drop (0.55) and a replica of the transconductor pair's drop (0.30), 0.54 V at tt, 0.60 V at ss_cold and 0.47 V at ff_hot (bias_refs bench); VCMIN = VDD/3 and VCMO = VDD/2 from a 360 kOhm res_high_po string; MIM decoupling |
| phases | kit standard cells with a res_high_po and MIM delay per switch drive, so each switch turns on 22 to 40 ns after its conflicting switches are off |
| rapsic_core | joins the blocks; the benches put the logic beside it |

The logic (rtl/) is synthesisable SystemVerilog: rapsic_logic releases the reset through two flops, phase_gen issues the phase requests from a window counter and double-edge registers, and cal_sar runs the search and asks for comparator strobes until it ends. It reaches the analog blocks only through the phases cell. flow/ takes it through the kit's stock OpenROAD flow on sky130hd, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate: 203 cells, 2,067 um² of cells in a 3,771 um² core, and a power estimate of 1.71 uW at the slow corner with the tool's default switching activity (flow bench in the CI run above).

## Behavioural model

model/rapsic_model.sv is a real-number SystemVerilog model of the channel that runs the logic of rtl/ unchanged. It models the transconductor's Gm with a tanh input range, the transconductor's output node with its own capacitance, integration on each capacitor with the overlap halves' measured ratio, charge transfer onto Cf through the OTA's finite gain, the output offset, the trim DAC's bit weights and half unit, the comparator's offset, and the held output with valid and cal_done. It is compiled with Icarus Verilog 13 (`iverilog -g2012`), which takes real ports, and model/model_run.sv runs it from plusargs. Its parameters come from block simulations (rapsic/blocks.py) that the model and yield benches make at their corner through the sign-off header and netlist, the sampler's capacitances from its extraction. `signoff sim signoff/rapsic.toml blocks --corner C` prints them.

| Parameter | tt | Block simulation |
|---|---|---|
| Gm | 1.541 uS | transconductor DC sweep, outputs held at VCMI |
| Input range of the tanh | 1.59 V | same sweep |
| CA, CB per side | 7.87, 7.90 pF | AC probes of the extracted sampler, each top plate with its wiring and switches |
| OA.a, OA.b, OB.a, OB.b | 4.09, 4.09, 4.11, 4.11 pF | same |
| Cf | 7.56 pF | same, plate and output driven together |
| Summing node beyond Cf and the read set | 270 fF | same, in a readout |
| Transconductor output node | 142 fF | transconductor and sampler AC probes and the wire estimate of rapsic_core |
| OTA open-loop gain | 2068 | OTA at 1 mHz with its loads |
| Offset at code 16, comparator offset | 0.14 mV, 0.00 mV | dac_step and comparator_offset decks |
| Trim bits 0 to 4, half unit | 3.26, 6.50, 12.97, 25.85, 51.45, -1.63 mV | dac_step deck |

The figures are those of the model bench at tt in the CI run (build/signoff/rapsic/spec/model/tt/parameters.json). doc/model_response.png shows the model's response with them against the formula, and doc/notes.md what the model leaves out.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the reason for each size beside the device |
| layout/ | the klayout.db scripts that draw the sampler and the OTA, and their shared kit primitives |
| rtl/ | the logic |
| model/ | the real-number model of the channel and its runner |
| flow/ | the logic's stock OpenROAD flow: script, configuration, constraints and hooks |
| benches/ | ngspice testbenches, their Python post scripts and command benches; benches/review/ holds the design review's runs |
| rapsic/ | the measurement code that the benches use, and the code that writes their channel decks and input sources |
| tests/ | tests of the measurement code; tests/cases/ holds inputs the project writes itself, tests/faults/ the planted faults, tests/logic/ the logic's testbench and reset test, tests/review/ the strobe patches of the design review |
| signoff/ | the sign-off configurations of the channel, the drawn sampler and the drawn OTA, the locked limits and the pending list |
| crossings/ | the range crossings' configuration, outside CI |
| doc/ | the datasheet, the design review's table, the design notes, the crossings' figures and the plots |

## Simulation cost

Machines of the same kind differ threefold in simulation speed, so CI's CPU time is counted in whole-channel ms: its CPU-minutes over the CPU-minutes that one simulated ms of revision 8093f92's channel takes on the same machine. `make cpu-rate` measures that rate through a yardstick that never changes with the design, benches/yardstick.sp, a transient of 32 switched-capacitor stages of kit devices alone. Revision 8093f92's power bench and the yardstick, timed on one machine with three to six other runs beside them, took 4.91 and 5.25 CPU-minutes per simulated ms against 23.8 and 26.7 s, so that rate is 5.08/25.25 of the yardstick's seconds (scripts/cpu_rate.py). With about twenty runs beside them the ratio fell by a fifth, so run `make cpu-rate` on the machine as CI finds it. CI must stay at 32 whole-channel ms or less, which is about 100 minutes on two cores of the slowest machine seen.

`.ci/run` on a clean clone of revision e5d46e6, which changed only the datasheet and the design review (in a fresh temporary folder, with an empty HOME), took 14.6 minutes of wall time and 101.3 CPU-minutes on eight cores: all three configurations SIGNOFF PASS, 237 tests, the lock check not applicable in that folder. A second clean-clone run of the same revision in a folder where the lock check applies passed it, and its values.csv equals this run's, byte for byte, in all three configurations. `make cpu-rate` read 3.57 CPU-minutes per ms for revision 8093f92's channel on the quiet machine just before it, 5.65 and 6.51 during it and 3.33 just after it. At the mean of the two readings during the run, as CI found the machine, it costs 16.7 whole-channel ms (101.3 over 6.08), and 30.4 at the lowest rate read, on a machine that ran the yardstick twice as fast when quiet as when loaded. The run of 00e4c98 below, on a machine whose quiet and loaded rates were close, gives the per-bench table.

`.ci/run` on a clean clone of revision 00e4c98 (in a fresh temporary folder, with an empty HOME), on the quiet machine, took 15.7 minutes of wall time and 111.9 CPU-minutes on eight cores: all three configurations SIGNOFF PASS, 237 tests, and every figure of values.csv equal to the run of dc93fd9 below. `make cpu-rate` ran four times beside it: just before it (yardstick 31.7 s, 6.37 CPU-minutes per ms for revision 8093f92's channel), 8 and 15 minutes into it (27.0 and 25.7 s, 5.42 and 5.18) and just after it (25.6 s, 5.15). At the two readings taken during the run, as CI found the machine, it costs 21.1 whole-channel ms (111.9 over 5.30), and 21.7 at the lowest rate read. The earlier clean-clone run of dc93fd9, the last code change, on a slower machine took 22.1 minutes and 155.3 CPU-minutes: 19.4 whole-channel ms at the 8.00 read twice during it (yardsticks of 40.1 and 39.4 s), 23.0 at the lowest of its four rates (6.76). Both are within the 26 that the next configurations need and the 32 allowed. The run of revision 33b61c5 took 169.8 CPU-minutes, 27.0 whole-channel ms at the 6.28 read beside it, with eleven thd runs of `make crossings` beside it. The current channel costs 0.65 and 0.73 of revision 8093f92's CPU time per simulated ms in the power bench of the `make cpu-rate` runs before and after the CI run of dc93fd9.

CPU time by bench, from the sampling of every process of `.ci/run` (scripts/cpu_watch.py, summed by scripts/ci_cost.py, as `make ci-cost` does). The first two columns are the clean-clone CI run of revision 6c1998a at 5.18 CPU-minutes per ms, the next two the CI run of revision 33b61c5 at 6.28, the last two the CI run of revision 00e4c98 above at 5.30, the mean of the two readings taken during it.

| Configuration and bench | Revision 6c1998a, CPU-minutes | Revision 6c1998a, whole-channel ms | Revision 33b61c5, CPU-minutes | Revision 33b61c5, whole-channel ms | Revision 00e4c98, CPU-minutes | Revision 00e4c98, whole-channel ms |
|---|---|---|---|---|---|---|
| rapsic thd | 36.4 | 7.02 | 40.8 | 6.50 | 23.6 | 4.45 |
| rapsic yield | 37.4 | 7.23 | 33.3 | 5.31 | 22.4 | 4.23 |
| rapsic alias | 28.0 | 5.41 | 32.0 | 5.09 | 20.1 | 3.79 |
| sampler alias | 30.9 | 5.96 | 28.1 | 4.47 | 17.8 | 3.35 |
| rapsic model | 8.1 | 1.56 | 9.8 | 1.55 | 7.2 | 1.36 |
| rapsic calibrate | 8.1 | 1.56 | 9.2 | 1.47 | 6.1 | 1.15 |
| rapsic startup | 3.6 | 0.70 | 4.7 | 0.75 | 4.0 | 0.76 |
| unsampled (short processes) | 3.6 | 0.69 | 3.4 | 0.55 | 3.5 | 0.67 |
| rapsic flow | 3.0 | 0.58 | 3.4 | 0.54 | 3.2 | 0.60 |
| rapsic power | 1.0 | 0.20 | 1.4 | 0.22 | 1.0 | 0.19 |
| other (.) | 0.9 | 0.18 | 1.1 | 0.17 | 0.9 | 0.16 |
| rapsic ota_loop | 0.7 | 0.13 | 0.9 | 0.14 | 0.8 | 0.15 |
| ota ota_loop | 0.7 | 0.14 | 0.8 | 0.13 | 0.7 | 0.12 |
| other (build) | 0.4 | 0.09 | 0.5 | 0.07 | 0.3 | 0.06 |
| other ((outside the project)) | 0.2 | 0.03 | 0.2 | 0.03 | 0.2 | 0.04 |
| rapsic faults | 0.1 | 0.01 | 0.1 | 0.02 | 0.1 | 0.02 |
| rapsic noise | 0.0 | 0.00 | 0.0 | 0.00 | 0.0 | 0.00 |
| rapsic gm_cmfb | 0.0 | 0.00 | 0.0 | 0.00 | 0.0 | 0.00 |
| sampler faults | 0.0 | 0.00 | 0.0 | 0.00 | 0.0 | 0.00 |
| ota faults | 0.0 | 0.00 | 0.0 | 0.00 | 0.0 | 0.00 |
| whole run | 163.2 | 31.51 | 169.8 | 27.04 | 111.9 | 21.11 |

`make profile` runs 200 us of the channel at tt from window 0 with ngspice's `rusage all` read at both ends. The profile bench is the alias deck with the logic in Icarus, the profile_sourced bench the same slice from a calibrated start with the logic's requests from sources, as in the THD, sampler alias and offset decks. Both count the accepted time points by their distance from the last clock edge.

| Run | Time points | Rejected | Iterations a point | Device evaluation | Factor and solve | Other | CPU s per simulated ms |
|---|---|---|---|---|---|---|---|
| profile, before the cuts below (`signoff sim` of the bench at tt on cf9570e, beside `make cpu-rate`) | 3346 | 519 | 4.81 | 69% | 22% | 9% | 365 |
| profile_sourced with Sparse, before (plain-ngspice copy, side by side with the next row) | 3293 | 405 | 4.27 | 69% | 22% | 9% | 309 |
| profile_sourced with KLU, after (plain-ngspice copy) | 3293 | 405 | 4.27 | 76% | 13% | 12% | 240 |
| profile, after the cuts of revision 33b61c5 (`make profile` there, four other runs on the machine) | 3346 | 519 | 4.81 | 71% | 19% | 9% | 256 |
| profile_sourced, after them (the same `make profile`) | 3293 | 405 | 4.27 | 75% | 12% | 12% | 173 |
| profile, with every deck's input from independent sources and KLU (`make profile` on revision 0ecb650, nine other runs on the machine) | 3361 | 532 | 4.88 | 74% | 13% | 13% | 274 |
| profile_sourced, the same (the same `make profile`) | 3293 | 405 | 4.27 | 76% | 13% | 12% | 244 |

Half of the slice's points lie within 100 ns of a clock edge, where the bridges, the request inverters and the phase drivers switch, and each of the SAR model's four edges a sample costs about 16 more. The CPU time per simulated ms follows the machine's load (the profile bench read 256 to 403 s per ms on the same cells as other runs came and went), while the counts do not, so compare CPU times only side by side. With KLU the co-simulated slice takes 15 more time points and 0.07 more iterations a point, and factoring and solving fall from 19 to 13% of its CPU time; the two KLU rows ran beside nine other runs, so their CPU time per ms compares with neither row above. Three changes that would have thinned it were measured and not taken (doc/notes.md): device bypass moved the rejection by 0.9 dB, Gear integration took 29% more time points, and SAR edges shared with the clock saved 2% of the iterations.

The cuts, each measured before it was taken (doc/notes.md, Simulation time):

| Cut | Saving |
|---|---|
| Yield: offset before trim from the short offset deck (152 us, no co-simulation) in place of the calibrate deck stopped after the waiting samples (247 us) | about 40% of each sample's channel run |
| Yield and model: trim weights from eight codes in place of the 32-code sweep | 11 of 17 s a sample |
| THD: the logic's requests of a finished search from sources, from a sourced start, in place of the 440 us search | 26% of each THD run, figure within 0.02 dB |
| Model: the transistors take the tones from a sourced start | 34% of its channel run, figure unchanged |
| The fault that reran the 2 ms alias bench at tt gave way to a noise-row slip | one alias run |
| The drawn OTA's extraction with merged fingers in place of Magic's finger netlist | 5% over the schematic against 20% |
| Sampler configuration: the alias bench from the requests of a finished search (1612 us, no co-simulation) in place of the search (1967 us) | 19% of its CPU time at tt (632 against 780 s) |
| Short offset deck (yield, mismatch, offset agreement): KLU in place of Sparse | 21% of the deck (42.5 against 54.1 s), 15% of each yield sample |
| Short offset deck: the fourth to sixth held samples (132 us) in place of the fifth to seventh (152 us) | 13% of the deck, 0.029 mV from the calibrate deck where it read 0.021 mV |
| Every channel deck: the input from SIN sources in series and linear sources on the pins, in place of behavioural sources of time, so that KLU solves every deck, the co-simulated ones too | 11 to 23% of each bench at tt, every printed figure unchanged (alias 431 against 516 s, sampler's alias 377 against 461 s, thd 550 against 647 s, calibrate 118 against 138 s) |
| THD: the probe at windows 2 and 10 and the tone from 180 us after window 0 (1272 us) in place of windows 8 and 16 and 240 us (1332 us), each read still two windows after its step | 4.5% of the run, probe gain 4.0711 against 4.0715 and THD -67.22 dBc at tt, as before |
| Sampler configuration: the reference from two samples after window 0 (1552 us) in place of five (1612 us) | 3.7% of the run, rejection unchanged at tt |

The cuts were each measured side by side on single benches before they were taken. The per-bench table above shows what they came to in CI.

A longer maximum time step did not help, because the channel's time points come from its switch edges (doc/notes.md). ngspice cuts its truncation-error tolerance from 7 to 1 for the whole circuit when a deck holds XSPICE devices, which the co-simulated logic brings, so the configurations set it back (`set xtrtol=7` in [spice] init). The THD deck, which has no XSPICE devices now, sets trtol to 1 itself, and the phases bench keeps xtrtol 1, since distortion and edge times move with it. The configurations allow three times signoff's time-outs (patience = 3), because `make test` runs them side by side and on two cores a 2 ms channel transient shares its core.
