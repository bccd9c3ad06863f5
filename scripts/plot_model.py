"""Model response and calibration residuals for the datasheet"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.model import compile_model, run_model  # noqa: E402
from rapsic.noise import window_weight  # noqa: E402
from rapsic.spectrum import tone_amplitudes  # noqa: E402

AMPLITUDE = 0.05
TONE_START = 467e-6
GUARD = 60e-6
INTERVAL = 1e-3


def response_frequencies():
    """1 to 150 kHz, kept off multiples of 25 kHz, whose samples cannot hold a tone."""
    freqs = np.unique(np.concatenate([np.geomspace(1e3, 150e3, 40), np.arange(46e3, 55e3, 1e3)]))
    return freqs[np.abs(freqs / 25e3 - np.round(freqs / 25e3)) > 0.02]


def model_response(parameters, folder):
    vvp = compile_model(folder)
    gains = []
    for freq in response_frequencies():
        stimulus = {"amp1": AMPLITUDE, "freq1": freq, "amp2": 0.0, "freq2": 1e3,
                    "tone_start": TONE_START, "stop": TONE_START + GUARD + INTERVAL + 7e-6}
        samples, _ = run_model(vvp, folder, parameters, stimulus, name="response")
        chosen = (samples["time"] >= TONE_START + GUARD) & (samples["time"] < TONE_START + GUARD + INTERVAL)
        amplitude, = tone_amplitudes(samples["time"][chosen], samples["vout"][chosen], [freq])
        gains.append(amplitude / AMPLITUDE)
        print(f"{freq / 1e3:7.2f} kHz: gain {gains[-1]:.5f}", flush=True)
    return response_frequencies(), np.array(gains)


def residuals(run):
    """Residual of every yield sample in a sign-off run folder."""
    values = {}
    for log in sorted((run / "spec/yield").glob("ss_cold_sample_*/command.log")):
        found = re.findall(r"^residual_mv = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise SystemExit(f"{log}: no single residual_mv line")
        values[int(log.parent.name.rsplit("_", 1)[1])] = float(found[0])
    if len(values) != 40:
        raise SystemExit(f"found {len(values)} yield samples in {run}, expected 40")
    return np.array([values[seed] for seed in sorted(values)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/rapsic", help="sign-off run folder")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run = ROOT / args.run
    out = ROOT / args.out

    # model response at tt against the formula
    parameters = json.loads((run / "spec/model/tt/parameters.json").read_text())
    freqs, gains = model_response(parameters, ROOT / "build/plots/model")
    reference = gains[0]
    fine = np.geomspace(1e3, 150e3, 2000)
    ideal = np.abs(window_weight(fine) / window_weight(1e3))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(fine / 1e3, 20 * np.log10(ideal + 1e-9), color="0.6", label="sinc(f 10 us) cos²(π f 10 us)")
    axis.semilogx(freqs / 1e3, 20 * np.log10(gains / reference), "o", markersize=3, label="model, tt parameters")
    axis.set_ylim(-80, 5)
    axis.set_xlabel("input frequency (kHz)")
    axis.set_ylabel("gain against 1 kHz (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "model_response.png", dpi=110)
    print(f"wrote {out / 'model_response.png'}")

    # residual histogram of the 40 yield samples
    values = residuals(run)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.hist(values, bins=np.arange(0, max(9.0, values.max() + 0.5), 0.5), color="tab:blue")
    for limit, style, label in ((8, "-", "yield row, 8 mV"), (5, "--", "stretch row, 5 mV")):
        axis.axvline(limit, color="tab:red", linestyle=style, label=label)
    axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axis.legend(fontsize=8)
    axis.set_xlabel("residual output offset after calibration (mV)")
    axis.set_ylabel("seeds at ss_cold")
    figure.tight_layout()
    figure.savefig(out / "residual_histogram.png", dpi=110)
    print(f"wrote {out / 'residual_histogram.png'}")


if __name__ == "__main__":
    main()
