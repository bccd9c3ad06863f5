"""Power-up offset calibration on one mismatch seed"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.channel import Channel

RECORD = ROOT / "tests/cases/worst_seed.toml"
WINDOW0 = 17e-6
WAIT_SAMPLES = (175e-6, 195e-6, 215e-6)
FIRST_TRIAL = 220e-6
CAL_END = 437e-6
STIMULI = {
    "shorted": "0",
    "dc_plus": "0.1",
    "dc_minus": "-0.1",
    "tone": "0.1*sin(2*pi*1e3*time)",
}


def gated(name):
    """Stimulus on the pins through the whole calibration, removed once it ends."""
    if name == "shorted":
        return "0"
    return f"(time < {CAL_END * 1e6:.0f}u) ? ({STIMULI[name]}) : 0"

BODY = """
* supply, reference, clock and reset
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {{vdd}} 7u 2n 2n 4.998u 10u)
Vrst rst_src 0 PWL(0 0 12u 0 12.002u {{vdd}})
.param t_w0=17u

* input on the pins through the calibration
Bdiff vdiff 0 V={stimulus}
Bin_p in_p_src 0 V=0.6+0.5*v(vdiff)
Bin_n in_n_src 0 V=0.6-0.5*v(vdiff)

{core}
{channel}
.tran 0.1u {stop} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
"""


def mismatch_header(text, seed):
    """Header with the kit's mismatch switched on and the seed set."""
    text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise SystemExit("the sign-off header has no single MC_MM_SWITCH or seed line to set")
    return text


def build_deck(seed, stimulus, stop):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = (ROOT / "cells/rapsic_core.spice").read_text()
    channel = (ROOT / "benches/common/channel.inc").read_text().replace("$ROOT", str(ROOT))

    # take the cells from the sign-off netlist alone, so an extracted block never meets its schematic
    channel, dropped = re.subn(r"(?m)^\.include \S+/cells/\S+\.spice\s*$", "", channel)
    if dropped != 8:
        raise SystemExit(f"expected eight cell includes in channel.inc, found {dropped}")
    # ngspice lower-cases the deck, so the logic is copied beside it and named by a relative path
    logic = (ROOT / "benches/common/logic.inc").read_text().replace("$ROOT/build/rtl/rapsic_logic.vvp", "./rapsic_logic.vvp")
    channel = channel.replace(".include " + str(ROOT) + "/benches/common/logic.inc", logic)
    body = BODY.format(stimulus=stimulus, core=core, channel=channel, stop=f"{stop * 1e6:.1f}u")
    return "Offset calibration on a mismatch seed\n" + mismatch_header(header, seed) + netlist + body


def run_deck(deck, folder):
    path = folder / "calibrate.sp"
    path.write_text(deck)
    shutil.copy(ROOT / "build/rtl/rapsic_logic.vvp", folder / "rapsic_logic.vvp")
    print(f"running ngspice in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed (exit {result.returncode}): {errors[:3]}")


def held_mean(channel, starts):
    instants, values = channel.held()
    picked = []
    for start in starts:
        target = channel.window0 + start
        index = [k for k, t in enumerate(channel.sample_times[: instants.size]) if target < t < target + 5e-6]
        if len(index) != 1:
            raise SystemExit(f"no single held sample after {start * 1e6:.0f} us")
        picked.append(values[index[0]])
    return sum(picked) / len(picked)


def compare_seeds(seeds):
    """Rerun the offset deck on recorded seeds and compare with the record."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = tomllib.loads(RECORD.read_text())
    if os.environ.get("SIGNOFF_CORNER") != record["corner"]:
        raise SystemExit(f"the record is at {record['corner']}, this run at {os.environ.get('SIGNOFF_CORNER')}")
    largest = 0.0
    for seed in seeds:
        run = folder / f"seed_{seed}"
        run.mkdir(exist_ok=True)
        run_deck(build_deck(seed, STIMULI["shorted"], WINDOW0 + FIRST_TRIAL), run)
        offset = held_mean(Channel(run / "channel.txt", vdd), WAIT_SAMPLES) * 1e3
        recorded = float(record["offsets_mv"][str(seed)])
        print(f"seed {seed}: {offset:+.4f} mV here, {recorded:+.4f} mV in the record", flush=True)
        largest = max(largest, abs(offset - recorded))
    print(f"seed_offset_difference_mv = {largest:.4f}")
    if largest > 0.1:
        raise SystemExit("a seed's offset differs from the record by more than 0.1 mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-only", action="store_true", help="stop after the waiting samples")
    parser.add_argument("--stimulus", choices=sorted(STIMULI), default="shorted")
    parser.add_argument("--compare-seeds", help="comma-separated seeds (or worst) whose offset must equal the record's")
    args = parser.parse_args()
    if args.compare_seeds:
        worst = tomllib.loads(RECORD.read_text())["seed"]
        compare_seeds([int(worst) if seed == "worst" else int(seed) for seed in args.compare_seeds.split(",")])
        return

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.offset_only:
        if "SIGNOFF_SEED" not in os.environ:
            raise SystemExit("the offset bench runs only as a mismatch sample (--samples)")
        seed = int(os.environ["SIGNOFF_SEED"])
        stop = WINDOW0 + FIRST_TRIAL
    else:
        record = tomllib.loads(RECORD.read_text())
        seed = int(record["seed"])
        stop = WINDOW0 + 520e-6
    print(f"seed {seed}, stimulus {args.stimulus}", flush=True)

    run_deck(build_deck(seed, gated(args.stimulus), stop), folder)
    channel = Channel(folder / "channel.txt", vdd)
    before = held_mean(channel, WAIT_SAMPLES) * 1e3
    print(f"offset_mv = {before:.4f}")
    print(f"seed = {seed}")
    if args.offset_only:
        return

    if channel.cal_done is None:
        raise SystemExit("cal_done never rose")
    done = channel.cal_done - channel.window0
    residual = held_mean(channel, (done + 35e-6, done + 55e-6, done + 75e-6)) * 1e3
    print(f"offset_before_mv = {before:.4f}")
    print(f"residual_mv = {abs(residual):.4f}")
    print(f"cal_done_us = {done * 1e6:.1f}")
    if os.environ.get("SIGNOFF_CORNER") == "ss_cold" and args.stimulus == "shorted":
        recorded = float(record["offset_mv"])
        if abs(before - recorded) > 0.1:
            raise SystemExit(f"offset before trim {before:.4f} mV differs from the record {recorded:.4f} mV")


if __name__ == "__main__":
    main()
