"""Model against transistors: 40 kHz against 1 kHz"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.blocks import model_parameters  # noqa: E402
from rapsic.channel import Channel  # noqa: E402
from rapsic.channel_deck import SOURCED_WINDOW0, WINDOW0, run_deck, sourced_deck  # noqa: E402
from rapsic.model import compile_model, run_model  # noqa: E402
from rapsic.spectrum import ideal_rejection_db, tone_amplitudes  # noqa: E402

# both tones for half a period of 1 kHz past a guard of three samples
# 40 kHz folds to 10 kHz at 50 kS/s, clear of the 1 kHz tone's low harmonics. The model calibrates
# first and takes the tones one sample after cal_done. The transistors skip the search: the logic's
# requests come from sources with the search ended at mid-code, and the tones start five samples
# after window 0, once the start from the operating point has settled.
AMPLITUDE = 0.05
FREQUENCIES = (1e3, 40e3)
MODEL_TONE_START = WINDOW0 + 440e-6
TONE_START = SOURCED_WINDOW0 + 100e-6
GUARD = 60e-6
INTERVAL = 500e-6
MODEL_STOP = MODEL_TONE_START + GUARD + INTERVAL + 7e-6
STOP = TONE_START + GUARD + INTERVAL + 7e-6


def attenuation_db(times, values, start):
    """Attenuation of 40 kHz against 1 kHz in dB, from the held samples of the tone interval."""
    chosen = (times >= start + GUARD) & (times < start + GUARD + INTERVAL)
    if chosen.sum() < 20:
        raise SystemExit(f"only {chosen.sum()} held samples in the tone interval")
    low, high = tone_amplitudes(times[chosen], values[chosen], FREQUENCIES, even_odd=True)
    return float(20 * np.log10(low / high)), low / AMPLITUDE


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # set the model's parameters from block simulations at this corner
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    print("simulating the blocks for the model's parameters", flush=True)
    parameters = model_parameters(header, netlist, blocks)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # run the transistors with both tones, the trim at mid-code
    tones = [(AMPLITUDE, freq, TONE_START, None) for freq in FREQUENCIES]
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    deck = sourced_deck("Channel with 1 and 40 kHz", tones, STOP,
                        calibrating=False, trim=0b10000, half=0)
    run_deck(deck, transistors, logic=False)
    channel = Channel(transistors / "channel.txt", vdd)
    times, values = channel.held()
    transistor_db, transistor_gain = attenuation_db(channel.sample_times[: times.size], values, TONE_START)

    # run the model with the same tones
    print("running the model", flush=True)
    runs = folder / "model"
    vvp = compile_model(runs)
    stimulus = {"amp1": AMPLITUDE, "freq1": FREQUENCIES[0], "amp2": AMPLITUDE, "freq2": FREQUENCIES[1],
                "tone_start": MODEL_TONE_START, "stop": MODEL_STOP}
    samples, summary = run_model(vvp, runs, parameters, stimulus)
    model_db, model_gain = attenuation_db(samples["time"], samples["vout"], MODEL_TONE_START)

    # print the figures
    print(f"ideal_atten40_db = {ideal_rejection_db(40e3):.3f}")
    print(f"transistor_atten40_db = {transistor_db:.3f}")
    print(f"model_atten40_db = {model_db:.3f}")
    print(f"atten40_error_db = {abs(model_db - transistor_db):.3f}")
    print(f"transistor_gain = {transistor_gain:.4f}")
    print(f"model_gain = {model_gain:.4f}")
    print(f"model_cal_done_cycles = {summary['cal_done_cycles']}")


if __name__ == "__main__":
    main()
