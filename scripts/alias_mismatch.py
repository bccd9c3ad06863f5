"""Alias rejection and gain on mismatch seeds against the nominal run"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/rapsic.toml"
FIGURES = ("rejection_48_db", "rejection_52_db", "gain", "even_odd_gain_pct")
CELLS = '["bias", "gm", "sampler", "ota", "trimdac", "comparator", "phases", "sky130_fd_sc_hd__inv_2"]'


def bench_entry(name, arguments):
    return f'\n[[bench]]\nname = "{name}"\ncommand = "python3 benches/alias.py --run{arguments}"\ncell = {CELLS}\n'


def write_config(path, seeds):
    """The channel's configuration with the alias deck as command benches, nominal and one per seed."""
    text = CONFIG.read_text()
    text += "\n# alias deck run by benches/alias.py, nominal and on mismatch seeds\n"
    text += bench_entry("alias_nominal", "")
    for seed in seeds:
        text += bench_entry(f"alias_seed_{seed}", f" --seed {seed}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def read_figures(log):
    """The bench's figures, each printed exactly once as 'name = number'."""
    if not log.exists():
        raise SystemExit(f"missing bench log {log}")
    text = log.read_text()
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} lines of {name}, expected one")
        value = float(found[0])
        if not math.isfinite(value):
            raise SystemExit(f"{log}: {name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1,2", help="mismatch seeds, with commas between them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/alias_mismatch")
    args = parser.parse_args()
    seeds = [int(seed) for seed in args.seeds.split(",")]
    out = ROOT / args.out

    # write the configuration and run the benches
    config = out / "alias_mismatch.toml"
    write_config(config, seeds)
    names = ["alias_nominal"] + [f"alias_seed_{seed}" for seed in seeds]
    runs = out / "runs"
    print(f"running {', '.join(names)} at {args.corner}", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *names, "--corner", args.corner,
               "-j", str(args.jobs), "--out", str(runs.relative_to(ROOT))]
    subprocess.run(command, cwd=ROOT, check=True)

    # compare every seed with the nominal run
    results = {name: read_figures(runs / "spec" / name / args.corner / "command.log") for name in names}
    nominal = results["alias_nominal"]
    print(f"{'run':16}" + "".join(f"{name:>20}" for name in FIGURES))
    for name in names:
        print(f"{name:16}" + "".join(f"{results[name][figure]:20.4f}" for figure in FIGURES))
    for seed in seeds:
        figures = results[f"alias_seed_{seed}"]
        print(f"seed_{seed}_rejection_48_minus_nominal_db = {figures['rejection_48_db'] - nominal['rejection_48_db']:.2f}")
        print(f"seed_{seed}_rejection_52_minus_nominal_db = {figures['rejection_52_db'] - nominal['rejection_52_db']:.2f}")
        print(f"seed_{seed}_gain_over_nominal_pct = {(figures['gain'] / nominal['gain'] - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
