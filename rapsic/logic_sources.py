"""The logic's requests as sources, for decks that start mid-run"""

# clock, window and request timing of rtl/
CLOCK_PERIOD = 10e-6
# Requests follow a clock edge after the clock inverters, the input bridge (100 ps), the
# co-simulation's output delay (1 ns) and the output bridge's 1 ns ramp.
REQUEST_DELAY = 1.2e-9
RAMP = 1e-9
STROBE_WINDOWS = 41

REQUESTS = ["r_int_oa", "r_int_ca", "r_int_ob", "r_int_cb", "r_rd_a", "r_rd_b", "r_rs_a", "r_rs_b",
            "r_cfr", "r_cm", "r_cal", "r_stb", "r_trim4", "r_trim3", "r_trim2", "r_trim1", "r_trim0",
            "r_half", "valid", "cal_done"]
INTEGRATE = ["r_int_oa", "r_int_ca", "r_int_ob", "r_int_cb"]


def search_levels(trim, half, calibrating):
    """Levels that the search holds for a whole window: input short, trim code, half unit, cal_done."""
    state = {"r_cal": int(calibrating), "cal_done": int(not calibrating), "r_half": half}
    for bit in range(5):
        state[f"r_trim{bit}"] = (trim >> bit) & 1
    return state


def levels(window, second_half, trim=0b10000, half=1, calibrating=True):
    """Request levels while the logic runs, in window `window` (counted from 0) and its half.

    Calibrating, the input is shorted and the comparator strobes; otherwise the search has ended
    with the trim code and half unit given, the input is connected and cal_done is high.
    """
    state = dict.fromkeys(REQUESTS, 0)
    phase = window % 4
    state[INTEGRATE[phase]] = 1
    if not second_half:
        state["r_cm"] = 1
        if phase == 1:
            state["r_rd_b"] = 1
        elif phase == 3:
            state["r_rd_a"] = 1
        elif calibrating and window < STROBE_WINDOWS:
            state["r_stb"] = 1
    else:
        state["r_rs_b" if phase == 1 else "r_rs_a" if phase == 3 else "r_cfr"] = 1
    # valid follows window[0] from each falling edge on
    state["valid"] = int(window % 2 == 1) if second_half else int(window >= 1 and window % 2 == 0)
    state.update(search_levels(trim, half, calibrating))
    return state


def reset_levels(clock_high, trim=0b10000, half=1, calibrating=True):
    """Request levels before the logic runs: CB integrates, A resets, and the CMFB follows the clock."""
    state = dict.fromkeys(REQUESTS, 0)
    state["r_int_cb"] = 1
    state["r_rs_a"] = 1
    state["r_cm"] = int(clock_high)
    state.update(search_levels(trim, half, calibrating))
    return state


def schedule(window0, stop, reset_edges=(), **state):
    """Request levels at each clock edge: a list of (time, levels), first entry at time zero.

    reset_edges are the clock edges before window 0, each (time, clock_high); state holds trim,
    half and calibrating for every entry.
    """
    events = [(0.0, reset_levels(False, **state))]
    for time, clock_high in reset_edges:
        events.append((time, reset_levels(clock_high, **state)))
    window = 0
    while True:
        start = window0 + window * CLOCK_PERIOD
        if start > stop:
            break
        events.append((start, levels(window, False, **state)))
        middle = start + CLOCK_PERIOD / 2
        if middle <= stop:
            events.append((middle, levels(window, True, **state)))
        window += 1
    return events


def sources(events, vdd="{vdd}"):
    """One PWL voltage source a request, ramping RAMP after REQUEST_DELAY at each change."""
    lines = []
    for name in REQUESTS:
        level = events[0][1][name]
        points = [f"0 {vdd if level else 0}"]
        for time, state in events[1:]:
            if state[name] == level:
                continue
            begin = time + REQUEST_DELAY
            points.append(f"{begin * 1e9:.3f}n {vdd if level else 0}")
            points.append(f"{(begin + RAMP) * 1e9:.3f}n {vdd if state[name] else 0}")
            level = state[name]
        lines.append(f"V{name} {name} 0 PWL(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"
