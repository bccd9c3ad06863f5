"""Tests of the flow report figures"""

import json

import pytest

from rapsic.flow_reports import ReportError, corner_power, flow_figures, path_slacks, route_violations, worst_slacks


def path(corner, kind, slack, mark=None):
    mark = mark or ("VIOLATED" if slack.startswith("-") else "MET")
    return f"""Startpoint: run$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: r_rs_b (output port clocked by clk)
Path Group: clk
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
            0.491   data arrival time
---------------------------------------------------------
            0.330   data required time
           -0.491   data arrival time
---------------------------------------------------------
 {slack:>15}   slack ({mark})


"""


def corners_report(slow_setup="2997.039", fast_setup="2998.847", slow_hold="0.636", fast_hold="0.159"):
    return "".join(
        [
            path("slow", "max", "4998.134"),
            path("slow", "max", slow_setup),
            path("slow", "min", "0.654"),
            path("slow", "min", slow_hold),
            path("fast", "max", "4999.181"),
            path("fast", "max", fast_setup),
            path("fast", "min", "0.182"),
            path("fast", "min", fast_hold),
        ]
    )


def power_report(slow="1.71e-06", fast="5.24e-07"):
    text = "finish report_checks -path_delay max\nCorner: fast\nTotal paths 3\n"
    text += "==========\nfinish report_power\n----------\n"
    for corner, total in (("slow", slow), ("fast", fast)):
        text += f"""Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.25e-07   8.04e-10   7.48e-07   8.73e-07  50.9%
----------------------------------------------------------------
Total                  2.12e-07   5.09e-08   1.45e-06   {total} 100.0%
                          12.4%       3.0%      84.7%
"""
    return text


def route_metrics(drc=3, nets=2):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 26, "detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": nets})


def final_metrics():
    return json.dumps({"finish__design__instance__count__stdcell": 203, "finish__design__instance__area__stdcell": 2066.98, "finish__design__core__area": 3771.12})


def test_slacks_known_answer():
    setup, hold, worst = worst_slacks(corners_report())
    assert setup == pytest.approx(2997.039)
    assert hold == pytest.approx(0.159)
    assert worst[("slow", "hold")] == pytest.approx(0.636)
    assert worst[("fast", "setup")] == pytest.approx(2998.847)


def test_worst_corner_in_both_orders_with_a_negative_slack():
    setup, hold, _ = worst_slacks(corners_report(slow_hold="-0.120", fast_hold="0.250"))
    assert hold == pytest.approx(-0.120)
    setup, hold, _ = worst_slacks(corners_report(slow_hold="0.250", fast_hold="-0.120"))
    assert hold == pytest.approx(-0.120)
    setup, _, _ = worst_slacks(corners_report(slow_setup="-1.500", fast_setup="3.000"))
    assert setup == pytest.approx(-1.5)
    setup, _, _ = worst_slacks(corners_report(slow_setup="3.000", fast_setup="-1.500"))
    assert setup == pytest.approx(-1.5)


def test_worst_path_group_in_both_orders():
    groups = [path("fast", "min", "0.700"), path("fast", "min", "-0.050")]
    rest = path("slow", "max", "5.000") + path("slow", "min", "0.400") + path("fast", "max", "6.000")
    for order in (groups, groups[::-1]):
        _, hold, worst = worst_slacks(rest + "".join(order))
        assert hold == pytest.approx(-0.050)
        assert worst[("fast", "hold")] == pytest.approx(-0.050)


def test_setup_and_hold_are_not_swapped():
    text = path("slow", "max", "5.000") + path("slow", "min", "0.400") + path("fast", "max", "6.000") + path("fast", "min", "0.300")
    setup, hold, _ = worst_slacks(text)
    assert (setup, hold) == (pytest.approx(5.0), pytest.approx(0.3))


def test_violation_printed_as_zero_stays_negative():
    (_, _, value), = path_slacks(path("fast", "min", "-0.000", "VIOLATED"))
    assert value < 0


def test_missing_corner_fails():
    text = path("slow", "max", "1.000") + path("slow", "min", "0.100") + path("fast", "max", "1.000")
    with pytest.raises(ReportError, match="hold at fast"):
        worst_slacks(text)


def test_garbled_paths_fail():
    with pytest.raises(ReportError):
        worst_slacks("")
    with pytest.raises(ReportError):
        worst_slacks(corners_report().replace("slack (MET)", "slack", 1))
    with pytest.raises(ReportError):
        worst_slacks(corners_report().replace("Corner: fast", "Corner: nokit"))
    with pytest.raises(ReportError, match="marked"):
        path_slacks(path("slow", "max", "2.000", "VIOLATED"))


def test_power_per_corner():
    power = corner_power(power_report())
    assert power == {"slow": pytest.approx(1.71e-6), "fast": pytest.approx(5.24e-7)}


def test_power_missing_or_garbled_fails():
    with pytest.raises(ReportError):
        corner_power(power_report().replace("Corner: fast\nGroup", "Group"))
    with pytest.raises(ReportError):
        corner_power(power_report(fast="n/a"))
    with pytest.raises(ReportError):
        corner_power("finish report_checks\n")


def test_violations_add_drc_and_antenna():
    assert route_violations(route_metrics(3, 2)) == 5
    assert route_violations(route_metrics(0, 0)) == 0


def test_violations_missing_or_garbled_fail():
    with pytest.raises(ReportError):
        route_violations(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(ReportError):
        route_violations(route_metrics(drc="none"))
    with pytest.raises(ReportError):
        route_violations(route_metrics(drc=-1))
    with pytest.raises(ReportError):
        route_violations('{"detailedroute__route__drc_errors": 0,')


def write_run(folder, skip=None):
    tail = "sky130hd/rapsic_logic/base"
    files = {
        f"reports/{tail}/6_corners.rpt": corners_report(slow_hold="0.080"),
        f"reports/{tail}/6_finish.rpt": power_report(),
        f"logs/{tail}/6_report.json": final_metrics(),
        f"logs/{tail}/5_2_route.json": route_metrics(1, 0),
    }
    for name, text in files.items():
        if name.endswith(skip or "none"):
            continue
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    figures = flow_figures(tmp_path)
    assert figures["violations"] == 1
    assert figures["setup_slack_ns"] == pytest.approx(2997.039)
    assert figures["hold_slack_ns"] == pytest.approx(0.080)
    assert figures["cell_count"] == 203
    assert figures["cell_area_um2"] == pytest.approx(2066.98)
    assert figures["core_area_um2"] == pytest.approx(3771.12)
    assert figures["power_uw"] == pytest.approx(1.71)


@pytest.mark.parametrize("report", ["6_corners.rpt", "6_finish.rpt", "6_report.json", "5_2_route.json"])
def test_missing_report_fails(tmp_path, report):
    write_run(tmp_path, skip=report)
    with pytest.raises(ReportError, match="missing report"):
        flow_figures(tmp_path)
