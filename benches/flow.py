"""Logic flow bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.flow_reports import ReportError, flow_figures  # noqa: E402

FORMATS = {
    "violations": "d",
    "setup_slack_ns": ".3f",
    "hold_slack_ns": ".3f",
    "cell_count": "d",
    "cell_area_um2": ".2f",
    "core_area_um2": ".2f",
    "power_uw": ".3f",
}


def run_flow(work):
    """Run flow/run.sh into work, keeping its output in flow.log."""
    log = work / "flow.log"
    print(f"flow: flow/run.sh in {work}, log in {log}", flush=True)
    start = time.monotonic()

    # Keep the flow's own output out of the figures
    with log.open("w") as out:
        process = subprocess.Popen(
            [str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
        )
        for line in process.stdout:
            out.write(line)
            words = line.split()
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
            elif len(words) > 1 and words[0].endswith("scripts/synth.sh"):
                print(f"flow: Running {Path(words[1]).name} in Yosys", flush=True)
        status = process.wait()

    used = os.times()
    print(f"flow: {time.monotonic() - start:.0f} s wall, {used.children_user + used.children_system:.0f} s CPU", flush=True)
    if status != 0:
        for line in log.read_text().splitlines()[-30:]:
            print(f"  > {line}")
        sys.exit(f"flow: flow/run.sh failed with exit status {status}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    # Read the figures
    try:
        figures = flow_figures(work)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")


if __name__ == "__main__":
    main()
