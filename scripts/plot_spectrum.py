"""Plot the held output's spectrum and the measured alias response of an alias run"""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rapsic.channel import ALIAS_INTERVALS, Channel
from rapsic.noise import window_weight
from rapsic.spectrum import tone_amplitude

INTERVALS = {"1 kHz": (ALIAS_INTERVALS["1"], 1e3, 1e3), "48 kHz": (ALIAS_INTERVALS["48"], 48e3, 2e3), "52 kHz": (ALIAS_INTERVALS["52"], 52e3, 2e3)}


def spectrum_db(values, full_scale):
    window = np.hanning(values.size)
    padded = np.fft.rfft((values - values.mean()) * window, 1024)
    return 20 * np.log10(np.abs(padded) * 2 / window.sum() / full_scale + 1e-12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of an alias run, holding channel.txt")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    args = parser.parse_args()

    print(f"reading {args.run}/channel.txt")
    channel = Channel(Path(args.run) / "channel.txt", args.vdd)
    start = channel.window0
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    # held samples of each interval, 0.4 V differential peak as full scale
    measured = {}
    for label, ((low, high), tone, alias) in INTERVALS.items():
        times, values = channel.between(start + low, start + high)
        freq = np.fft.rfftfreq(1024, 20e-6)
        left.plot(freq / 1e3, spectrum_db(values, 0.4), label=f"{label} in")
        measured[tone] = tone_amplitude(times, values, alias)
    left.set(xlabel="output frequency (kHz)", ylabel="dB of 0.4 V peak", ylim=(-110, 5), xlim=(0, 25))
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    # response against the ideal sinc(f T) cos^2(pi f T)
    freq = np.linspace(0, 100e3, 2001)
    reference = measured[1e3]
    ideal_reference = abs(window_weight(1e3))
    right.plot(freq / 1e3, 20 * np.log10(np.abs(window_weight(freq)) / ideal_reference + 1e-9), label="ideal")
    for tone, amplitude in measured.items():
        right.plot(tone / 1e3, 20 * np.log10(amplitude / reference), "o", color="C3")
    right.set(xlabel="input frequency (kHz)", ylabel="dB re 1 kHz", ylim=(-90, 5))
    right.legend(fontsize=7)
    right.grid(alpha=0.3)

    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    for tone, amplitude in measured.items():
        print(f"{tone / 1e3:g} kHz: {20 * np.log10(amplitude / reference):.2f} dB re 1 kHz")
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
