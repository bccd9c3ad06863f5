# Rapsic anti-alias front end

Rapsic is a charge-sampling anti-alias front end for the bio-impedance receiver of a wearable patch, on SKY130. It takes the differential output of the electrode demodulator, filters it with the response sinc(f·10 us)·cos²(pi·f·10 us) and holds one sample every 20 us (50 kS/s) for a 10-bit SAR ADC. The response has a double null at 50 kHz and its multiples, so tones from 48 to 52 kHz that would alias into the 2 kHz band are rejected by more than 50 dB. The differential gain is 4, so 0.2 Vpp at the input gives 0.8 Vpp at the output. At power-up the channel trims its own output offset.

A transconductor turns the input into a current, which is integrated on MIM capacitors in 10 us windows. Every 20 us an OTA collects three consecutive windows, weighted 1, 2, 1, onto its feedback capacitor and holds the result. A comparator on the output and a 5-bit successive-approximation search set a trim current in the OTA during calibration.

Every figure below names the run that made it and says whether it comes from the transistors or from the behavioural model. The channel's transistor benches simulate the drawn capacitor array and the drawn OTA from their extractions and every other block on its schematic (with junction areas and estimated wire loads), with the logic in Icarus. CI stands for `signoff run signoff/rapsic.toml` as `.ci/run` made it on a clean clone of revision 33b61c5.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog input | differential, common mode 0.6 V, 0.2 Vpp full scale |
| outp, outn | analog output | common mode VDD/2, 0.8 Vpp differential full scale, for a SAR input of 2 pF a side |
| iref | analog input | 1 uA reference current sourced into the pin |
| clk | digital input | 100 kHz window clock, 50% duty |
| rst_n | digital input | low resets the logic; calibration starts when it rises |
| valid | digital output | high while the output holds a sample |
| cal_done | digital output | high once the trim code is set |

## Timing

