"""CPU time of a CI run by configuration and bench, in CPU-minutes and whole-channel ms"""

import argparse
import collections
import sys
from pathlib import Path


def read_table(path):
    """Rows of cpu_watch.py's table: (folder, command, seconds), with the whole command's seconds."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"missing CPU table {path}")
    whole = None
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("# whole command:"):
            whole = float(line.split()[3])
            continue
        if line.startswith("#") or line.startswith("folder\t") or not line.strip():
            continue
        fields = line.split("\t")
        if len(fields) != 3:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        rows.append((fields[0], fields[1], float(fields[2])))
    if whole is None:
        raise SystemExit(f"{path}: no whole-command total")
    return whole, rows


def bench_of(folder):
    """Configuration and bench of a run folder; faults and other work keep their own names."""
    parts = folder.split("/")
    if len(parts) >= 4 and parts[1] == "spec":
        return f"{parts[0]} {parts[2]}"
    if len(parts) >= 3 and parts[1] == "faults":
        return f"{parts[0]} faults"
    return "other (" + folder.split("/")[0] + ")" if folder else "other"


def summarise(whole, rows):
    totals = collections.defaultdict(float)
    for folder, _command, seconds in rows:
        totals[bench_of(folder)] += seconds
    totals["unsampled (short processes)"] = max(whole - sum(totals.values()), 0.0)
    return dict(sorted(totals.items(), key=lambda item: -item[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="table written by scripts/cpu_watch.py")
    parser.add_argument("--rate", type=float, required=True,
                        help="whole-channel CPU-minutes per simulated ms on the same machine (make cpu-rate)")
    args = parser.parse_args()
    if args.rate <= 0:
        parser.error("the rate must be positive")

    whole, rows = read_table(args.table)
    print("| Configuration and bench | CPU-minutes | Whole-channel ms |")
    print("|---|---|---|")
    for name, seconds in summarise(whole, rows).items():
        print(f"| {name} | {seconds / 60:.1f} | {seconds / 60 / args.rate:.2f} |")
    print(f"| whole run | {whole / 60:.1f} | {whole / 60 / args.rate:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
