import pytest
from conftest import CASES

from namra import bist_flow, bist_run, vectors

BENCH_END = "checks = 9\nfailed_checks = 2\nunknown_outputs = 1\nbench end\n"


def test_bench_figures():
    assert bist_run.parse_bench("engine done 1 pass 0\n" + BENCH_END) == {
        "checks": 9, "failed_checks": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("text", [
    "checks = 9\nfailed_checks = 2\nunknown_outputs = 1\n",
    "checks = 9\nunknown_outputs = 1\nbench end\n",
    "checks = 9\nfailed_checks = x\nunknown_outputs = 1\nbench end\n",
    "checks = 9\nfailed_checks = 2\nfailed_checks = 0\nunknown_outputs = 1\nbench end\n",
    "checks = 0\nfailed_checks = 0\nunknown_outputs = 0\nbench end\n",
    "",
])
def test_bench_figures_refused(text):
    with pytest.raises(ValueError):
        bist_run.parse_bench(text)


def test_pattern_words():
    words = bist_run.pattern_words(vectors.full_pattern())
    assert len(words) == 65
    assert words[0] == 1 << 25 | 0 << 21 | 0x5555 << 5
    assert words[1] == 1 << 25 | 1 << 21 | 0xAAAA << 5 | 1 << 4 | 0
    assert words[16] == 1 << 25 | 0 << 21 | 0xAAAA << 5 | 1 << 4 | 15
    assert words[32] == 1 << 25 | 15 << 21 | 0x5555 << 5 | 1 << 4 | 0
    assert words[64] == 1 << 4 | 15


def test_flow_slacks_from_report():
    report = (CASES / "bist_finish_negative.rpt").read_text()
    assert bist_flow.setup_slack(report) == pytest.approx(-2.73)
    assert bist_flow.hold_slack(report) == pytest.approx(0.10)


def test_flow_slacks_refused():
    report = (CASES / "bist_finish_negative.rpt").read_text()
    with pytest.raises(ValueError):
        bist_flow.setup_slack(report.replace("worst slack max", "worst slack"))
    with pytest.raises(ValueError):
        bist_flow.hold_slack(report.replace("finish report_checks -path_delay min", "finish other"))
    with pytest.raises(ValueError):
        bist_flow.hold_slack(report.replace("0.10   slack (MET)", "slack (MET)"))
    with pytest.raises(ValueError):
        bist_flow.setup_slack("")


def test_route_violations():
    log = (CASES / "bist_route_three.log").read_text()
    drc = (CASES / "bist_route_three_drc.rpt").read_text()
    assert bist_flow.route_violations(log, drc) == 3
    assert bist_flow.route_violations(log.replace("= 3.", "= 0."), "") == 0


def test_route_violations_refused():
    log = (CASES / "bist_route_three.log").read_text()
    with pytest.raises(ValueError):
        bist_flow.route_violations(log, "")
    with pytest.raises(ValueError):
        bist_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
