"""Output offset before trim on one mismatch seed, from the short offset deck"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.channel import Channel  # noqa: E402
from rapsic.channel_deck import (  # noqa: E402
    FIRST_TRIAL, OFFSET_SAMPLES, OFFSET_STOP, WAIT_SAMPLES, WINDOW0, channel_deck, held_mean, offset_deck, run_deck,
)

RECORD = ROOT / "tests/cases/worst_seed.toml"
AGREEMENT_MV = 0.1


def short_offset(seed, folder, vdd):
    """Offset before trim in volts from the short deck."""
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(offset_deck("Offset before trim on a mismatch seed", OFFSET_STOP, seed), folder, "offset.sp", logic=False)
    return held_mean(Channel(folder / "channel.txt", vdd), OFFSET_SAMPLES)


def channel_offset(seed, folder, vdd):
    """Offset before trim in volts from the channel deck with the logic, stopped at the first trial."""
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(channel_deck("Offset before trim with the logic", [], WINDOW0 + FIRST_TRIAL, seed), folder)
    return held_mean(Channel(folder / "channel.txt", vdd), WAIT_SAMPLES)


def agreement(seeds, folder, vdd):
    """Both decks on each seed; fails where they differ by more than AGREEMENT_MV."""
    largest = 0.0
    for seed in seeds:
        short = short_offset(seed, folder / f"short_{seed}", vdd) * 1e3
        full = channel_offset(seed, folder / f"channel_{seed}", vdd) * 1e3
        print(f"seed {seed}: {short:+.4f} mV from the short deck, {full:+.4f} mV from the channel deck", flush=True)
        print(f"offset_seed{seed}_short_mv = {short:.4f}")
        print(f"offset_seed{seed}_channel_mv = {full:.4f}")
        largest = max(largest, abs(short - full))
    print(f"deck_difference_mv = {largest:.4f}")
    if largest > AGREEMENT_MV:
        raise SystemExit(f"the short deck differs from the channel deck by more than {AGREEMENT_MV} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--agree", help="comma-separated seeds (or worst): run both decks and compare")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    if args.agree:
        worst = tomllib.loads(RECORD.read_text())["seed"]
        agreement([int(worst) if seed == "worst" else int(seed) for seed in args.agree.split(",")], folder, vdd)
        return

    if "SIGNOFF_SEED" not in os.environ:
        raise SystemExit("the offset bench runs only as a mismatch sample (--samples)")
    seed = int(os.environ["SIGNOFF_SEED"])
    print(f"seed {seed}", flush=True)
    offset = short_offset(seed, folder, vdd)
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"seed = {seed}")


if __name__ == "__main__":
    main()
