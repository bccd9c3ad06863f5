"""Gain and alias rejection from the alias testbench"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rapsic.channel import ALIAS_INTERVALS, Channel
from rapsic.channel_deck import WINDOW0, channel_deck, run_deck
from rapsic.spectrum import even_odd_gain, ideal_rejection_db, rejection_db, tone_amplitude

REFERENCE = ALIAS_INTERVALS["1"]
AMPLITUDE = 0.1
TONES = (("1", 1e3), ("48", 48e3), ("52", 52e3))
# reference start after window 0 in benches/alias_sourced.sp, which skips the search
SOURCED_REFERENCE_START = 40e-6


def stimulus():
    """The tones of benches/alias.sp, each in its own interval after window 0."""
    return [(AMPLITUDE, freq, *(WINDOW0 + edge for edge in ALIAS_INTERVALS[name])) for name, freq in TONES]


def analyse(folder, vdd, sourced=False):
    print("reading the held samples", flush=True)
    channel = Channel(folder / "channel.txt", vdd)
    start = channel.window0

    # move the intervals to the sourced deck's tones, whose cal_done is high from the start
    if sourced:
        start += SOURCED_REFERENCE_START - REFERENCE[0]
    elif channel.cal_done is None:
        raise SystemExit("cal_done never rose")

    # reference tone at 1 kHz
    times, values = channel.between(start + REFERENCE[0], start + REFERENCE[1])
    # The interval is less than a period long, where harmonic terms would make the fit ill-conditioned;
    # at -60 dBc they move the fundamental by under 0.1%.
    reference = tone_amplitude(times, values, 1e3, even_odd=True)
    even_odd = even_odd_gain(times, values, 1e3)
    stimulus_times, stimulus_values = channel.stimulus(start + REFERENCE[0], start + REFERENCE[1])
    source = tone_amplitude(stimulus_times, stimulus_values, 1e3)

    # 48 and 52 kHz both fold to 2 kHz at 50 kS/s
    rejections = {}
    for name in ("48", "52"):
        low, high = ALIAS_INTERVALS[name]
        times, values = channel.between(start + low, start + high)
        rejections[name] = rejection_db(reference, tone_amplitude(times, values, 2e3, even_odd=True))

    print(f"gain = {reference / source:.4f}")
    print(f"even_odd_gain_pct = {even_odd * 100:.4f}")
    print(f"rejection_48_db = {rejections['48']:.2f}")
    print(f"rejection_52_db = {rejections['52']:.2f}")
    print(f"rejection_db = {min(rejections.values()):.2f}")

    # measured against sinc(f * 10 us) * cos^2(pi f * 10 us)
    for name in ("48", "52"):
        formula = ideal_rejection_db(float(name) * 1e3)
        print(f"formula_{name}_db = {formula:.2f}")
        print(f"rejection_{name}_minus_formula_db = {rejections[name] - formula:.2f}")
    if not sourced:
        print(f"cal_done_us = {(channel.cal_done - start) * 1e6:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="build and run the deck from the sign-off header and netlist")
    parser.add_argument("--seed", type=int, help="with --run, switch the kit's mismatch on with this seed")
    parser.add_argument("--sourced", action="store_true", help="read the run of benches/alias_sourced.sp")
    args = parser.parse_args()
    if args.seed is not None and not args.run:
        parser.error("--seed needs --run")
    if args.sourced and args.run:
        parser.error("--sourced reads a deck bench's run, --run makes its own")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # as a command bench, the same tones and run as benches/alias.sp
    if args.run:
        stop = WINDOW0 + ALIAS_INTERVALS["52"][1]
        label = "nominal" if args.seed is None else f"mismatch seed {args.seed}"
        print(f"alias deck, {label}", flush=True)
        run_deck(channel_deck(f"Alias rejection and gain of the whole channel, {label}", stimulus(), stop, args.seed), folder, "alias.sp")
    analyse(folder, vdd, args.sourced)


if __name__ == "__main__":
    main()
