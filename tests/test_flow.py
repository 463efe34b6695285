import json

import pytest

from benches import flow

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:net84
\tbbox = (93.9750, 39.6250) - (94.1800, 39.8000) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_028_ net:_029_
\tbbox = (72.8600, 96.3900) - (73.0600, 96.5000) on Layer Metal2
violation type: Short
\tsrcs: net:cycle\\[2\\] net:clknet_0__002_
\tbbox = (85.3400, 80.7850) - (85.5450, 80.9600) on Layer Metal3
"""

TIMING_REPORT = """\
OpenROAD 26Q2
corner = fast
setup_slack_ns = 0.0721
hold_slack_ns = 0.1064
latch_gate_slack_ns = 0.0721
tns max 0.0000
"""

POWER_REPORT = """\
Annotated 945 pin activities.
vcd           945
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.997822e-07 7.920907e-09 2.040350e-08 3.281066e-07  48.9%
Combinational        2.878238e-08 4.428223e-08 2.420095e-08 9.726556e-08  14.5%
Clock                1.460700e-07 9.265764e-08 6.646634e-09 2.453743e-07  36.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.746345e-07 1.448608e-07 5.125110e-08 6.707464e-07 100.0%
                            70.8%        21.6%         7.6%
"""


def route_files(folder, report, counted):
    report_path = folder / "5_route_drc.rpt"
    metrics_path = folder / "5_2_route.json"
    if report is not None:
        report_path.write_text(report)
    metrics_path.write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    return report_path, metrics_path


# route violations

def test_violations_are_counted(tmp_path):
    assert flow.route_violations(*route_files(tmp_path, DRC_REPORT, 3)) == 3


def test_empty_report_of_a_clean_route_is_zero(tmp_path):
    assert flow.route_violations(*route_files(tmp_path, "", 0)) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*route_files(tmp_path, None, 0))


@pytest.mark.parametrize("garbled", [
    "Segmentation fault (core dumped)\n",
    "violation type: Metal Spacing\n\tsrcs: net:net84\n",
    DRC_REPORT[:200],
])
def test_garbled_drc_report_fails(tmp_path, garbled):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*route_files(tmp_path, garbled, 0))


def test_report_and_metric_must_agree(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*route_files(tmp_path, "", 2))


def test_metrics_without_the_count_fail(tmp_path):
    report, metrics = route_files(tmp_path, "", 0)
    metrics.write_text("{}")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics)


def test_missing_metrics_fail(tmp_path):
    report, metrics = route_files(tmp_path, "", 0)
    metrics.unlink()
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics)


# slacks

def test_corner_slacks_are_read():
    assert flow.corner_slacks(TIMING_REPORT, "fast.rpt") == (0.0721, 0.1064)


@pytest.mark.parametrize("garbled", [
    TIMING_REPORT.replace("hold_slack_ns = 0.1064\n", ""),
    TIMING_REPORT.replace("0.0721\nhold", "INF\nhold"),
    TIMING_REPORT.replace("= 0.1064", "= 0.10.64"),
    TIMING_REPORT + "setup_slack_ns = 3.0\n",
    "",
])
def test_garbled_timing_report_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(garbled, "fast.rpt")


def test_negative_slack_is_kept():
    text = TIMING_REPORT.replace("0.0721\nhold", "-0.2500\nhold")
    assert flow.corner_slacks(text, "fast.rpt") == (-0.25, 0.1064)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_the_least_of_either_corner(order):
    slacks = {"slow": (0.4398, 0.3144), "fast": (0.0721, 0.5)}
    in_order = {corner: slacks[corner] for corner in order}
    assert flow.worst_slacks(in_order) == (0.0721, 0.3144)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# power

def test_power_total_is_read():
    assert flow.total_power_w(POWER_REPORT, "power.rpt") == pytest.approx(6.707464e-07)


def test_power_leakage_is_read():
    total, leakage = flow.power_parts_w(POWER_REPORT, "power.rpt")
    assert total == pytest.approx(6.707464e-07)
    assert leakage == pytest.approx(5.125110e-08)


@pytest.mark.parametrize("garbled", [
    POWER_REPORT.replace("unannotated     0", "unannotated    12"),
    POWER_REPORT.replace("5.125110e-08 6.707464e-07", "5.125110e-09 6.707464e-07"),
    POWER_REPORT.replace("vcd           945\n", ""),
    POWER_REPORT.replace("6.707464e-07", "6.707464e-0x"),
    POWER_REPORT.replace("Total   ", "Summe   "),
    POWER_REPORT + POWER_REPORT.splitlines()[-2] + "\n",
    "",
])
def test_garbled_power_report_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.total_power_w(garbled, "power.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "power.rpt")
