# ==============================================================================
# test_flow.py  Reading of the OpenROAD flow's reports
# ==============================================================================

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

SPEC = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------

def test_every_section_read():
    slacks = figures.corner_slack(case("flow_slack_slow_worse.txt"))
    assert slacks == {("slow", "setup"): 4.8312, ("slow", "hold"): 0.0815,
                      ("fast", "setup"): 5.6351, ("fast", "hold"): 0.1662}


def test_slow_corner_worse():
    slacks = figures.corner_slack(case("flow_slack_slow_worse.txt"))
    assert figures.worst_slack(slacks) == (4.8312, 0.0815)


def test_fast_corner_worse():
    slacks = figures.corner_slack(case("flow_slack_fast_worse.txt"))
    assert figures.worst_slack(slacks) == (3.9021, 0.0237)


def test_negative_slack_stays_negative():
    slacks = figures.corner_slack(case("flow_slack_negative.txt"))
    assert figures.worst_slack(slacks) == (-0.3120, -0.0450)


@pytest.mark.parametrize("name", [
    "flow_slack_no_fast.txt",
    "flow_slack_no_paths.txt",
    "flow_slack_garbled.txt",
])
def test_unreadable_slack(name):
    with pytest.raises(figures.CannotJudge):
        figures.worst_slack(figures.corner_slack(case(name)))


@pytest.mark.parametrize("old, new", [
    ("clk                                      0.4022", "clk                                      INF"),
    ("clk                                      0.4022", "clk                                      0,4022"),
    ("== corner slow hold", "== corner slow setup"),
    ("== corner slow hold", "== corner slow recovery"),
    ("== corner slow hold", "== corner slow"),
])
def test_damaged_slack_report(old, new):
    text = case("flow_slack_fast_worse.txt")
    assert text.count(old) == 1
    with pytest.raises(figures.CannotJudge):
        figures.worst_slack(figures.corner_slack(text.replace(old, new)))


def test_empty_slack_report():
    with pytest.raises(figures.CannotJudge):
        figures.worst_slack(figures.corner_slack(""))


# ------------------------------------------------------------------------------
# Derate and route violations
# ------------------------------------------------------------------------------

def test_derate_found():
    figures.check_derate(case("flow_final_sdc.txt"))


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500\n", ""),
    ("-late 1.0500", "-late 1.0250"),
    ("-early 0.9500", "-early 1.0500"),
    ("-late 1.0500\n", "-late 1.0500\nset_timing_derate -late 1.0500\n"),
])
def test_derate_wrong(old, new):
    text = case("flow_final_sdc.txt")
    assert old in text
    with pytest.raises(figures.CannotJudge):
        figures.check_derate(text.replace(old, new))


def test_route_violations_counted():
    assert figures.route_violations(case("flow_route_metrics.txt"), case("flow_route_drc.txt")) == 2


def test_clean_route():
    assert figures.route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 0}', "drc"),
    ('{"detailedroute__route__drc_errors": 3}', "drc"),
    ('{"detailedroute__route__drc_errors": -2}', ""),
    ('{"detailedroute__route__drc_errors": 2.0}', "drc"),
    ('{"detailedroute__route__drc_errors": "2"}', "drc"),
    ('{"detailedroute__route__drc_errors": null}', ""),
    ('{"detailedroute__route__wirelength": 3120}', ""),
    ('{"detailedroute__route__drc_errors": 2', "drc"),
    ("", ""),
])
def test_route_unreadable(metrics, report):
    drc = case("flow_route_drc.txt") if report == "drc" else report
    with pytest.raises(figures.CannotJudge):
        figures.route_violations(metrics, drc)


# ------------------------------------------------------------------------------
# A whole work folder
# ------------------------------------------------------------------------------

def work_folder(root, slack="flow_slack_fast_worse.txt"):
    """A work folder laid out as the flow leaves it, from the cases."""
    files = {
        "reports": {"6_corner_slack.rpt": case(slack), "5_route_drc.rpt": ""},
        "logs": {"5_2_route.json": '{"detailedroute__route__drc_errors": 0}'},
        "results": {"6_final.sdc": case("flow_final_sdc.txt")},
    }
    for folder, contents in files.items():
        place = root / folder / figures.STAGE
        place.mkdir(parents=True)
        for name, text in contents.items():
            (place / name).write_text(text)
    return root


def test_three_lines_printed(tmp_path, capsys):
    assert figures.main([str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.9021", "hold_slack_ns = 0.0237", "route_violations = 0"]


def test_negative_slack_printed(tmp_path, capsys):
    assert figures.main([str(work_folder(tmp_path, "flow_slack_negative.txt"))]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["setup_slack_ns = -0.3120", "hold_slack_ns = -0.0450"]


@pytest.mark.parametrize("missing", [
    "reports/6_corner_slack.rpt",
    "reports/5_route_drc.rpt",
    "logs/5_2_route.json",
    "results/6_final.sdc",
])
def test_missing_report(tmp_path, capsys, missing):
    folder, name = missing.split("/")
    work = work_folder(tmp_path)
    (work / folder / figures.STAGE / name).unlink()
    assert figures.main([str(work)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("slack", ["flow_slack_no_fast.txt", "flow_slack_garbled.txt"])
def test_nothing_printed_on_a_bad_report(tmp_path, capsys, slack):
    assert figures.main([str(work_folder(tmp_path, slack))]) != 0
    assert capsys.readouterr().out == ""


def test_no_work_folder(tmp_path, capsys):
    assert figures.main([str(tmp_path / "absent")]) != 0
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# The script around the flow, with a stand-in for the flow's Makefile
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("recipe", ["exit 1", "true"])
def test_failed_flow_prints_nothing(tmp_path, recipe):
    stand_in = tmp_path / "orfs"
    stand_in.mkdir()
    (stand_in / "Makefile").write_text(f"all:\n\t{recipe}\n")
    environment = dict(os.environ, FLOW_HOME=str(stand_in), FLOW_WORK=str(tmp_path / "work"))
    done = subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
