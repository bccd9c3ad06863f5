"""Calibration yield of one mismatch seed: short benches, then the model with the logic"""

import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.blocks import (  # noqa: E402
    comparator_threshold, ota_gain, sampler_capacitances, transconductor, transconductor_node, trim_dac,
)
from rapsic.channel import Channel  # noqa: E402
from rapsic.channel_deck import (  # noqa: E402
    OFFSET_SAMPLES, OFFSET_STOP, WINDOW0, held_mean, mismatch_header, offset_deck, run_deck,
)
from rapsic.model import compile_model, run_model  # noqa: E402

RECORD = ROOT / "tests/cases/mismatch_ss_cold.toml"
CYCLES = 64
LIMITS_MV = {"calibrated": 8.0, "calibrated_5mv": 5.0}
# held samples after cal_done that the residual is read from, past the first two
SETTLE_SAMPLES = 2
READ_SAMPLES = 3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if "SIGNOFF_SEED" not in os.environ:
        raise SystemExit("the yield bench runs only as a mismatch sample")
    seed = int(os.environ["SIGNOFF_SEED"])
    header = mismatch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), seed)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(f"seed {seed}", flush=True)

    # take the offset before trim from the short offset deck
    channel_folder = folder / "offset"
    channel_folder.mkdir(exist_ok=True)
    run_deck(offset_deck("Offset before trim on a mismatch seed", OFFSET_STOP, seed), channel_folder, "offset.sp", logic=False)
    offset = held_mean(Channel(channel_folder / "channel.txt", vdd), OFFSET_SAMPLES)

    # take the comparator's threshold, the trim weights and the signal path from the short benches
    parameters = {}
    for block in (comparator_threshold, trim_dac, transconductor, sampler_capacitances, ota_gain):
        block_folder = folder / block.__name__
        block_folder.mkdir(exist_ok=True)
        print(f"running {block.__name__}", flush=True)
        parameters.update(block(header, netlist, block_folder))
    parameters["c_gm"] = transconductor_node(parameters)
    parameters["offset"] = offset
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # calibrate the model with the logic, the input at rest
    print("running the model", flush=True)
    model_folder = folder / "model"
    vvp = compile_model(model_folder)
    stimulus = {"amp1": 0.0, "freq1": 1e3, "amp2": 0.0, "freq2": 1e3, "tone_start": 0.0,
                "stop": WINDOW0 + 420e-6 + 20e-6 * (SETTLE_SAMPLES + READ_SAMPLES + 1)}
    samples, summary = run_model(vvp, model_folder, parameters, stimulus)
    calibrated = np.nonzero(samples["cal_done"] > 0)[0][SETTLE_SAMPLES:SETTLE_SAMPLES + READ_SAMPLES]
    if calibrated.size != READ_SAMPLES:
        raise SystemExit(f"the model held {calibrated.size} samples after cal_done, expected {READ_SAMPLES}")
    residual = abs(float(samples["vout"][calibrated].mean()))

    # compare with the mismatch record of the same seed
    entries = [entry for entry in tomllib.loads(RECORD.read_text()).get("seed", []) if entry.get("seed") == seed]
    if len(entries) != 1:
        raise SystemExit(f"{RECORD.name} holds {len(entries)} entries for seed {seed}, expected one")
    recorded = entries[0]

    # print the figures
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"comparator_offset_mv = {parameters['comparator_offset'] * 1e3:.4f}")
    print(f"dac_step_mv = {parameters['dac_step'] * 1e3:.4f}")
    print(f"offset_record_difference_mv = {abs(offset * 1e3 - recorded['offset_mv']):.4f}")
    print(f"comparator_record_difference_mv = {abs(parameters['comparator_offset'] * 1e3 - recorded['comparator_offset_mv']):.4f}")
    print(f"step_record_difference_mv = {abs(parameters['dac_step'] * 1e3 - recorded['step_mv']):.4f}")
    print(f"trim = {summary['trim']}")
    print(f"cal_done_cycles = {summary['cal_done_cycles']}")
    print(f"residual_mv = {residual * 1e3:.4f}")
    in_time = summary["cal_done_cycles"] <= CYCLES
    for name, limit in LIMITS_MV.items():
        print(f"{name} = {int(in_time and residual * 1e3 <= limit)}")


if __name__ == "__main__":
    main()
