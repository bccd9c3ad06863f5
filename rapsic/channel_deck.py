"""Whole-channel decks for command benches"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from rapsic.stimulus import input_sources

ROOT = Path(__file__).resolve().parents[1]

# start of window 0: the second rising clock edge after rst_n rises at 12 us
WINDOW0 = 27e-6
CELL_INCLUDES = 8

# waiting samples read for the offset before trim, and the first trial after them
WAIT_SAMPLES = (175e-6, 195e-6, 215e-6)
FIRST_TRIAL = 220e-6

BODY = """
* supply, reference, clock and reset
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {{vdd}} {clock_delay} 2n 2n 4.998u 10u)
Vrst rst_src 0 {reset}
.param t_w0={window0}

* input on the pins
{stimulus}
{core}
{channel}
{initial}{solver}.tran 0.1u {stop} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
"""


def mismatch_header(text, seed):
    """Header with the kit's mismatch switched on and the seed set."""
    text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise SystemExit("the sign-off header has no single MC_MM_SWITCH or seed line to set")
    return text


def channel_core():
    """The channel testbench without its logic, the cells left to the sign-off netlist."""
    channel = (ROOT / "benches/common/channel_core.inc").read_text().replace("$ROOT", str(ROOT))

    # take the cells from the sign-off netlist alone, so an extracted block never meets its schematic
    channel, dropped = re.subn(r"(?m)^\.include \S+/cells/\S+\.spice\s*$", "", channel)
    if dropped != CELL_INCLUDES:
        raise SystemExit(f"expected {CELL_INCLUDES} cell includes in channel_core.inc, found {dropped}")
    if re.search(r"(?m)^\.include", channel):
        raise SystemExit("channel_core.inc includes more than the cells")
    return channel


def channel_deck(title, tones, stop, seed=None):
    """The channel on its testbench, with every cell from the sign-off netlist and the logic.

    tones are the input's, as for rapsic.stimulus.tone_sources. With a seed, the kit's mismatch
    is switched on and drawn from that seed.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = (ROOT / "cells/rapsic_core.spice").read_text()

    # copy the logic beside the deck, since ngspice lower-cases the deck and its paths
    logic = (ROOT / "benches/common/logic.inc").read_text().replace("$ROOT/build/rtl/rapsic_logic.vvp", "./rapsic_logic.vvp")
    channel = channel_core() + logic
    body = BODY.format(clock_delay="7u", reset="PWL(0 0 12u 0 12.002u {vdd})", window0=f"{WINDOW0 * 1e6:.0f}u",
                       stimulus=input_sources(tones), core=core, channel=channel, initial="", solver=KLU,
                       stop=f"{stop * 1e6:.1f}u")
    if seed is not None:
        header = mismatch_header(header, seed)
    return title + "\n" + header + netlist + body


def run_deck(deck, folder, name="channel.sp", logic=True):
    """Run one deck, with the logic beside it where it has one; any ngspice error stops the bench."""
    folder = Path(folder)
    path = folder / name
    path.write_text(deck)
    if logic:
        shutil.copy(ROOT / "build/rtl/rapsic_logic.vvp", folder / "rapsic_logic.vvp")
    print(f"running ngspice on {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed (exit {result.returncode}): {errors[:3]}")


def held_mean(channel, starts):
    """Mean of the held samples that follow each of `starts` after window 0 by under 5 us."""
    instants, values = channel.held()
    picked = []
    for start in starts:
        target = channel.window0 + start
        index = [k for k, t in enumerate(channel.sample_times[: instants.size]) if target < t < target + 5e-6]
        if len(index) != 1:
            raise SystemExit(f"no single held sample after {start * 1e6:.0f} us")
        picked.append(values[index[0]])
    return sum(picked) / len(picked)


# Decks with the logic's requests from sources, from an operating point with the reset released
SOURCED_WINDOW0 = 12e-6
OFFSET_WINDOW0 = SOURCED_WINDOW0
# Held samples read for the offset, and the end of the run
# From an operating point with both CMFB phases high the fourth to sixth held samples agree with
# the channel deck's waiting samples within 0.03 mV on seeds 38 and 7 at ss_cold. The third still
# carried 0.75 mV of the start's settling on seed 7, the fourth 0.05 mV on seed 38.
OFFSET_SAMPLES = (75e-6, 95e-6, 115e-6)
OFFSET_STOP = SOURCED_WINDOW0 + 120e-6
SOURCED_CLOCK_DELAY = 2e-6
CMFB_PHASES = {"xcore.cm1": 1, "xcore.cm1_b": 0, "xcore.cm2": 1, "xcore.cm2_b": 0}

# Start with both CMFB phases high
# The operating point then ties the OTA's outputs to VCMO and its CMFB node to the reference,
# which would otherwise float.
CMFB_START = "* Start with both CMFB phases high\n.ic {}\n"

# Solve with KLU
# KLU takes the same time steps as Sparse and saves about an eighth of the CPU time, in the decks
# with the logic too, once the input comes from independent sources: a behavioural source whose
# expression holds time stalled it at the first switch edge (doc/notes.md, simulation time).
KLU = "* Solve with KLU\n.options klu\n"


def sourced_deck(title, tones, stop, seed=None, **state):
    """The channel with the logic's requests from sources; state as for logic_sources.schedule.

    tones are the input's, as for rapsic.stimulus.tone_sources.

    Every device line of the channel testbench stays in its order, so a seed draws the same
    mismatch as in channel_deck; only the co-simulated logic and its bridges are replaced.
    """
    from rapsic.logic_sources import schedule, sources

    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    core = (ROOT / "cells/rapsic_core.spice").read_text()

    # the requests that the logic would issue, clock edges before window 0 included
    edges = [(SOURCED_CLOCK_DELAY + 1e-9, True), (SOURCED_CLOCK_DELAY + 5e-6 + 1e-9, False)]
    events = schedule(SOURCED_WINDOW0 + 1e-9, stop, edges, **state)
    channel = channel_core() + "\n* logic requests from sources\n" + sources(events)

    initial = CMFB_START.format(" ".join(f"v({node})={vdd * level:.4f}" for node, level in CMFB_PHASES.items()))
    body = BODY.format(
        clock_delay=f"{SOURCED_CLOCK_DELAY * 1e6:.0f}u", reset="{vdd}", window0=f"{SOURCED_WINDOW0 * 1e6:.0f}u",
        stimulus=input_sources(tones), core=core, channel=channel, initial=initial, solver=KLU,
        stop=f"{stop * 1e6:.1f}u",
    )
    if seed is not None:
        header = mismatch_header(header, seed)
    return title + "\n" + header + netlist + body


def offset_deck(title, stop, seed=None):
    """The channel waiting to calibrate: trim 10000 with the half unit on, input shorted."""
    return sourced_deck(title, [], stop, seed)
