"""Transient statistics from ngspice's rusage report"""

import re

import numpy as np

# rusage keys that the profile needs, by the name it is given here
KEYS = {
    "points": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
}
INTEGER_KEYS = ("points", "accepted", "rejected", "iterations")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# bins of a time point's distance from the last clock edge, in seconds
EDGE_BINS = (0.0, 10e-9, 100e-9, 1e-6, 5e-6)


def parse_rusage(text):
    """Every rusage report in an ngspice log, in order, as dictionaries of KEYS.

    A report starts at its 'Total iterations' line. Each must hold every key once with a number, or
    the log is refused.
    """
    reports = []
    starts = [match.start() for match in re.finditer(r"(?m)^Total iterations = ", text)]
    if not starts:
        raise ValueError("the log holds no rusage report of a transient")
    for start, end in zip(starts, starts[1:] + [len(text)]):
        block = text[start:end]
        report = {}
        for name, label in KEYS.items():
            found = re.findall(rf"(?m)^{re.escape(label)} = (\S+)\s*$", block)
            if len(found) != 1:
                raise ValueError(f"rusage report at offset {start}: {len(found)} lines of '{label}'")
            if not re.fullmatch(NUMBER, found[0]):
                raise ValueError(f"rusage report at offset {start}: '{label}' reads '{found[0]}'")
            report[name] = int(found[0]) if name in INTEGER_KEYS else float(found[0])
        reports.append(report)
    return reports


def slice_profile(before, after, simulated_s):
    """Figures of the transient between two rusage reports of one run."""
    delta = {name: after[name] - before[name] for name in KEYS}
    if simulated_s <= 0 or delta["accepted"] <= 0 or delta["analysis_s"] <= 0:
        raise ValueError("the reports hold no transient between them")
    if any(value < 0 for value in delta.values()):
        raise ValueError("the second rusage report counts less than the first")

    device = delta["load_s"]
    matrix = delta["factor_s"] + delta["solve_s"]
    other = delta["analysis_s"] - device - matrix
    if other < -0.01 * delta["analysis_s"]:
        raise ValueError("load, factor and solve times exceed the analysis time")
    return {
        "timepoints": delta["accepted"],
        "rejected": delta["rejected"],
        "points_per_us": delta["accepted"] / (simulated_s * 1e6),
        "iterations_per_point": delta["iterations"] / delta["accepted"],
        "cpu_s": delta["analysis_s"],
        "cpu_s_per_ms": delta["analysis_s"] / (simulated_s * 1e3),
        "device_share": device / delta["analysis_s"],
        "matrix_share": matrix / delta["analysis_s"],
        "other_share": max(other, 0.0) / delta["analysis_s"],
    }


def edge_histogram(times, first_edge, half_period, start, stop):
    """Accepted time points between start and stop, counted by distance from the last clock edge."""
    times = np.asarray(times)
    times = times[(times >= start) & (times < stop)]
    if times.size == 0:
        raise ValueError("no time points in the slice")
    since = (times - first_edge) % half_period
    counts, _ = np.histogram(since, bins=EDGE_BINS)
    if counts.sum() != times.size:
        raise ValueError("time points fall outside the half period")
    return [(low, high, int(count)) for low, high, count in zip(EDGE_BINS, EDGE_BINS[1:], counts)]
