"""Runs of the behavioural model in Icarus"""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

PARAMETERS = (
    "gm", "vrange", "c_ca", "c_cb", "c_oa_a", "c_oa_b", "c_ob_a", "c_ob_b", "c_f", "c_in", "c_gm", "a0",
    "offset", "comparator_offset", "dac_bit0", "dac_bit1", "dac_bit2", "dac_bit3", "dac_bit4", "dac_half",
)
STIMULUS = ("amp1", "freq1", "amp2", "freq2", "tone_start", "stop")
SUMMARY = ("cal_done_cycles", "trim", "half")


def compile_model(folder):
    """Compile the model's runner with the logic of rtl/ into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model_run.vvp"
    sources = [ROOT / "model/model_run.sv", ROOT / "model/rapsic_model.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[:500]}")
    return output


def plusargs(parameters, stimulus):
    missing = [name for name in (*PARAMETERS, *STIMULUS) if name not in {**parameters, **stimulus}]
    if missing:
        raise ValueError(f"model run without {', '.join(missing)}")
    values = {**{name: parameters[name] for name in PARAMETERS}, **{name: stimulus[name] for name in STIMULUS}}
    for name, value in values.items():
        if not np.isfinite(float(value)):
            raise ValueError(f"model parameter {name} is not finite")
    return [f"+{name}={float(value):.9e}" for name, value in values.items()]


def read_samples(path):
    """Held samples of a model run: time, vout, cal_done, trim and half of each."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"the model wrote no samples to {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5:
            raise RuntimeError(f"{path}:{number}: expected five fields, found {len(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise RuntimeError(f"{path} holds {len(rows)} samples")
    data = np.array(rows)
    return {"time": data[:, 0], "vout": data[:, 1], "cal_done": data[:, 2], "trim": data[:, 3], "half": data[:, 4]}


def run_model(vvp, folder, parameters, stimulus, name="model"):
    """Run the compiled model once; returns its held samples and its summary figures."""
    folder = Path(folder)
    out = folder / f"{name}.txt"
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(vvp), *plusargs(parameters, stimulus), f"+out={out}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", result.stdout + result.stderr):
        raise RuntimeError(f"the model run failed: {(result.stdout + result.stderr).strip()[-500:]}")
    summary = {}
    for key in SUMMARY:
        found = re.findall(rf"^{key} = (\S+)$", result.stdout, re.M)
        if len(found) != 1:
            raise RuntimeError(f"the model printed {len(found)} lines of {key}")
        summary[key] = int(found[0])
    return read_samples(out), summary
