"""Settled interval, clock stop and reset pulse from the operation bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rapsic.channel import edges  # noqa: E402
from rapsic.operation import bad_samples, settled_after, tone_fit, tone_value  # noqa: E402
from rapsic.waveform import read_wrdata  # noqa: E402

WINDOW0 = 27e-6
TONE_ON = WINDOW0 + 440e-6
HALT, RESUME = 833e-6, 935e-6
PULSE, RELEASE = 1152e-6, 1172e-6
# half an LSB of a 10-bit SAR over 0.8 Vpp
BAND = 0.8 / 1024 / 2
# a sample further than this from the tone is counted as wrong
GROSS = 10e-3


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    time, waves = read_wrdata(run / "channel.txt", ["sar_p", "sar_n", "sar_s", "valid", "cal_done", "vdiff"])
    pin_time, pins = read_wrdata(run / "pins.txt", ["outp", "outn", "clk", "rst_n"])
    output = pins["outp"] - pins["outn"]

    # find the held samples, read 1 us after each SAR gate closes
    gates = edges(time, waves["sar_s"], threshold, rising=False)
    gates = gates[gates + 1e-6 < time[-1]]
    held = np.interp(gates + 1e-6, time, waves["sar_p"] - waves["sar_n"])
    valid_rise = edges(time, waves["valid"], threshold)
    valid_fall = edges(time, waves["valid"], threshold, rising=False)
    cal_rise = edges(time, waves["cal_done"], threshold)
    cal_fall = edges(time, waves["cal_done"], threshold, rising=False)
    if cal_rise.size != 2 or cal_fall.size != 1:
        raise SystemExit(f"cal_done rose {cal_rise.size} and fell {cal_fall.size} times, expected 2 and 1")

    # settling of the output inside each valid interval before the halt
    delays, widths = [], []
    for rise in valid_rise[(valid_rise > TONE_ON + 100e-6) & (valid_rise < HALT - 20e-6)]:
        fall = valid_fall[valid_fall > rise][0]
        delays.append(settled_after(pin_time, output, rise, fall, BAND))
        widths.append(fall - rise)
    if len(delays) < 10:
        raise SystemExit(f"only {len(delays)} valid intervals before the halt")
    print(f"valid_high_us = {np.mean(widths) * 1e6:.3f}")
    print(f"settled_after_valid_us = {max(delays) * 1e6:.3f}")
    print(f"settled_interval_us = {(np.mean(widths) - max(delays)) * 1e6:.3f}")

    # fit the tone before the halt and count the samples that miss it after the clock returns
    before = (gates > TONE_ON + 60e-6) & (gates < HALT)
    fit = tone_fit(gates[before], held[before], 1e3)
    fit_error = np.abs(held[before] - tone_value(fit, 1e3, gates[before])).max()
    print(f"tone_fit_error_mv = {fit_error * 1e3:.4f}")
    after = (gates > RESUME) & (gates < PULSE)
    error = held[after] - tone_value(fit, 1e3, gates[after])
    wrong = bad_samples(held[after], tone_value(fit, 1e3, gates[after]), GROSS)
    if after.sum() - wrong < 4:
        raise SystemExit("too few samples between the restart and the reset pulse")
    mid_halt = np.interp((HALT + RESUME) / 2, time, waves["valid"]) > threshold
    print(f"valid_during_halt = {int(mid_halt)}")
    print(f"halt_wrong_samples = {wrong}")
    print(f"halt_worst_error_mv = {np.abs(error).max() * 1e3:.3f}")
    print(f"halt_offset_shift_mv = {error[wrong:].mean() * 1e3:.3f}")
    print(f"halt_shift_spread_mv = {np.ptp(error[wrong:]) * 1e3:.3f}")

    # reset pulse: cal_done drops, the search runs again, and the tone returns on the old fit
    print(f"cal_done_fall_after_rst_us = {(cal_fall[0] - PULSE) * 1e6:.3f}")
    print(f"recalibration_us = {(cal_rise[1] - RELEASE) * 1e6:.3f}")
    low = pin_time[(pin_time > PULSE + 1e-6) & (pin_time < RELEASE)]
    print(f"valid_in_reset = {int(np.any(np.interp(low, time, waves['valid']) > threshold))}")
    back = gates > cal_rise[1] + 60e-6
    if back.sum() < 3:
        raise SystemExit("too few samples after the second calibration")
    refit_error = held[back] - tone_value(fit, 1e3, gates[back])
    print(f"after_reset_error_mv = {np.abs(refit_error).max() * 1e3:.3f}")


if __name__ == "__main__":
    main()
