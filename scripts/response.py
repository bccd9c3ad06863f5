"""Swept response of the channel: the tone groups on the transistors and the model, then the plot"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/rapsic.toml"
CELLS = ('["bias", "gm", "sampler", "ota", "trimdac", "comparator", "phases", "sky130_fd_sc_hd__inv_2", '
         '"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]')
BENCHES = {"response_low": "--run low", "response_high": "--run high", "response_model": "--model"}


def write_config(path):
    """The channel's configuration with the response benches as command benches."""
    text = CONFIG.read_text()
    text += "\n# swept response run by benches/response.py\n"
    for name, arguments in BENCHES.items():
        text += f'\n[[bench]]\nname = "{name}"\ncommand = "python3 benches/response.py {arguments}"\ncell = {CELLS}\n'
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/response")
    parser.add_argument("--png", default="doc/response_tt.png")
    args = parser.parse_args()
    out = ROOT / args.out

    # write the configuration and run the benches, two at a time
    config = out / "response.toml"
    write_config(config)
    runs = out / "runs"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", args.corner,
               "-j", str(args.jobs), "--out", str(runs.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"signoff sim exited {result.returncode}")

    # plot from the three run folders
    folders = [str((runs / "spec" / name / args.corner).relative_to(ROOT)) for name in BENCHES]
    subprocess.run([sys.executable, str(ROOT / "scripts/plot_response.py"), *folders, args.png,
                    "--command", f"make response (signoff sim of benches/response.py at {args.corner})"],
                   cwd=ROOT, check=True)


if __name__ == "__main__":
    main()
