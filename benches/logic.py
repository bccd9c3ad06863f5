"""Self-checking calibration testbench of the logic on the channel model"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tests/logic/calibration_bench.sv", "model/rapsic_model.sv"]
FIGURES = ("checks", "failures")


def parse_figures(text, names):
    """Whole-number figures printed as `name = N`, each exactly once.

    A line that starts with a figure's name but does not read as one is
    an error, as is a figure that is missing or printed twice.
    """
    figures = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in names:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if match is None:
            raise ValueError(f"unparsed figure line: {line!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = int(match.group(1))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the simulation output")
    return figures


def run_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(image, sources):
    """Compile a testbench with the logic into an Icarus image."""
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise SystemExit("no logic sources in rtl/")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), *sources, *rtl]
    print("compiling:", " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("iverilog is not installed")
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed with exit status {result.returncode}")


def simulate(image, names, *plusargs):
    """Run an Icarus image and return its output, echoing every line but the figures."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("vvp is not installed")
    for line in result.stdout.splitlines():
        if line.split("=")[0].strip() not in names:
            print(line, flush=True)
    sys.stdout.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"vvp failed with exit status {result.returncode}")
    return result.stdout


def main():
    folder = run_folder("build/logic")
    image = folder / "calibration_bench.vvp"
    compile_bench(image, SOURCES)
    print("running the calibration testbench", flush=True)
    try:
        figures = parse_figures(simulate(image, FIGURES), FIGURES)
    except ValueError as error:
        raise SystemExit(f"calibration testbench: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
