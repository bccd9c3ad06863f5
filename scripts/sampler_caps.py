"""Capacitor totals and ratio errors of the extracted sampler"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rapsic.extraction import capacitor_totals, output_plate_couplings, parse_extracted, worst_differences, worst_ratios


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/sampler.spice")
    args = parser.parse_args()

    # read the extraction
    path = ROOT / args.netlist
    print(f"reading {args.netlist}", flush=True)
    units, wiring = parse_extracted(path.read_text())
    totals = capacitor_totals(units, wiring)

    # one row per capacitor
    print(f"{'capacitor':10} {'top plate':10} {'MIM pF':>8} {'wiring fF':>10} {'total pF':>9}")
    for name, entry in totals.items():
        print(f"{name:10} {entry['top']:10} {entry['mim'] * 1e12:8.4f} {entry['wiring'] * 1e15:10.1f} {entry['total'] * 1e12:9.4f}")

    # centre capacitors against Cf's output plate, which set the gains of odd and even samples
    for name, value in output_plate_couplings(wiring).items():
        print(f"{name} to Cf's output plate: {value * 1e15:.1f} fF")

    (halves, half_pair), (sides, side_pair) = worst_ratios(totals)
    (centre, centre_pair), (wires, wire_pair) = worst_differences(totals, wiring)
    print(f"output_plate_difference_ff = {centre * 1e15:.1f} ({centre_pair})")
    print(f"half_wiring_difference_ff = {wires * 1e15:.1f} ({wire_pair})")
    print(f"half_ratio_error_pct = {halves * 100:.3f} ({half_pair})")
    print(f"side_ratio_error_pct = {sides * 100:.3f} ({side_pair})")


if __name__ == "__main__":
    main()
