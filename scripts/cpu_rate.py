"""CPU time of a whole-channel transient per simulated millisecond, against a fixed yardstick"""

import argparse
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "power"
YARDSTICK = "yardstick"

# The power bench of revision 8093f92 and the yardstick, timed one after the other on one machine,
# give the CPU-minutes per simulated ms of that revision's channel in units of the yardstick's CPU
# seconds: 4.91 and 5.25 against 23.8 and 26.7 s with three to six other runs on the machine.
# With about twenty the ratio fell by a fifth (doc/notes.md). Whole-channel ms of any machine are
# counted at that rate (`make cpu-rate` there).
REFERENCE_RATE = 5.08
REFERENCE_YARDSTICK_S = 25.25


def simulated_seconds():
    deck = (ROOT / "benches" / f"{BENCH}.sp").read_text()
    start = float(re.search(r"^\.param t_w0=(\d+)u", deck, re.M).group(1))
    extra = float(re.search(r"^\.tran \S+ \{t_w0\+(\d+)u\}", deck, re.M).group(1))
    return (start + extra) * 1e-6


def cpu_seconds(bench, out):
    """User and system CPU seconds of one signoff sim at tt."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(["signoff", "sim", "signoff/rapsic.toml", bench, "--corner", "tt", "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/cpu_rate")
    parser.add_argument("--ci-cpu-minutes", type=float, help="CPU-minutes of a CI run on this machine, to count in whole-channel ms")
    args = parser.parse_args()
    out = ROOT / args.out

    # the kit's model load alone, taken out of both runs below
    print("timing the kit's model load", flush=True)
    load = cpu_seconds("r5_switches", out / "load")

    print("timing the yardstick at tt", flush=True)
    yardstick = cpu_seconds(YARDSTICK, out / YARDSTICK) - load

    print(f"timing the {BENCH} bench at tt", flush=True)
    wall = time.monotonic()
    cpu = cpu_seconds(BENCH, out / BENCH) - load
    wall = time.monotonic() - wall

    simulated = simulated_seconds()
    rate = cpu / 60 / (simulated * 1e3)
    reference = REFERENCE_RATE / REFERENCE_YARDSTICK_S * yardstick
    print(f"yardstick: {yardstick:.1f} s of CPU")
    print(f"{BENCH}: simulated {simulated * 1e6:.0f} us in {cpu:.0f} s of CPU ({wall:.0f} s wall)")
    print(f"cpu_minutes_per_ms = {rate:.2f}")
    print(f"whole_channel_cpu_minutes_per_ms = {reference:.2f} (revision 8093f92's channel on this machine, from the yardstick)")
    print(f"channel_against_8093f92 = {rate / reference:.2f}")
    if args.ci_cpu_minutes is not None:
        print(f"ci_whole_channel_ms = {args.ci_cpu_minutes / reference:.1f}")


if __name__ == "__main__":
    main()
