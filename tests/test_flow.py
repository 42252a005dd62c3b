from pathlib import Path

import pytest

from flow.read_reports import ReportError, main, read_route, read_size, read_timing, worst

CASES = Path(__file__).parent / "cases"


def timing(name):
    return read_timing(CASES / f"flow_timing_{name}.log")


def test_corner_read():
    corner = timing("slow_cold")
    assert corner["setup_slack"] == pytest.approx(0.536)
    assert corner["hold_slack"] == pytest.approx(0.896)
    assert corner["clock_to_output"] == pytest.approx(1.8)
    assert corner["decision_input"] == pytest.approx(5.79)
    assert "ss_cold" in corner["decision_source"]


@pytest.mark.parametrize("slow_order", [("slow_cold", "slow_hot"), ("slow_hot", "slow_cold")])
@pytest.mark.parametrize("fast_order", [("fast_cold", "fast_hot"), ("fast_hot", "fast_cold")])
def test_worst_in_either_order(slow_order, fast_order):
    figures = worst([timing(name) for name in slow_order], [timing(name) for name in fast_order])
    assert figures["setup_slack_ns"] == pytest.approx(-0.12)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)
    # a fast corner's clock-to-output never counts
    assert figures["clock_to_output_ns"] == pytest.approx(2.181)


def test_route_counts():
    assert read_route(CASES / "flow_route.json") == (2, 1)


def test_size_leaves_out_taps():
    size = read_size(CASES / "flow_size.json")
    assert size["cells"] == 1462 - 455
    assert size["cell_area_um2"] == pytest.approx(15135.8 - 569.296)
    assert size["die_area_um2"] == pytest.approx(35815.6)


@pytest.mark.parametrize("name", ["flow_size_no_taps.json", "flow_size_cut.json", "no_such_report.json"])
def test_bad_size_fails(name):
    with pytest.raises(ReportError):
        read_size(CASES / name)


@pytest.mark.parametrize("name", ["cut", "garbled", "missing"])
def test_bad_timing_fails(name):
    with pytest.raises(ReportError):
        timing(name)


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_cut.json", "no_such_route.json"])
def test_bad_route_fails(name):
    with pytest.raises(ReportError):
        read_route(CASES / name)


def test_corners_must_share_the_decision_input():
    with pytest.raises(ReportError):
        worst([timing("slow_cold"), timing("other_input")], [timing("fast_cold")])


def test_both_kinds_of_corner_needed():
    with pytest.raises(ReportError):
        worst([timing("slow_cold")], [])


def test_printed_figures(capsys):
    arguments = ["--route", str(CASES / "flow_route.json"), "--size", str(CASES / "flow_size.json")]
    for name in ("slow_cold", "slow_hot"):
        arguments += ["--slow", str(CASES / f"flow_timing_{name}.log")]
    for name in ("fast_cold", "fast_hot"):
        arguments += ["--fast", str(CASES / f"flow_timing_{name}.log")]
    assert main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    for line in ("decision_input_ns = 5.79", "setup_slack_ns = -0.120", "hold_slack_ns = -0.031",
                 "clock_to_output_ns = 2.181", "route_violations = 3", "routed_cells = 1007",
                 "routed_cell_area_um2 = 14566.5"):
        assert line in lines


def test_missing_report_exits_nonzero():
    arguments = ["--route", str(CASES / "flow_route.json"), "--size", str(CASES / "flow_size.json"),
                 "--slow", str(CASES / "flow_timing_slow_cold.log"),
                 "--fast", str(CASES / "flow_timing_cut.log")]
    assert main(arguments) == 1


def test_missing_size_exits_nonzero():
    arguments = ["--route", str(CASES / "flow_route.json"), "--size", str(CASES / "flow_size_no_taps.json"),
                 "--slow", str(CASES / "flow_timing_slow_cold.log"),
                 "--fast", str(CASES / "flow_timing_fast_cold.log")]
    assert main(arguments) == 1
