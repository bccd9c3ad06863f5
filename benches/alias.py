"""Gain and alias rejection from the alias testbench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rapsic.channel import ALIAS_INTERVALS, Channel
from rapsic.spectrum import ideal_rejection_db, rejection_db, tone_amplitude

REFERENCE = ALIAS_INTERVALS["1"]

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
print("reading the held samples")
channel = Channel(run / "channel.txt", vdd)
if channel.cal_done is None:
    raise SystemExit("cal_done never rose")
start = channel.window0

# reference tone at 1 kHz
times, values = channel.between(start + REFERENCE[0], start + REFERENCE[1])
# The interval is less than a period long, where harmonic terms would make the fit ill-conditioned;
# at -60 dBc they move the fundamental by under 0.1%.
reference = tone_amplitude(times, values, 1e3, even_odd=True)
stimulus_times, stimulus = channel.stimulus(start + REFERENCE[0], start + REFERENCE[1])
source = tone_amplitude(stimulus_times, stimulus, 1e3)

# 48 and 52 kHz both fold to 2 kHz at 50 kS/s
rejections = {}
for name in ("48", "52"):
    low, high = ALIAS_INTERVALS[name]
    times, values = channel.between(start + low, start + high)
    rejections[name] = rejection_db(reference, tone_amplitude(times, values, 2e3, even_odd=True))

print(f"gain = {reference / source:.4f}")
print(f"rejection_48_db = {rejections['48']:.2f}")
print(f"rejection_52_db = {rejections['52']:.2f}")
print(f"rejection_db = {min(rejections.values()):.2f}")

# measured against sinc(f * 10 us) * cos^2(pi f * 10 us)
for name in ("48", "52"):
    formula = ideal_rejection_db(float(name) * 1e3)
    print(f"formula_{name}_db = {formula:.2f}")
    print(f"rejection_{name}_minus_formula_db = {rejections[name] - formula:.2f}")
print(f"cal_done_us = {(channel.cal_done - start) * 1e6:.1f}")
