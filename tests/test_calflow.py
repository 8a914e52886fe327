"""Flow report reader tests."""
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "calflow"
STAGES = pathlib.PurePath("sky130hd", "band_cal", "base")

sys.path.insert(0, str(ROOT / "benches"))
import calflow  # noqa: E402


def routed_run(folder, corner_text=None, finish=None, route=None):
    # lay out the excerpts as the stock flow lays out its folders
    results = folder / "results" / STAGES
    reports = folder / "reports" / STAGES
    logs = folder / "logs" / STAGES
    for path in (results, reports, logs):
        path.mkdir(parents=True)
    (results / "6_final.odb").write_text("routed design stand-in\n")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    if corner_text is None:
        corner_text = (CASES / "corner_slack.rpt").read_text()
    (reports / "6_corner_slack.rpt").write_text(corner_text)
    finish_metrics = json.loads((CASES / "finish_metrics.json").read_text())
    finish_metrics.update(finish or {})
    (logs / "6_report.json").write_text(json.dumps(finish_metrics))
    route_metrics = json.loads((CASES / "route_metrics.json").read_text())
    route_metrics.update(route or {})
    (logs / "5_2_route.json").write_text(json.dumps(route_metrics))
    return folder


def run_reader(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "calflow.py"), "--read",
                             str(folder)], capture_output=True, text=True, env=environment,
                            cwd=ROOT, timeout=60)
    sys.stderr.write(result.stderr)
    return result


# known answer

def test_known_report(tmp_path):
    print("reading the routed excerpt")
    result = run_reader(routed_run(tmp_path))
    assert result.returncode == 0
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"calflow printed {line!r}"
        figures[name] = float(value)
    assert figures == {"setup_slack_ns": pytest.approx(-0.25, abs=1e-6),
                       "hold_slack_ns": pytest.approx(0.0625, abs=1e-6),
                       "violations": 5}


def test_drc_entries_counted():
    print("counting the router's DRC excerpt")
    assert calflow.drc_count(CASES / "route_drc.rpt") == 3


def test_empty_drc_report(tmp_path):
    print("reading a clean routing")
    folder = routed_run(tmp_path, route={"detailedroute__route__drc_errors": 0,
                                         "detailedroute__antenna__violating__nets": 0})
    (folder / "reports" / STAGES / "5_route_drc.rpt").write_text("")
    assert calflow.read_figures(folder)["violations"] == 0


# worst corner in both orders

@pytest.mark.parametrize("first", ["slow", "fast"])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner(tmp_path, first, worse):
    print(f"{first} corner first, {worse} corner worse")
    better = "fast" if worse == "slow" else "slow"
    lines = {worse: f"{worse} setup 0.4000 hold 0.0500",
             better: f"{better} setup 2.0000 hold 0.9000"}
    second = "fast" if first == "slow" else "slow"
    text = f"{lines[first]}\n{lines[second]}\n"
    folder = routed_run(tmp_path, text, finish={"finish__timing__setup__ws": 0.4,
                                                 "finish__timing__hold__ws": 0.05})
    figures = calflow.read_figures(folder)
    assert figures["setup_slack_ns"] == pytest.approx(0.4, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.05, abs=1e-6)


def test_setup_and_hold_from_different_corners(tmp_path):
    print("setup worst at slow, hold worst at fast")
    figures = calflow.read_figures(routed_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.0625, abs=1e-6)


# missing or garbled reports

def remove(folder, *parts):
    (folder.joinpath(*parts)).unlink()


@pytest.mark.parametrize("part", [
    ("results", STAGES, "6_final.odb"),
    ("reports", STAGES, "6_corner_slack.rpt"),
    ("reports", STAGES, "5_route_drc.rpt"),
    ("logs", STAGES, "6_report.json"),
    ("logs", STAGES, "5_2_route.json"),
])
def test_missing_file(tmp_path, part):
    print(f"without {part[-1]}")
    folder = routed_run(tmp_path)
    remove(folder, *part)
    result = run_reader(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    "slow setup -0.2500 hold 0.3125\n",
    "fast setup 4.7500 hold 0.0625\n",
    "slow setup -0.2500 hold 0.3125\nfast setup 4.75O0 hold 0.0625\n",
    "slow setup -0.2500 hold 0.3125\nfast setup hold 0.0625\n",
    "slow setup -0.2500 hold 0.3125\nnokit setup 4.7500 hold 0.0625\n",
    "slow setup -0.2500 hold 0.3125\nslow setup -0.2500 hold 0.3125\n",
    "slow setup -0.2500 hold 0.3125\nfast setup 1000000015047466219876688855040.0000 hold 0.0625\n",
    "",
])
def test_garbled_corner_report(tmp_path, text):
    print(f"corner report {text!r}")
    result = run_reader(routed_run(tmp_path, text))
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_drc_report(tmp_path):
    print("DRC report with an unknown line")
    folder = routed_run(tmp_path)
    path = folder / "reports" / STAGES / "5_route_drc.rpt"
    path.write_text(path.read_text() + "[ERROR DRT-0000] report cut short\n")
    result = run_reader(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("finish, route", [
    ({"finish__timing__setup__ws": -0.5}, {}),
    ({"finish__timing__hold__ws": 0.3125}, {}),
    ({}, {"detailedroute__route__drc_errors": 6}),
    ({"finish__timing__setup__ws": "n/a"}, {}),
    ({}, {"detailedroute__antenna__violating__nets": -1}),
    ({"finish__flow__errors__count": 1}, {}),
])
def test_disagreeing_metrics(tmp_path, finish, route):
    print(f"metrics changed by {finish} {route}")
    result = run_reader(routed_run(tmp_path, finish=finish, route=route))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_metric(tmp_path):
    print("route metrics without the antenna count")
    folder = routed_run(tmp_path)
    path = folder / "logs" / STAGES / "5_2_route.json"
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__antenna__violating__nets"]
    path.write_text(json.dumps(metrics))
    result = run_reader(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_metrics(tmp_path):
    print("final metrics cut short")
    folder = routed_run(tmp_path)
    path = folder / "logs" / STAGES / "6_report.json"
    path.write_text(path.read_text()[:40])
    result = run_reader(folder)
    assert result.returncode != 0
    assert result.stdout == ""


# flow failure

def test_failed_flow(tmp_path, monkeypatch, capsys):
    print("a flow that stops")
    script = tmp_path / "stopping_flow.sh"
    script.write_text("echo \"$0 1_synth synth_odb\"\nexit 3\n")
    monkeypatch.setattr(calflow, "FLOW_SCRIPT", script)
    capsys.readouterr()
    status = calflow.main([str(tmp_path / "run")])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_flow_without_reports(tmp_path, monkeypatch, capsys):
    print("a flow that ends without reports")
    script = tmp_path / "empty_flow.sh"
    script.write_text("exit 0\n")
    monkeypatch.setattr(calflow, "FLOW_SCRIPT", script)
    capsys.readouterr()
    status = calflow.main([str(tmp_path / "run")])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_untimed_corner(tmp_path):
    print("a corner with no timed path")
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("slow setup 1.0000 hold 1000000015047466219876688855040.0000\n"
                    "fast setup 2.0000 hold 0.5000\n")
    with pytest.raises(calflow.FlowError, match="no timed path"):
        calflow.corner_slacks(path)
