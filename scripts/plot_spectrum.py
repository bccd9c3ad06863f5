"""Output spectrum of a thd run and the alias tones of an alias run"""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.channel import ALIAS_INTERVALS, Channel  # noqa: E402
from rapsic.provenance import revision  # noqa: E402
from rapsic.spectrum import line_spectrum, rejection_db, tone_amplitude, tone_fit, whole_periods  # noqa: E402

FULL_SCALE = 0.4
RATE = 50e3
ALIAS = 2e3
ALIAS_TONES = ("48", "52")


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


thd_bench = load_bench("thd")


def run_command(folder):
    """The command that made a run folder, from where signoff put it."""
    parts = Path(folder).resolve().parts
    if len(parts) < 3 or parts[-3] != "spec":
        raise ValueError(f"{folder} is not a signoff run folder (ending in spec/BENCH/CORNER)")
    bench, corner = parts[-2], parts[-1]
    if "signoff" in parts and parts[parts.index("signoff") + 1] == "rapsic" and parts[parts.index("signoff") - 1] == "build":
        return f"signoff run signoff/rapsic.toml ({bench} at {corner})"
    return f"signoff sim signoff/rapsic.toml {bench} --corner {corner}"


def thd_record(folder, vdd):
    """The held samples that the thd bench judges: one period of 1 kHz after the tone settled."""
    channel = Channel(Path(folder) / "channel.txt", vdd)
    start = channel.window0 + thd_bench.TONE_START
    times, values = channel.between(start, start + 1100e-6, guard=3)
    if times.size < thd_bench.SAMPLES:
        raise ValueError(f"{folder}: only {times.size} held samples after the tone settled")
    return times[: thd_bench.SAMPLES], values[: thd_bench.SAMPLES]


def alias_records(folder, vdd):
    """The alias run's reference level and, for each alias tone, its interval's samples and fit."""
    channel = Channel(Path(folder) / "channel.txt", vdd)
    start = channel.window0
    low, high = ALIAS_INTERVALS["1"]
    times, values = channel.between(start + low, start + high)
    reference = tone_amplitude(times, values, 1e3, even_odd=True)
    records = {}
    for name in ALIAS_TONES:
        low, high = ALIAS_INTERVALS[name]
        every_time, every_value = channel.between(start + low, start + high, guard=0)
        times, values = channel.between(start + low, start + high)
        offset, sine, cosine = tone_fit(times, values, ALIAS, even_odd=True)
        amplitude = float(np.hypot(sine, cosine))
        records[name] = {
            "begin": start + low,
            "times": every_time,
            "values": every_value - offset,
            "guard": every_time.size - times.size,
            "fit": (sine, cosine),
            "amplitude": amplitude,
            "rejection": rejection_db(reference, amplitude),
            "whole": whole_periods(times.size, RATE, ALIAS),
        }
    return reference, records


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("thd_run", help="folder of a thd run at one corner, holding channel.txt")
    parser.add_argument("alias_run", help="folder of an alias run at the same corner")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    parser.add_argument("--revision", help="revision the runs came from (default: this worktree's)")
    args = parser.parse_args()
    made_from = args.revision or revision()

    # line spectrum of one whole period of 1 kHz
    print(f"reading {args.thd_run}/channel.txt")
    _, values = thd_record(args.thd_run, args.vdd)
    freqs, amplitudes = line_spectrum(values, RATE, 1e3)
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-9) / FULL_SCALE)
    fundamental, third = levels[1], levels[3]
    floor = np.median(levels[4:])

    # alias tones in their own intervals
    print(f"reading {args.alias_run}/channel.txt")
    reference, records = alias_records(args.alias_run, args.vdd)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.6, 3.6), dpi=90)
    left.vlines(freqs[1:] / 1e3, -150, levels[1:], color="C0", linewidth=1.2)
    left.plot(freqs[1:] / 1e3, levels[1:], "o", color="C0", markersize=3)
    left.annotate(f"1 kHz {round(fundamental, 2) + 0.0:.2f} dB", (1, fundamental), (3, -8), fontsize=7)
    left.annotate(f"HD3 {third:.1f} dB", (3, third), (5, third + 4), fontsize=7)
    left.annotate(f"even/odd image {levels[24]:.1f} dB", (24, levels[24]), (12.5, levels[24] + 10), fontsize=7)
    left.set(xlabel="output frequency (kHz)", ylabel="dB of 0.4 V peak", ylim=(-140, 8), xlim=(0, 25.5),
             title="1 kHz at 0.8 Vpp, 50 samples (one period)")
    left.title.set_fontsize(8)
    left.grid(alpha=0.3)

    # held samples of each alias interval, the guard samples hollow, and the fitted alias
    span = 1.6
    for color, name in zip(("C1", "C2"), ALIAS_TONES):
        record = records[name]
        offsets, held, guard = (record["times"] - record["begin"]) * 1e6, record["values"] * 1e3, record["guard"]
        shown = np.clip(held, -span, span)
        level = 20 * np.log10(record["amplitude"] / FULL_SCALE)
        right.plot(offsets[guard:], shown[guard:], "o", color=color, markersize=3,
                   label=f"{name} kHz: {level:.1f} dB of 0.4 V, {record['rejection']:.2f} dB under 1 kHz")
        right.plot(offsets[:guard], shown[:guard], "o", color=color, markersize=4, fillstyle="none")
        for index in np.nonzero(np.abs(held[:guard]) > span)[0]:
            right.annotate(f"{held[index]:+.1f} mV", (offsets[index], shown[index]),
                           (offsets[index] + 25, shown[index] * 0.8), fontsize=6, color=color)

        # fitted alias over the fitted samples
        fine = np.linspace(record["times"][guard], record["times"][-1], 200)
        sine, cosine = record["fit"]
        curve = sine * np.sin(2 * np.pi * ALIAS * fine) + cosine * np.cos(2 * np.pi * ALIAS * fine)
        right.plot((fine - record["begin"]) * 1e6, curve * 1e3, color=color, linewidth=0.8)
    right.set(xlabel="time in the interval (us)", ylabel="held output less offset (mV)", ylim=(-span * 1.1, 2.5),
              title="2 kHz alias of 48 and 52 kHz, fitted after the guard (hollow)")
    right.title.set_fontsize(8)
    right.legend(fontsize=6, loc="upper right")
    right.grid(alpha=0.3)

    # name the runs in the figure and in the file
    source = f"{run_command(args.thd_run)} and {run_command(args.alias_run)}, revision {made_from}"
    figure.text(0.005, 0.005, f"Made by scripts/plot_spectrum.py from {source}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, metadata={"Title": "Rapsic output spectrum and alias tones",
                                       "Source": source,
                                       "Description": f"Generated by scripts/plot_spectrum.py from {args.thd_run} and {args.alias_run}"})

    print(f"fundamental = {fundamental:.3f} dB of 0.4 V peak")
    print(f"hd3 = {third:.2f} dB")
    print(f"median floor above HD3 = {floor:.1f} dB")
    for name in ALIAS_TONES:
        record = records[name]
        whole = "whole periods" if record["whole"] else "not a whole period"
        print(f"alias {name} kHz: {20 * np.log10(record['amplitude'] / FULL_SCALE):.2f} dB of 0.4 V, "
              f"{record['rejection']:.2f} dB under 1 kHz, {record['times'].size - record['guard']} samples ({whole})")
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
