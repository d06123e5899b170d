import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("read_reports", ROOT / "flow" / "read_reports.py")
read_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_reports)


def case(name):
    return (CASES / name).read_text()


def test_known_reports():
    assert read_reports.route_violations(case("flow_route.json")) == 3
    assert read_reports.corner_slack(case("flow_sta_slow.txt")) == (28.907, 0.3012)
    assert read_reports.corner_slack(case("flow_sta_fast.txt")) == (29.6852, 0.1239)


def test_negative_slack_keeps_its_sign():
    assert read_reports.corner_slack("worst slack max -0.4500\nworst slack min -0.0200\n") == (-0.45, -0.02)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    texts = {"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_fast.txt")}
    figures = read_reports.summarize(case("flow_route.json"), {corner: texts[corner] for corner in order})
    assert figures == {"route_violations": 3, "setup_slack_ns": 28.907, "hold_slack_ns": 0.1239}


def test_worst_corner_with_files_swapped():
    texts = {"slow": case("flow_sta_fast.txt"), "fast": case("flow_sta_slow.txt")}
    figures = read_reports.summarize(case("flow_route.json"), texts)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (28.907, 0.1239)


@pytest.mark.parametrize("text", [case("flow_sta_garbled.txt"), "worst slack max 28.9\n", "",
                                  "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n"])
def test_garbled_timing_fails(text):
    with pytest.raises(read_reports.ReportError):
        read_reports.corner_slack(text)


@pytest.mark.parametrize("text", [case("flow_route_missing.json"), "Total violations 0\n",
                                  '{"detailedroute__route__drc_errors": "N/A"}'])
def test_garbled_route_fails(text):
    with pytest.raises(read_reports.ReportError):
        read_reports.route_violations(text)


def test_missing_corner_fails():
    with pytest.raises(read_reports.ReportError):
        read_reports.summarize(case("flow_route.json"), {"slow": case("flow_sta_slow.txt")})


def test_missing_report_fails(tmp_path):
    assert read_reports.main(["read_reports.py", str(tmp_path)]) == 1
