"""Model parameters from block simulations"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rapsic.blocks import SimulationError, model_parameters  # noqa: E402

# printed name and scale of each parameter
PRINTED = {
    "gm": ("gm_us", 1e6),
    "vrange": ("vrange_v", 1.0),
    "c_ca": ("c_ca_pf", 1e12),
    "c_cb": ("c_cb_pf", 1e12),
    "c_oa_a": ("c_oa_a_pf", 1e12),
    "c_oa_b": ("c_oa_b_pf", 1e12),
    "c_ob_a": ("c_ob_a_pf", 1e12),
    "c_ob_b": ("c_ob_b_pf", 1e12),
    "c_f": ("c_f_pf", 1e12),
    "c_in": ("c_in_ff", 1e15),
    "c_gm": ("c_gm_ff", 1e15),
    "a0": ("a0", 1.0),
    "offset": ("offset_mv", 1e3),
    "comparator_offset": ("comparator_offset_mv", 1e3),
    **{f"dac_bit{k}": (f"dac_bit{k}_mv", 1e3) for k in range(5)},
    "dac_half": ("dac_half_mv", 1e3),
}


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"{', '.join(missing)} not set: run this bench through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(f"block simulations at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)

    # simulate every block
    try:
        parameters = model_parameters(header, netlist, Path(os.environ["SIGNOFF_DIR"]))
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"block simulation failed: {error}")

    # print the parameters
    for name, value in parameters.items():
        printed, scale = PRINTED[name]
        print(f"{printed} = {value * scale:.6g}")
    print(f"gain_from_blocks = {parameters['gm'] * 20e-6 / parameters['c_f']:.4f}")


if __name__ == "__main__":
    main()
