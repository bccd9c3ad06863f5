"""Power-up offset calibration on one mismatch seed"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.channel import Channel
from rapsic.channel_deck import FIRST_TRIAL, WAIT_SAMPLES, WINDOW0, channel_deck, held_mean
from rapsic.channel_deck import run_deck as deck_runner

RECORD = ROOT / "tests/cases/worst_seed.toml"
CAL_END = WINDOW0 + 420e-6
# amplitude and frequency of each stimulus on the pins
STIMULI = {
    "shorted": None,
    "dc_plus": (0.1, 0.0),
    "dc_minus": (-0.1, 0.0),
    "tone": (0.1, 1e3),
}


def gated(name):
    """Stimulus on the pins through the whole calibration, removed once it ends."""
    if STIMULI[name] is None:
        return []
    amplitude, frequency = STIMULI[name]
    return [(amplitude, frequency, None, CAL_END)]


def build_deck(seed, tones, stop):
    return channel_deck("Offset calibration on a mismatch seed", tones, stop, seed)


def run_deck(deck, folder):
    deck_runner(deck, folder, "calibrate.sp")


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
        run_deck(build_deck(seed, gated("shorted"), WINDOW0 + FIRST_TRIAL), run)
        offset = held_mean(Channel(run / "channel.txt", vdd), WAIT_SAMPLES) * 1e3
        recorded = float(record["offsets_mv"][str(seed)])
        print(f"seed {seed}: {offset:+.4f} mV here, {recorded:+.4f} mV in the record", flush=True)
        largest = max(largest, abs(offset - recorded))
    print(f"seed_offset_difference_mv = {largest:.4f}")
    if largest > 0.1:
        raise SystemExit("a seed's offset differs from the record by more than 0.1 mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stimulus", choices=sorted(STIMULI), default="shorted")
    parser.add_argument("--compare-seeds", help="comma-separated seeds (or worst) whose offset must equal the record's")
    args = parser.parse_args()
    if args.compare_seeds:
        worst = tomllib.loads(RECORD.read_text())["seed"]
        compare_seeds([int(worst) if seed == "worst" else int(seed) for seed in args.compare_seeds.split(",")])
        return

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = tomllib.loads(RECORD.read_text())
    seed = int(record["seed"])
    stop = WINDOW0 + 520e-6
    print(f"seed {seed}, stimulus {args.stimulus}", flush=True)

    run_deck(build_deck(seed, gated(args.stimulus), stop), folder)
    channel = Channel(folder / "channel.txt", vdd)
    before = held_mean(channel, WAIT_SAMPLES) * 1e3
    print(f"seed = {seed}")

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
