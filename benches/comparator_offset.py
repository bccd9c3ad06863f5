"""Comparator offset from the ramp run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rapsic.mismatch import comparator_offset, strobe_decisions  # noqa: E402
from rapsic.waveform import read_wrdata  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # read the ramp and the strobed decisions
    time, waves = read_wrdata(Path(folder) / "comparator_offset.txt", ["vdiff", "stb", "q"])
    inputs, decisions = strobe_decisions(time, waves["vdiff"], waves["stb"], waves["q"], vdd)
    print(f"{inputs.size} strobes from {inputs.min() * 1e3:+.3f} to {inputs.max() * 1e3:+.3f} mV", file=sys.stderr)

    # print the trip points
    figures = comparator_offset(inputs, decisions)
    print(f"offset_mv = {figures['offset'] * 1e3:.4f}")
    print(f"trip_rising_mv = {figures['trip_rising'] * 1e3:.4f}")
    print(f"trip_falling_mv = {figures['trip_falling'] * 1e3:.4f}")
    print(f"hysteresis_mv = {figures['hysteresis'] * 1e3:.4f}")
    print(f"resolution_mv = {np.median(np.abs(np.diff(inputs))) * 1e3:.4f}")


if __name__ == "__main__":
    main()
