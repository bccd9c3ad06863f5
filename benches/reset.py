"""Reset test of the logic in Icarus"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import compile_bench, parse_figures, run_folder, simulate

FIGURE = "unknown_outputs"
STARTS = {"0": "clock stopped at the start", "1": "clock running from the start"}


def main():
    folder = run_folder("build/reset")
    image = folder / "reset_test.vvp"
    compile_bench(image, ["tests/logic/reset_test.sv"])
    total = 0
    for value, name in STARTS.items():
        print(f"running the reset test, {name}", flush=True)
        try:
            figures = parse_figures(simulate(image, (FIGURE,), f"+clock_from_start={value}"), (FIGURE,))
        except ValueError as error:
            raise SystemExit(f"reset test, {name}: {error}")
        print(f"{name}: {figures[FIGURE]} unknown output bits")
        total += figures[FIGURE]
    print(f"{FIGURE} = {total}")


if __name__ == "__main__":
    main()
