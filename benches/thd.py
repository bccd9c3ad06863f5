"""Distortion from the thd testbench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rapsic.channel import Channel
from rapsic.spectrum import even_odd_gain, thd_db

TARGET_VPP = 0.8
TOLERANCE = 0.05
TONE_START = 180e-6
SAMPLES = 50


def swing_vpp(values):
    """Peak-to-peak swing of a sine from the RMS of whole periods of its samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise ValueError("the swing needs at least 8 finite samples")
    return float(2 * np.sqrt(2) * np.std(values))


def check_swing(vpp, target=TARGET_VPP, tolerance=TOLERANCE):
    """Refuse a swing outside target within the relative tolerance."""
    if not abs(vpp - target) <= tolerance * target:
        raise ValueError(f"output swing {vpp:.3f} Vpp is not the {target} Vpp +-{tolerance:.0%} the row needs")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("reading the held samples")
    channel = Channel(run / "channel.txt", vdd)
    start = channel.window0 + TONE_START

    # take one whole period of 1 kHz after the filter has settled
    times, values = channel.between(start, start + 1100e-6, guard=3)
    if times.size < SAMPLES:
        raise SystemExit(f"only {times.size} samples after the tone settled")
    times, values = times[:SAMPLES], values[:SAMPLES]

    # check the swing before judging distortion
    peak_to_peak = swing_vpp(values)
    print(f"out_vpp = {peak_to_peak:.4f}")
    try:
        check_swing(peak_to_peak)
    except ValueError as error:
        raise SystemExit(str(error))
    print(f"thd_db = {thd_db(values, 50e3, 1e3, harmonics=9):.2f}")

    # the gain difference between even and odd samples, from the same whole period at this bench's
    # finer time steps (the alias bench reads it from half a period after its calibration)
    print(f"even_odd_gain_pct = {even_odd_gain(times, values, 1e3) * 100:.4f}")


if __name__ == "__main__":
    main()
