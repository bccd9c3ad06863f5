"""Trim DAC step, linearity and span from the code sweep"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rapsic.mismatch import dac_figures, held_by_code, sweep  # noqa: E402
from rapsic.waveform import read_wrdata  # noqa: E402

BITS = ["t0", "t1", "t2", "t3", "t4"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # read the held output of every code
    time, waves = read_wrdata(Path(folder) / "dac_step.txt", ["vout", "cfr", *BITS, "half"])
    held = held_by_code(time, waves["vout"], waves["cfr"], [waves[bit] for bit in BITS], waves["half"], vdd)
    outputs = sweep(held)
    for code, value in enumerate(outputs):
        print(f"code {code:2d}: {value * 1e3:+8.3f} mV", file=sys.stderr)
    if (0, True) not in held:
        raise SystemExit("no held output at code 0 with the half unit on")

    # print the figures, half unit off
    # The span holds this bench's own OTA offset as well, so range_mv gives the DAC's reach alone.
    figures = dac_figures(outputs)
    print(f"step_mv = {figures['step'] * 1e3:.4f}")
    print(f"dnl_lsb = {figures['dnl_max']:.4f}")
    print(f"largest DNL at the step from code {figures['dnl_code']} to {figures['dnl_code'] + 1}", file=sys.stderr)
    print(f"span_low_mv = {figures['span_low'] * 1e3:.4f}")
    print(f"span_high_mv = {figures['span_high'] * 1e3:.4f}")
    print(f"range_mv = {(figures['span_high'] - figures['span_low']) * 1e3:.4f}")
    for k, weight in enumerate(figures["bits"]):
        print(f"bit{k}_mv = {weight * 1e3:.4f}")
    print(f"half_mv = {(held[(0, True)] - outputs[0]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
