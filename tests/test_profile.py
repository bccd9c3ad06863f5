"""Tests of the rusage reader of the profile bench"""

import pytest

from rapsic.profile import edge_histogram, parse_rusage, slice_profile

REPORT = """Total iterations = {total}
Transient iterations = {iterations}
Circuit Equations = 2130
Transient timepoints = {points}
Accepted timepoints = {points}
Rejected timepoints = {rejected}
Total analysis time (seconds) = {analysis}
Transient analysis time = {analysis}
Transient load time = {load}
Transient sync time = 0
Transient factor time = {factor}
Transient solve time = {solve}
Transient trunc time = 0.5
"""


def report(points, rejected, iterations, analysis, load, factor, solve):
    return REPORT.format(total=iterations + 20, iterations=iterations, points=points, rejected=rejected,
                         analysis=analysis, load=load, factor=factor, solve=solve)


def two_reports():
    return ("rusage at window 0\n" + report(500, 40, 2000, 10.0, 7.0, 1.5, 0.5)
            + "Note: resumed\nrusage at the end\n" + report(4500, 540, 18800, 70.0, 49.0, 11.7, 3.5))


def test_slice_between_two_reports():
    before, after = parse_rusage(two_reports())
    figures = slice_profile(before, after, 200e-6)
    assert figures["timepoints"] == 4000
    assert figures["rejected"] == 500
    assert figures["points_per_us"] == pytest.approx(20.0)
    assert figures["iterations_per_point"] == pytest.approx(4.2)
    assert figures["cpu_s"] == pytest.approx(60.0)
    assert figures["cpu_s_per_ms"] == pytest.approx(300.0)
    assert figures["device_share"] == pytest.approx(0.70)
    assert figures["matrix_share"] == pytest.approx(0.22)
    assert figures["other_share"] == pytest.approx(0.08)


def test_reports_in_the_wrong_order_fail():
    before, after = parse_rusage(two_reports())
    with pytest.raises(ValueError):
        slice_profile(after, before, 200e-6)


def test_missing_line_fails():
    text = two_reports().replace("Transient factor time = 11.7\n", "")
    with pytest.raises(ValueError, match="factor"):
        parse_rusage(text)


def test_garbled_line_fails():
    text = two_reports().replace("Rejected timepoints = 540", "Rejected timepoints = 5x0")
    with pytest.raises(ValueError, match="Rejected"):
        parse_rusage(text)


def test_log_without_report_fails():
    with pytest.raises(ValueError):
        parse_rusage("Note: simulation interrupted\n")


def test_parts_beyond_the_analysis_time_fail():
    before = parse_rusage(report(0, 0, 0, 0.0, 0.0, 0.0, 0.0))[0]
    after = parse_rusage(report(100, 0, 400, 1.0, 0.9, 0.2, 0.1))[0]
    with pytest.raises(ValueError):
        slice_profile(before, after, 10e-6)


def test_edge_histogram_counts_by_distance_from_the_edge():
    # edges at 7 us plus multiples of 5 us; points 5 ns, 50 ns, 500 ns and 2 us after edges
    times = [27e-6 + 5e-9, 32e-6 + 50e-9, 32e-6 + 55e-9, 37e-6 + 500e-9, 42e-6 + 2e-6, 100e-6]
    histogram = edge_histogram(times, 7e-6, 5e-6, 27e-6, 47e-6)
    assert [count for _, _, count in histogram] == [1, 2, 1, 1]


def test_edge_histogram_of_an_empty_slice_fails():
    with pytest.raises(ValueError):
        edge_histogram([1e-6, 2e-6], 7e-6, 5e-6, 27e-6, 47e-6)