Each clock period is one 10 us window, and window 0 starts at the second rising clock edge after rst_n rises. A sample is read onto the feedback capacitor in the first half of every odd window and held until the middle of the next even window. valid is high for the 10 us from the middle of the odd window to the middle of the even one. The held output settles to within half an LSB of a 10-bit conversion over 0.8 V (0.39 mV) 1.45 us after valid rises (operation bench at tt on revision 3113f98, `make operation`, with the bench's SAR model of 2 pF a side tracking from 1 to 3 us after valid rises; the same deck on revision f0554bf settles within a tenth of that figure). It stays settled until the clock's rising edge 5 us after valid rises. At that edge the OTA's switched-capacitor common-mode feedback changes phase and shares charge with the held outputs, which moves a sample near full scale by 0.41 to 0.52 mV, outside the band for about 20 ns, and the OTA's loop settles it back over the next 0.5 us (the operation deck at tt on revision f0554bf, read at the simulator's own time points). The SAR must take its sample, by opening its sampling switch, between those two times.

| Quantity | Value |
|---|---|
| Sample rate | 50 kS/s, one sample per two clock periods |
| valid high | 10 us, from the middle of each odd window |
| Output settled within 0.39 mV (tt) | from 1.45 us after valid rises to the clock's rising edge 5 us after valid rises |
| Calibration time | cal_done rises 44 rising clock edges after rst_n rises (435 us when rst_n rises in the clock's low phase) |
| Input during calibration | disconnected from the pins and shorted, whatever the pins carry |

The calibration waits 11 samples for the bias and the common-mode loops to settle, then decides one trim bit every 2 samples, MSB first. The input is reconnected and cal_done rises at the start of window 42. valid pulses during the calibration as well. Discard the first two samples after cal_done rises. The first, read in window 43, holds windows 40 and 41, integrated with the input shorted, and one half of window 42, so three quarters of its weight is not the input. The second, read in window 45, still settles from the reconnection. The comparator is strobed only during the search, so it adds nothing to the held output afterwards.

## Electrical characteristics

Transistor figures at the three sign-off corners: tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (fast, 1.98 V, 70 C, low resistors and capacitors).

| Parameter | tt | ss_cold | ff_hot | Specification | Source |
|---|---|---|---|---|---|
| Differential gain at 1 kHz | 4.07 | 3.41 | 4.88 | 3.8 to 4.2 at tt, 3.0 to 5.6 | transistors, extracted array and OTA (alias, CI) |
| Rejection of 48 to 52 kHz against 1 kHz | 52.51 dB | 52.41 dB | 52.75 dB | at least 30 dB | transistors, extracted array and OTA (alias, CI) |
| 48 kHz against 1 kHz (formula 51.66 dB) | 52.51 dB | 52.41 dB | 52.75 dB | | transistors, extracted array and OTA (alias, CI) |
| 40 kHz against 1 kHz (formula 22.81 dB) | 23.19 dB | 23.15 dB | 23.29 dB | | transistors, extracted array and OTA (model bench, CI) |
| 40 kHz against 1 kHz, model | 23.09 dB | 23.06 dB | 23.15 dB | within 1 dB of the transistors | model (model bench, CI) |
| THD, 1 kHz at 0.8 Vpp output | -67.2 dBc | -68.6 dBc | -69.1 dBc | at most -60 dBc | transistors, extracted array and OTA (thd, CI) |
| Residual output offset after calibration | 0.94 mV | 0.40 mV | 1.25 mV | at most 8 mV | transistors, extracted array and OTA, with the logic (calibrate, CI) |
| Output noise, 0 to 25 kHz, .noise estimate | 178.6 uVrms | | | at most 200 uVrms at tt | transistors, schematic (noise, CI) |
| Sampled noise, left out of the figure above | 132.3 uVrms (222.3 uVrms with it) | | | | estimate from the same run |
| OTA phase margin, readout and hold | 88.0 deg | 88.3 deg | 87.9 deg | at least 60 deg | transistors, extracted OTA with its switch and capacitor loads (ota_loop, CI) |
| Transconductor common-mode loop phase margin | 88.9 deg | 89.0 deg | 89.7 deg | at least 60 deg | transistors, schematic (gm_cmfb, CI) |
| Start-up from the supply ramp | 95 us | 95 us | 95 us | at most 200 us | transistors, extracted array and OTA (startup, CI) |
| Supply power, running | 70 uW | | | at most 500 uW at tt | transistors, extracted array and OTA (power, CI) |
| Calibration yield, 40 mismatch seeds | | 40 of 40 | | at least 38 of 40 | model fed by transistor benches (yield, CI) |

The residual offset is taken on mismatch seed 4, the seed with the largest uncalibrated offset of seeds 1 to 40 at ss_cold (-17.26 mV before trim). The noise figure is a .noise estimate of the transconductor, weighted by the sample window, and of the OTA in the 0 to 25 kHz band of the 50 kS/s output. ngspice has no periodic noise analysis, so the sampled noise (the OTA's wideband noise frozen on the feedback capacitor and the array's kT/C) is left out of the figure and given beside it.

## Response

![response at tt](response_tt.png)

The plot gives the response at tt in dB against 1 kHz, from `make response` on revision 4e71af3, whose cells are those of the CI figures above (later revisions changed only how the benches' input sources are written and which solver they use, which leaves every printed figure unchanged; doc/notes.md, Simulation time). The transistors take 17 tones from 2 to 92 kHz in four groups, each group in its own interval of a run, and the tones of a group together stay within the 0.2 Vpp full-scale input. Every record holds whole periods of the aliases of its tones, and no tone's alias falls on DC, on another tone's alias or on another tone's second or third harmonic. The model takes each tone alone, with its parameters from the block simulations at tt. The shaded band from 48 to 52 kHz is the one that aliases into 0 to 2 kHz. The gain at 1 kHz is 4.073 on the transistors and 4.069 on the model. The transistor runs take the logic's requests of a finished search at mid-code from sources, where the alias bench calibrates with the logic and reads 4.066.

| Input tone | Transistors | Formula | Model |
|---|---|---|---|
| 2 kHz | -0.03 dB | -0.03 dB | -0.03 dB |
| 5 kHz | -0.26 dB | -0.24 dB | -0.25 dB |
| 11 kHz | -1.29 dB | -1.22 dB | -1.26 dB |
| 16 kHz | -2.76 dB | -2.65 dB | -2.73 dB |
| 23 kHz | -5.91 dB | -5.75 dB | -5.89 dB |
| 29 kHz | -9.96 dB | -9.73 dB | -9.92 dB |
| 36 kHz | -17.10 dB | -16.76 dB | -17.01 dB |
| 38 kHz | -19.87 dB | -19.52 dB | -19.79 dB |
| 40 kHz | -23.20 dB | -22.81 dB | -23.09 dB |
| 44 kHz | -32.49 dB | -32.05 dB | -32.35 dB |
| 48 kHz | -52.47 dB | -51.66 dB | -51.97 dB |
| 52 kHz | -52.78 dB | -52.35 dB | -52.66 dB |
| 60 kHz | -26.64 dB | -26.33 dB | -26.61 dB |
| 68 kHz | -19.16 dB | -18.89 dB | -19.11 dB |
| 70 kHz | -18.15 dB | -17.91 dB | -18.11 dB |
| 82 kHz | -16.71 dB | -16.57 dB | -16.66 dB |
| 92 kHz | -21.93 dB | -21.85 dB | -21.87 dB |

From 2 to 44 kHz the transistors lie under the formula by 0.004 to 0.44 dB, and from 60 to 92 kHz by 0.31 to 0.08 dB. The model follows the transistors within 0.15 dB at every tone but 48 kHz, where it reads 0.51 dB above them. Near the null the response is most sensitive to charge outside the 1, 2, 1 weighting. The charge that the transconductor's own output capacitance carries from one window into the next is in the model. The transconductor's output conductance acting on the array's wiring is not. The alias bench, with the logic's own calibration, reads 52.51 and 52.77 dB at 48 and 52 kHz at tt in CI.

![model response](model_response.png)

This plot shows the model alone with its parameters from the block simulations of the CI run at tt, against the formula. The model bench's attenuation of 40 kHz against 1 kHz agrees with the transistors within 0.14 dB at every corner. The transistors attenuate 40 kHz by 23.19 dB at tt in that bench, where the formula gives 22.81 dB.

## Output spectrum

![output spectrum at tt](spectrum_tt.png)

The spectrum on the left is the held output of the thd bench at tt, 1 kHz at 0.8 Vpp, over one whole period of 50 samples with a rectangular window. The tone reads 0.00 dB of its 0.4 V peak and its third harmonic -67.2 dB, and the other lines lie near -120 dB. A line at 24 kHz, the tone's image, comes from the small difference between the gains of even and odd samples. The right side shows the held samples of the alias bench's 48 and 52 kHz intervals at tt with their fitted 2 kHz alias, 52.51 and 52.77 dB under the 1 kHz reference. The first samples of each interval (hollow) still carry the end of the previous interval and are left out of the fit. Both runs are those of CI at tt.

## Mismatch and calibration

`make mismatch` runs the offset, comparator and trim DAC benches on mismatch seeds 1 to 40 at ss_cold (tests/cases/mismatch_ss_cold.toml).

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| Uncalibrated output offset | -1.32 mV | 7.74 mV | -17.26 mV |
| Comparator input offset | 0.06 mV | 0.97 mV | +2.39 mV |
| Trim step per code | 3.058 mV | 0.081 mV | 3.224 mV |
| Half-LSB unit during the search | -1.550 mV | 0.057 mV | -1.659 mV |

The calibration yield is taken by the yield bench on the same 40 seeds at ss_cold: for each seed the channel's offset before trim (a short whole-channel transient), the comparator's offset and the trim DAC's bit weights (short benches) are fed to the model, which runs the logic of rtl/ unchanged. All 40 seeds calibrate to 8 mV or less within 64 clock cycles (44 in every case), and all 40 to 5 mV or less. The largest residual is 3.89 mV (CI).

![residual histogram](residual_histogram.png)

## Power and area

| Quantity | Value | Source |
|---|---|---|
| Supply power at tt, running | 69.9 uW, the 1 uA reference included | power bench, CI |
| Drawn capacitor array and switches | 554.0 by 363.6 um (0.201 mm²) | layout/sampler.py |
| Drawn OTA | 111.7 by 150.4 um (0.017 mm²) | layout/ota.py |
| Logic, placed and routed on sky130hd | 2,067 um² of cells in a 3,771 um² core, 203 cells | flow bench, CI |
| Logic power estimate | 1.71 uW at the slow corner, with the tool's default switching activity | flow bench, CI |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Input common mode | 0.6 V |
| Reference | 1 uA into iref |
| Clock | 100 kHz, 50% duty |

At power-up the channel needs its supply, the 1 uA reference and a running clock. rst_n may rise with the supply. From a 10 us supply ramp with rst_n rising with it, the bias, both common-mode loops and the held samples settle within 95 us (startup bench, CI), before the first trim decision. The input pins need not be at rest during calibration, because they are disconnected until cal_done rises (design review R4).

When the clock stops, the logic stops in its state. In the operation bench at tt (revision 3113f98, not rerun on this revision) the clock was held low for 102 us from just after a falling edge. valid stayed low and the output sat at zero, in its Cf-reset state. After the clock returned, the first 2 samples were wrong by up to 519 mV. The samples after them, up to the reset pulse 200 us later, averaged 1.15 mV below the tone fitted before the stop, an offset that the next calibration removes. After a clock interruption, pulse rst_n to calibrate again.

A low pulse on rst_n while the channel runs resets the logic at once: in the same run a 20 us pulse dropped cal_done within 0.05 us, valid stayed low through the pulse, and the calibration ran again, raising cal_done 435 us after rst_n rose. A new calibration can end on a neighbouring trim code, so the output offset can move by up to one trim step across the pulse (3.058 mV, the mean of the Mismatch table at ss_cold).
