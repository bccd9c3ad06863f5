"""Tests of the swept response and the plots' readers"""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from rapsic.response import (alias_frequency, check_group, group_edges, group_gains, group_record, group_stimulus,
                             response_db)

ROOT = Path(__file__).resolve().parents[1]
RATE = 50e3
VDD = 1.8


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("response_bench", ROOT / "benches" / "response.py")
plot_response = load("plot_response", ROOT / "scripts" / "plot_response.py")
plot_spectrum = load("plot_spectrum", ROOT / "scripts" / "plot_spectrum.py")


def test_aliases_fold_into_the_output_band():
    assert alias_frequency(48e3) == pytest.approx(2e3)
    assert alias_frequency(52e3) == pytest.approx(2e3)
    assert alias_frequency(92e3) == pytest.approx(8e3)
    assert alias_frequency(1e3) == pytest.approx(1e3)
    with pytest.raises(ValueError):
        alias_frequency(-1e3)


def test_the_bench_groups_pass_their_own_check():
    for groups in bench.RUNS.values():
        for tones, record in groups:
            check_group([freq for freq, _ in tones], record)
            assert sum(amplitude for _, amplitude in tones) <= 0.1 + 1e-12


@pytest.mark.parametrize("freqs, record, reason", [
    ([48e3, 52e3], 0.5e-3, "share the alias"),
    ([1e3, 2e3], 1e-3, "harmonic 2 of 1"),
    ([1e3, 3e3], 1e-3, "harmonic 3 of 1"),
    ([1e3, 24e3], 1e-3, "even/odd image"),
    ([1e3, 50e3], 1e-3, "phase is lost"),
    ([1e3, 75e3], 1e-3, "phase is lost"),
    ([1e3, 1.5e3], 1e-3, "whole number of periods"),
    ([2e3, 5e3], 0.5e-3, "whole number of periods"),
    ([2e3], 0.51e-3, "whole number of at least 8"),
])
def test_groups_that_cannot_be_told_apart_are_refused(freqs, record, reason):
    with pytest.raises(ValueError, match=reason):
        check_group(freqs, record)
    with pytest.raises(ValueError, match=reason):
        check_group(list(reversed(freqs)), record)


def test_group_intervals_follow_each_other():
    groups = bench.RUNS["low"]
    edges = group_edges(groups, 100e-6)
    assert edges[0] == pytest.approx((100e-6, 160e-6, 1160e-6))
    assert edges[1] == pytest.approx((1160e-6, 1220e-6, 1720e-6))
    stimulus = group_stimulus(groups, 100e-6)
    assert len(stimulus) == sum(len(tones) for tones, _ in groups)
    first = [tone for tone in stimulus if tone[2] == pytest.approx(100e-6)]
    assert len(first) == len(groups[0][0]) and all(tone[3] == pytest.approx(1160e-6) for tone in first)
    assert any(tone[:2] == (0.03, 70e3) and tone[2:] == pytest.approx((1160e-6, 1720e-6)) for tone in stimulus)


def held_samples(tones, gains, count, start=172e-6):
    times = start + np.arange(count) / RATE
    sign = (-1.0) ** np.arange(count)
    values = 0.002 + 0.0003 * sign
    for (freq, amplitude), gain in zip(tones, gains):
        values = values + amplitude * gain * np.sin(2 * np.pi * freq * times + 0.4) * (1 + 2e-4 * sign)
    return times, values


def test_group_gains_read_each_tone_in_both_orders():
    tones = [(48e3, 0.04), (40e3, 0.02), (68e3, 0.02), (92e3, 0.02)]
    for gains in ((0.01, 0.3, 0.4, 0.2), (0.4, 0.2, 0.01, 0.3)):
        times, values = held_samples(tones, gains, 25)
        found = group_gains(times, values, tones, 0.5e-3)
        for (freq, _), gain in zip(tones, gains):
            assert found[freq] == pytest.approx(gain, rel=1e-3)


def test_group_record_takes_exactly_one_record():
    times, values = held_samples([(1e3, 0.1)], [4.0], 60, start=100e-6)
    chosen, _ = group_record(times, values, 172e-6, 1e-3)
    assert chosen.size == 50 and chosen[0] >= 172e-6
    with pytest.raises(ValueError):
        group_record(times, values, 400e-6, 1e-3)
    with pytest.raises(ValueError):
        group_gains(times[:40], values[:40], [(1e3, 0.1)], 1e-3)


