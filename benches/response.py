"""Swept response: groups of tones on the transistors, and the model at the same corner"""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.blocks import SimulationError, model_parameters  # noqa: E402
from rapsic.channel import Channel  # noqa: E402
from rapsic.channel_deck import SOURCED_WINDOW0, WINDOW0, run_deck, sourced_deck  # noqa: E402
from rapsic.model import compile_model, run_model  # noqa: E402
from rapsic.provenance import revision  # noqa: E402
from rapsic.response import GUARD, check_group, group_edges, group_gains, group_record, group_stimulus  # noqa: E402
from rapsic.spectrum import tone_amplitudes  # noqa: E402

# Groups of tones, each in its own interval of a run
# Within a group every alias fits whole periods into the record and stays clear of the others'
# aliases, even/odd images and second and third harmonics, which keeps 1, 2, 48 and 52 kHz (the
# last three all alias to 2 kHz) in separate groups. Each group's amplitudes add up to at most
# 0.1 V, the full-scale input peak, and the weakest tones get the largest share. A third-order term
# fitted to the thd run's HD3 at full scale puts every intermodulation product that lands on a tone
# at 0.02 dB of that tone or less, the largest at 44 kHz.
RUNS = {
    "low": [
        ([(1e3, 0.01), (5e3, 0.012), (11e3, 0.012), (16e3, 0.012), (23e3, 0.012), (29e3, 0.012), (44e3, 0.03)], 1e-3),
        ([(2e3, 0.02), (36e3, 0.03), (70e3, 0.03)], 0.5e-3),
    ],
    "high": [
        ([(48e3, 0.04), (40e3, 0.02), (68e3, 0.02), (92e3, 0.02)], 0.5e-3),
        ([(52e3, 0.04), (38e3, 0.02), (60e3, 0.02), (82e3, 0.02)], 0.5e-3),
    ],
}
REFERENCE = 1e3

# the transistors' tones start five samples after window 0, the model's after its calibration
TONE_START = SOURCED_WINDOW0 + 100e-6
MODEL_TONE_START = WINDOW0 + 440e-6
LAST_SAMPLE = 7e-6
# The record interpolates the source between time points up to 0.25 us apart, which reads a
# 92 kHz tone 0.15% low, so the check of the pins allows 0.5%.
SOURCE_TOLERANCE = 5e-3


def stop_time(groups, start):
    return group_edges(groups, start)[-1][2] + LAST_SAMPLE


def run_transistors(name, folder, vdd):
    groups = RUNS[name]
    for tones, record in groups:
        check_group([freq for freq, _ in tones], record)

    # run the channel with the requests of a finished search at mid-code
    stop = stop_time(groups, TONE_START)
    deck = sourced_deck(f"Channel response, tone groups {name}", group_stimulus(groups, TONE_START), stop,
                        calibrating=False, trim=0b10000, half=0)
    run_deck(deck, folder, "response.sp", logic=False)
    return analyse(groups, folder, vdd)


def analyse(groups, folder, vdd):
    """Each tone's gain from the held samples of a run, after a check of what reached the pins."""
    channel = Channel(folder / "channel.txt", vdd)
    instants, values = channel.held()
    sample_times = channel.sample_times[: instants.size]
    gains = {}
    for (tones, record), (_, begin, end) in zip(groups, group_edges(groups, TONE_START)):
        times, held = group_record(sample_times, values, begin, record)
        gains.update(group_gains(times, held, tones, record))
        source_times, source = channel.stimulus(begin, end)
        applied = tone_amplitudes(source_times, source, [freq for freq, _ in tones])
        for (freq, amplitude), found in zip(tones, applied):
            if abs(found / amplitude - 1) > SOURCE_TOLERANCE:
                raise SystemExit(f"{freq / 1e3:g} kHz reached the pins at {found * 1e3:.4f} mV, not {amplitude * 1e3:g} mV")
        print(f"group from {begin * 1e6:.0f} us: {len(times)} samples, {len(tones)} tones", flush=True)
    return gains


def run_model_tones(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # set the model's parameters from block simulations at this corner
    print("simulating the blocks for the model's parameters", flush=True)
    try:
        parameters = model_parameters(header, netlist, folder / "blocks")
    except (SimulationError, ValueError, OSError) as error:
        raise SystemExit(f"block simulation failed: {error}")
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # run the model once a tone, each at its own amplitude and record
    runs = folder / "model"
    vvp = compile_model(runs)
    gains = {}
    begin = MODEL_TONE_START + GUARD
    for groups in RUNS.values():
        for tones, record in groups:
            for freq, amplitude in tones:
                stimulus = {"amp1": amplitude, "freq1": freq, "amp2": 0.0, "freq2": REFERENCE,
                            "tone_start": MODEL_TONE_START, "stop": begin + record + LAST_SAMPLE}
                try:
                    samples, _ = run_model(vvp, runs, parameters, stimulus, name="tone")
                except (RuntimeError, ValueError) as error:
                    raise SystemExit(f"model run at {freq / 1e3:g} kHz failed: {error}")
                times, held = group_record(samples["time"], samples["vout"], begin, record)
                gains.update(group_gains(times, held, [(freq, amplitude)], record))
                print(f"model at {freq / 1e3:g} kHz: gain {gains[freq]:.5f}", flush=True)
    return gains


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--run", choices=sorted(RUNS), help="run one set of tone groups on the transistors")
    choice.add_argument("--model", action="store_true", help="run every tone on the model")
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        sys.exit(f"{', '.join(missing)} not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    source = "model" if args.model else "transistors"
    record = {"source": source, "revision": revision(), "corner": os.environ.get("SIGNOFF_CORNER", "")}

    # measure
    if args.model:
        gains = run_model_tones(folder)
    else:
        gains = run_transistors(args.run, folder, float(os.environ["SIGNOFF_VDD"]))
        record["run"] = args.run

    # print and keep the gains
    for freq in sorted(gains):
        print(f"gain_{freq / 1e3:g}k = {gains[freq]:.6f}")
    record["gains"] = {f"{freq:.0f}": gains[freq] for freq in sorted(gains)}
    (folder / "response.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {folder / 'response.json'}")


if __name__ == "__main__":
    main()
