"""Held output samples of a whole-channel testbench"""

import numpy as np

from rapsic.waveform import read_wrdata

COLUMNS = ["sar_p", "sar_n", "sar_s", "valid", "cal_done", "vdiff"]
SAMPLE_PERIOD = 20e-6
VALID_DELAY = 15e-6

# tone intervals of the alias bench after window 0: 1 kHz reference, then 48 and 52 kHz
# The reference lasts half a period and ends at a zero crossing. Each alias tone gets one whole
# period of its 2 kHz alias, because over 0.6 of a period the fit could not tell the alias from the
# slow trend of the offset (1.5 dB at 48 kHz).
ALIAS_INTERVALS = {"1": (440e-6, 940e-6), "48": (940e-6, 1440e-6), "52": (1440e-6, 1940e-6)}


def edges(time, wave, threshold, rising=True):
    """Times where a logic wave crosses threshold in one direction."""
    above = wave > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


class Channel:
    """Samples that the SAR model took from the output, with their timing checked."""

    def __init__(self, path, vdd):
        self.time, self.waves = read_wrdata(path, COLUMNS)
        threshold = vdd / 2
        valid_rise = edges(self.time, self.waves["valid"], threshold)
        if valid_rise.size < 2:
            raise ValueError("valid never toggles: the logic did not run")
        self.window0 = valid_rise[0] - VALID_DELAY
        if np.any(np.abs(np.diff(valid_rise) - SAMPLE_PERIOD) > 0.5e-6):
            raise ValueError("valid does not rise once every 20 us")

        # every SAR sampling pulse must lie inside a valid interval
        gate_rise = edges(self.time, self.waves["sar_s"], threshold)
        gate_fall = edges(self.time, self.waves["sar_s"], threshold, rising=False)
        count = min(gate_rise.size, gate_fall.size)
        if count < 2:
            raise ValueError("the SAR model never sampled")
        valid_high = self.waves["valid"] > threshold
        for start, stop in zip(gate_rise[:count], gate_fall[:count]):
            if start < valid_rise[0]:
                continue
            inside = (self.time >= start) & (self.time <= stop)
            if not np.all(valid_high[inside]):
                raise ValueError(f"the SAR model sampled at {start * 1e6:.2f} us outside a valid interval")
        taken = gate_rise[:count] >= valid_rise[0]
        self.sample_times = gate_fall[:count][taken]

        cal_rise = edges(self.time, self.waves["cal_done"], threshold)
        self.cal_done = cal_rise[0] if cal_rise.size else None

    def held(self, delay=1.0e-6):
        """Differential value the SAR holds, read `delay` after its gate opens."""
        instants = self.sample_times + delay
        keep = instants <= self.time[-1]
        instants = instants[keep]
        difference = self.waves["sar_p"] - self.waves["sar_n"]
        return instants, np.interp(instants, self.time, difference)

    def between(self, start, stop, guard=3):
        """Held samples whose gates opened in [start, stop), less `guard` at the start."""
        instants, values = self.held()
        sampled = self.sample_times[: instants.size]
        chosen = np.nonzero((sampled >= start) & (sampled < stop))[0][guard:]
        if chosen.size == 0:
            raise ValueError(f"no sample between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
        return sampled[chosen], values[chosen]

    def stimulus(self, start, stop):
        """Differential input stimulus in [start, stop)."""
        inside = (self.time >= start) & (self.time < stop)
        return self.time[inside], self.waves["vdiff"][inside]