def test_response_against_the_reference():
    gains = {1e3: 4.0, 48e3: 4.0 * 10 ** (-52 / 20), 10e3: 8.0}
    response = response_db(gains)
    assert response[48e3] == pytest.approx(-52.0)
    assert response[10e3] == pytest.approx(6.02, abs=0.01)
    assert response[1e3] == 0
    with pytest.raises(ValueError):
        response_db({48e3: 0.01})
    with pytest.raises(ValueError):
        response_db({1e3: 4.0, 48e3: 0.0})


def write_run(folder, source, gains, revision="abc1234"):
    folder.mkdir(parents=True, exist_ok=True)
    record = {"source": source, "revision": revision, "gains": {f"{freq:.0f}": gain for freq, gain in gains.items()}}
    (folder / "response.json").write_text(json.dumps(record))
    return folder


def test_response_runs_are_collected(tmp_path):
    low = write_run(tmp_path / "low", "transistors", {1e3: 4.0, 5e3: 3.9})
    high = write_run(tmp_path / "high", "transistors", {48e3: 0.01})
    model = write_run(tmp_path / "model", "model", {1e3: 4.1, 5e3: 4.0, 48e3: 0.011})
    gains, revision = plot_response.collect([low, high, model])
    assert gains["transistors"] == {1e3: 4.0, 5e3: 3.9, 48e3: 0.01}
    assert revision == "abc1234"


def test_response_runs_that_do_not_fit_fail(tmp_path):
    low = write_run(tmp_path / "low", "transistors", {1e3: 4.0, 48e3: 0.01})
    short_model = write_run(tmp_path / "model", "model", {1e3: 4.1})
    other = write_run(tmp_path / "other", "model", {1e3: 4.1, 48e3: 0.01}, revision="def5678")
    for folders in ([low, short_model], [low, other], [low, low, other]):
        with pytest.raises(SystemExit):
            plot_response.collect(folders)


def test_missing_or_garbled_response_files_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plot_response.read_run(tmp_path / "nothing")
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    for text in ("{not json", '{"source": "model", "revision": "x", "gains": {"1000": "four"}}',
                 '{"source": "model", "revision": "x", "gains": {"1000": -4.0}}', '{"gains": {"1000": 4.0}}'):
        (garbled / "response.json").write_text(text)
        with pytest.raises(SystemExit):
            plot_response.read_run(garbled)


def channel_file(path, tone, window0=12e-6, stop=1500e-6):
    """A wrdata file of a channel whose SAR gates read the differential output `tone(t)`."""
    time = np.arange(0, stop, 0.1e-6)
    phase = (time - window0 - 15e-6) % 20e-6
    valid = np.where((time >= window0 + 15e-6) & (phase < 10e-6), VDD, 0.0)
    gate_phase = (time - window0 - 16e-6) % 20e-6
    gate = np.where((time >= window0 + 16e-6) & (gate_phase < 2e-6), VDD, 0.0)
    difference = tone(time)
    columns = []
    for wave in (0.9 + difference / 2, 0.9 - difference / 2, gate, valid, np.full(time.size, VDD), np.zeros(time.size)):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_thd_record_reads_its_own_level(tmp_path):
    channel_file(tmp_path / "channel.txt", lambda time: 0.4 * np.sin(2 * np.pi * 1e3 * time + 0.2))
    _, values = plot_spectrum.thd_record(tmp_path, VDD)
    freqs, amplitudes = plot_spectrum.line_spectrum(values, RATE, 1e3)
    assert 20 * np.log10(amplitudes[1] / 0.4) == pytest.approx(0.0, abs=0.01)
    # the file's 0.1 us grid moves the gate edges, which leaves lines near -80 dB
    assert np.max(amplitudes[2:]) < 0.4 * 10 ** (-70 / 20)


def test_thd_record_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_spectrum.thd_record(tmp_path, VDD)
    (tmp_path / "channel.txt").write_text("0 0.9 0 0.9\n1e-6 garbled\n")
    with pytest.raises(ValueError):
        plot_spectrum.thd_record(tmp_path, VDD)


def test_run_folders_name_their_command(tmp_path):
    ci = tmp_path / "build/signoff/rapsic/spec/thd/tt"
    single = tmp_path / "build/main/spec/alias/ss_cold"
    assert plot_spectrum.run_command(ci) == "signoff run signoff/rapsic.toml (thd at tt)"
    assert plot_spectrum.run_command(single) == "signoff sim signoff/rapsic.toml alias --corner ss_cold"
    with pytest.raises(ValueError):
        plot_spectrum.run_command(tmp_path / "build/main")
