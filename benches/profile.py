"""Time points, iterations and CPU split of the profile bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rapsic.profile import edge_histogram, parse_rusage, slice_profile  # noqa: E402

# clock edges of both profile decks: 2 us and every 5 us after it
FIRST_EDGE = 2e-6
HALF_PERIOD = 5e-6


def deck_parameter(deck, name):
    found = re.findall(rf"(?m)^\.param {name}=(\d+)u\s*$", deck)
    if len(found) != 1:
        raise SystemExit(f"the deck sets {name} {len(found)} times, expected once")
    return float(found[0]) * 1e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = (folder / "run.sp").read_text()
    start = deck_parameter(deck, "t_w0")
    length = deck_parameter(deck, "t_slice")

    # read the two rusage reports, at window 0 and at the end
    print("reading the rusage reports", flush=True)
    reports = parse_rusage((folder / "run.log").read_text())
    if len(reports) != 2:
        raise SystemExit(f"run.log holds {len(reports)} rusage reports, expected 2")
    figures = slice_profile(reports[0], reports[1], length)

    # count the accepted time points by their distance from the last clock edge
    data = np.loadtxt(folder / "timepoints.txt", ndmin=2)
    histogram = edge_histogram(data[:, 0], FIRST_EDGE, HALF_PERIOD, start, start + length)

    print(f"slice: {start * 1e6:.0f} to {(start + length) * 1e6:.0f} us")
    print(f"timepoints = {figures['timepoints']}")
    print(f"rejected_timepoints = {figures['rejected']}")
    print(f"timepoints_per_us = {figures['points_per_us']:.2f}")
    print(f"newton_iterations_per_point = {figures['iterations_per_point']:.2f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    print(f"cpu_s_per_simulated_ms = {figures['cpu_s_per_ms']:.0f}")
    print(f"device_evaluation_share = {figures['device_share'] * 100:.1f}")
    print(f"factor_solve_share = {figures['matrix_share'] * 100:.1f}")
    print(f"other_share = {figures['other_share'] * 100:.1f}")
    print("accepted time points by distance from the last clock edge:")
    for low, high, count in histogram:
        print(f"  {low * 1e9:6.0f} to {high * 1e9:6.0f} ns: {count}")


if __name__ == "__main__":
    main()
