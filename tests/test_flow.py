"""Report parsing of the flow bench."""
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def figures(text):
    return re.findall(r"^(\w+) = ", text, re.MULTILINE)


def case(name):
    return flow.read_report(CASES / name)


def test_slack_slow_worse_setup():
    print("slack: setup worst at slow and negative, hold worst at fast")
    slacks = flow.worst_slacks(case("flow_slack_slow_worse.txt"))
    assert slacks["setup"] == (pytest.approx(-0.1234), "slow")
    assert slacks["hold"] == (pytest.approx(0.0475), "fast")


def test_slack_fast_worse_setup():
    print("slack: setup worst at fast, hold worst at slow and negative, fast listed first")
    slacks = flow.worst_slacks(case("flow_slack_fast_worse.txt"))
    assert slacks["setup"] == (pytest.approx(-0.45), "fast")
    assert slacks["hold"] == (pytest.approx(-0.0712), "slow")


def test_slack_per_corner():
    print("slack: each corner's setup and hold read apart")
    text = case("flow_slack_slow_worse.txt")
    assert flow.corner_slacks(text, "max") == {"slow": pytest.approx(-0.1234), "fast": pytest.approx(2.5)}
    assert flow.corner_slacks(text, "min") == {"slow": pytest.approx(0.312), "fast": pytest.approx(0.0475)}


@pytest.mark.parametrize("name", ["flow_slack_one_corner.txt", "flow_slack_garbled.txt", "flow_slack_untimed.txt"])
def test_slack_bad_report_fails(name):
    print(f"slack: {name} must fail")
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(case(name))


def test_slack_twice_fails():
    print("slack: a corner given twice must fail")
    text = case("flow_slack_slow_worse.txt") + "worst slack slow max 1.0\n"
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(text)


def test_route_last_count():
    print("route: the count at completion, not an earlier one")
    assert flow.route_violations(case("flow_route_seven.txt")) == 7
    assert flow.route_violations(case("flow_route_clean.txt")) == 0


@pytest.mark.parametrize("name", ["flow_route_cut.txt", "flow_route_rerun_cut.txt", "flow_route_garbled.txt"])
def test_route_bad_log_fails(name):
    print(f"route: {name} must fail")
    with pytest.raises(flow.ReportError):
        flow.route_violations(case(name))


def test_design_size():
    print("size: cell count and area from the final metrics")
    assert flow.design_size(case("flow_metrics.txt")) == (806, pytest.approx(6147.15))
    with pytest.raises(flow.ReportError):
        flow.design_size(case("flow_metrics_garbled.txt"))


def test_die_area():
    print("size: die area from the final metrics, not the core's")
    assert flow.die_area(case("flow_metrics_die.txt")) == pytest.approx(34029.2)
    assert flow.design_size(case("flow_metrics_die.txt")) == (2114, pytest.approx(16275.63))


@pytest.mark.parametrize("name", ["flow_metrics.txt", "flow_metrics_garbled.txt", "flow_metrics_die_unset.txt"])
def test_die_area_bad_metrics_fail(name):
    print(f"size: {name} must fail")
    with pytest.raises(flow.ReportError):
        flow.die_area(case(name))


def test_missing_and_empty_reports_fail(tmp_path):
    print("reports: a missing or empty report must fail")
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "6_corner_slack.rpt")
    empty = tmp_path / "empty.rpt"
    empty.write_text("\n")
    with pytest.raises(flow.ReportError):
        flow.read_report(empty)


def test_failed_make_prints_no_figure(tmp_path, monkeypatch, capsys):
    print("bench: a failed make exits non-zero with no figure")
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo Running nothing\n\t@exit 3\n")
    monkeypatch.setattr(flow, "check_tools", lambda: home)
    status = flow.main(["flow.py", str(tmp_path / "run")])
    output = capsys.readouterr()
    assert status != 0
    assert not figures(output.out)
    assert "make failed" in output.err


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    print("bench: an empty FLOW_HOME exits non-zero with no figure")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    status = flow.main(["flow.py", str(tmp_path / "run")])
    output = capsys.readouterr()
    assert status != 0
    assert not figures(output.out)
    assert "FLOW_HOME" in output.err


def fake_flow(home, metrics):
    reports = "$(WORK_HOME)/reports/sky130hd/flands_digital/base"
    logs = "$(WORK_HOME)/logs/sky130hd/flands_digital/base"
    home.mkdir()
    (home / "Makefile").write_text(
        "all:\n"
        f"\t@mkdir -p {reports} {logs}\n"
        f"\t@cp {CASES}/flow_slack_slow_worse.txt {reports}/6_corner_slack.rpt\n"
        f"\t@cp {CASES}/flow_route_seven.txt {logs}/5_2_route.log\n"
        f"\t@cp {CASES}/{metrics} {logs}/6_report.json\n")
    return home


def test_finished_run_prints_figures(tmp_path, monkeypatch, capsys):
    print("bench: a finished run of flands_digital prints the worst slacks and the last violation count")
    home = fake_flow(tmp_path / "flow_home", "flow_metrics_die.txt")
    monkeypatch.setattr(flow, "check_tools", lambda: home)
    status = flow.main(["flow.py", str(tmp_path / "run")])
    output = capsys.readouterr().out
    assert status == 0
    assert figures(output) == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    assert "setup_slack_ns = -0.1234" in output
    assert "hold_slack_ns = 0.0475" in output
    assert "route_violations = 7" in output
    assert "2114 cells, 16275.6 um^2 on a die of 34029.2 um^2" in output


def test_run_without_die_area_fails(tmp_path, monkeypatch, capsys):
    print("bench: final metrics without a die area exit non-zero with no figure")
    home = fake_flow(tmp_path / "flow_home", "flow_metrics.txt")
    monkeypatch.setattr(flow, "check_tools", lambda: home)
    status = flow.main(["flow.py", str(tmp_path / "run")])
    output = capsys.readouterr()
    assert status != 0
    assert not figures(output.out)
    assert "die area" in output.err


def test_flow_make_takes_no_caller_jobs(tmp_path, monkeypatch, capsys):
    print("bench: a calling make's -j and jobserver do not reach the flow's make")
    home = fake_flow(tmp_path / "flow_home", "flow_metrics_die.txt")
    makefile = home / "Makefile"
    makefile.write_text(makefile.read_text() + "\t@echo 'caller flags [$(filter -j% --jobserver%,$(MAKEFLAGS))]' > $(WORK_HOME)/flags.txt\n")
    monkeypatch.setattr(flow, "check_tools", lambda: home)
    monkeypatch.setenv("MAKEFLAGS", "-j3 --jobserver-auth=fifo:" + str(tmp_path / "no_fifo"))
    monkeypatch.setenv("MAKELEVEL", "1")
    status = flow.main(["flow.py", str(tmp_path / "run")])
    capsys.readouterr()
    assert status == 0
    assert (tmp_path / "run" / "orfs" / "flags.txt").read_text().strip() == "caller flags []"
