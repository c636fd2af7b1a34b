import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import sequencer_flow as flow  # noqa: E402

FINAL = (CASES / "seq_flow_final.json").read_text()
NEGATIVE = (CASES / "seq_flow_final_negative.json").read_text()
ROUTE = (CASES / "seq_flow_route.json").read_text()
DRC = (CASES / "seq_flow_route_drc.rpt").read_text()


def metrics(tmp_path, text, name="metrics.json"):
    path = tmp_path / name
    path.write_text(text)
    return flow.read_metrics(path)


def swap_corners(text):
    return text.replace("corner:slow", "corner:other").replace("corner:fast", "corner:slow").replace(
        "corner:other", "corner:fast")


def work_tree(tmp_path, final=FINAL, route=ROUTE, drc=DRC):
    """A finished flow's folder with only the files that the bench reads."""
    work = tmp_path / "run" / "orfs"
    (work / flow.LOGS).mkdir(parents=True)
    (work / flow.REPORTS).mkdir(parents=True)
    for folder, name, text in ((flow.LOGS, "6_report.json", final), (flow.LOGS, "5_2_route.json", route),
                               (flow.REPORTS, "5_route_drc.rpt", drc)):
        if text is not None:
            (work / folder / name).write_text(text)
    return tmp_path / "run"


# SLACK

def test_worst_slack_known(tmp_path):
    final = metrics(tmp_path, FINAL)
    assert flow.worst_slack(final, "setup") == pytest.approx(12.5)
    assert flow.worst_slack(final, "hold") == pytest.approx(0.15)


def test_worst_slack_either_corner_order(tmp_path):
    final = metrics(tmp_path, swap_corners(FINAL))
    assert flow.corner_slacks(final, "setup") == {"slow": 30.25, "fast": 12.5}
    assert flow.worst_slack(final, "setup") == pytest.approx(12.5)
    assert flow.worst_slack(final, "hold") == pytest.approx(0.15)


def test_negative_slack_kept(tmp_path):
    final = metrics(tmp_path, NEGATIVE)
    assert flow.worst_slack(final, "setup") == pytest.approx(-0.35)
    assert flow.worst_slack(final, "hold") == pytest.approx(-0.02)
    final = metrics(tmp_path, swap_corners(NEGATIVE))
    assert flow.worst_slack(final, "setup") == pytest.approx(-0.35)
    assert flow.worst_slack(final, "hold") == pytest.approx(-0.02)


def test_corners_against_overall_slack(tmp_path):
    final = metrics(tmp_path, FINAL.replace('"finish__timing__setup__ws": 12.5', '"finish__timing__setup__ws": 30.25'))
    with pytest.raises(flow.FlowFailed):
        flow.worst_slack(final, "setup")


# ROUTE

def test_route_violations_known(tmp_path):
    assert flow.drc_report_count(DRC) == 2
    assert flow.route_violations(metrics(tmp_path, ROUTE), DRC) == 3


def test_clean_route():
    clean = {"detailedroute__route__drc_errors": [0], "detailedroute__antenna__violating__nets": [0, 0]}
    assert flow.route_violations(clean, "") == 0


def test_drc_report_against_metric(tmp_path):
    with pytest.raises(flow.FlowFailed):
        flow.route_violations(metrics(tmp_path, ROUTE), DRC.split("violation type: Metal")[0])


# GARBLED AND MISSING INPUT

def test_missing_file(tmp_path):
    with pytest.raises(flow.FlowFailed):
        flow.read_metrics(tmp_path / "6_report.json")


@pytest.mark.parametrize("old, new", [
    ('"finish__timing__setup__ws__corner:slow": 12.5', '"finish__timing__setup__ws__corner:slow": "12.5"'),
    ('"finish__timing__setup__ws__corner:slow": 12.5', '"finish__timing__setup__ws__corner:slow": NaN'),
    ('"finish__timing__setup__ws__corner:slow": 12.5', '"finish__timing__setup__ws__corner:slow": 12.5.1'),
    ('"finish__timing__setup__ws__corner:slow": 12.5', '"finish__timing__setup__ws__corner:slow": null'),
    ('"finish__timing__setup__ws__corner:slow": 12.5,', ''),
    ('"finish__timing__setup__ws__corner:fast": 30.25', '"finish__timing__setup__ws__corner:fast": true'),
])
def test_garbled_slack_fails(tmp_path, old, new):
    assert old in FINAL
    with pytest.raises(flow.FlowFailed):
        flow.worst_slack(metrics(tmp_path, FINAL.replace(old, new)), "setup")


def test_duplicated_figure(tmp_path):
    line = '\t"finish__timing__setup__ws__corner:slow": 12.5,\n'
    final = metrics(tmp_path, FINAL.replace(line, line + line))
    assert flow.worst_slack(final, "setup") == pytest.approx(12.5)
    final = metrics(tmp_path, FINAL.replace(line, line + line.replace("12.5", "-12.5")))
    with pytest.raises(flow.FlowFailed):
        flow.worst_slack(final, "setup")


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 2.5'),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": -2'),
    ('"detailedroute__route__drc_errors": 2,', '"detailedroute__route__drc_errors": 2,\n\t"detailedroute__route__drc_errors": 0,'),
    ('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": "1"'),
])
def test_garbled_route_fails(tmp_path, old, new):
    assert old in ROUTE
    with pytest.raises(flow.FlowFailed):
        flow.route_violations(metrics(tmp_path, ROUTE.replace(old, new)), DRC)


# WHOLE BENCH ON A FINISHED FLOW

def run_bench(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_flow.py"), str(folder), "--parse-only"],
                          capture_output=True, text=True, env=environment, timeout=60)
    lines = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
    return done.returncode, lines, done.stdout + done.stderr


def test_bench_prints_figures_once(tmp_path):
    code, lines, log = run_bench(work_tree(tmp_path, final=NEGATIVE))
    assert code == 0, log
    names = [name for name, _ in lines]
    assert len(names) == len(set(names))
    figures = dict(lines)
    assert float(figures["setup_slack_ns"]) == pytest.approx(-0.35)
    assert float(figures["hold_slack_ns"]) == pytest.approx(-0.02)
    assert figures["route_violations"] == "3"
    assert figures["cells"] == "640"


@pytest.mark.parametrize("missing", ["final", "route", "drc"])
def test_bench_fails_on_missing_report(tmp_path, missing):
    code, lines, log = run_bench(work_tree(tmp_path, **{missing: None}))
    assert code != 0
    assert lines == []
