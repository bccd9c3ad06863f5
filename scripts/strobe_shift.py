"""Calibration with the comparator strobe moved 1 us either way"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/strobe_shift"
CORNER = "ss_cold"
CASES = {"nominal": None, "late": "tests/review/strobe_late.patch", "early": "tests/review/strobe_early.patch"}
FIGURES = ("offset_before_mv", "residual_mv", "cal_done_us")


def patched_copy(name, patch):
    """Copy of the working tree with its build inputs and one review patch applied."""
    copy = BUILD / name / "tree"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build"))
    for built in ("build/rtl", "build/layout"):
        shutil.copytree(ROOT / built, copy / built)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=copy, check=True)
    return copy


def figures(log):
    found = {}
    for name in FIGURES:
        match = re.findall(rf"\b{name}=(\S+?)[,\s]", log)
        if len(match) != 1:
            raise SystemExit(f"{name} is missing from the run's summary")
        found[name] = float(match[0])
    return found


def main():
    # start the three runs side by side
    BUILD.mkdir(parents=True, exist_ok=True)
    runs = {}
    for name, patch in CASES.items():
        tree = ROOT if patch is None else patched_copy(name, patch)
        out = BUILD / name / "sim"
        command = ["signoff", "sim", "signoff/rapsic.toml", "calibrate", "--corner", CORNER, "--out", str(out)]
        print(f"starting {name} at {CORNER}", flush=True)
        runs[name] = subprocess.Popen(command, cwd=tree, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # collect the figures
    results = {}
    for name, process in runs.items():
        log, _ = process.communicate()
        (BUILD / name / "sim.log").write_text(log)
        if process.returncode != 0:
            print(log)
            raise SystemExit(f"the {name} run failed")
        results[name] = figures(log)
        print(f"{name}: " + ", ".join(f"{key} = {value}" for key, value in results[name].items()), flush=True)

    # compare each moved strobe with the nominal one
    nominal = results["nominal"]["residual_mv"]
    for name in ("late", "early"):
        print(f"residual_{name}_minus_nominal_mv = {results[name]['residual_mv'] - nominal:.4f}")


if __name__ == "__main__":
    sys.exit(main())
