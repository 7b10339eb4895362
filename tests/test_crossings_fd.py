"""Fully differential crossing and DC-range drivers."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import fd_dcrange
import run_crossings

CASES = ROOT / "tests" / "cases"
LOG = (CASES / "fd_dcrange_command.log").read_text()


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def test_configurations_share_their_corners():
    print("fd crossings: both configurations cross the same corners")
    single = load("crossings/flands_crossings.toml")["corner"]
    differential = load("crossings/flands_fd_crossings.toml")["corner"]
    assert single == differential
    names = [corner["name"] for corner in differential]
    assert set(run_crossings.CROSSINGS) | set(fd_dcrange.CORNERS) <= set(names)


def test_fd_benches_are_in_their_configuration():
    print("fd crossings: every bench the driver names is configured")
    for config, entry in run_crossings.CONFIGURATIONS.items():
        configured = {bench["name"] for bench in load(config)["bench"]}
        assert set(entry["benches"]) <= configured, config
        assert run_crossings.load_rows(entry["limits"])
    assert "fd_modulator" in {bench["name"] for bench in load(fd_dcrange.CONFIG)["bench"]}


def test_usage_known_and_garbled():
    print("fd crossings: a run's CPU time and load")
    assert run_crossings.read_usage("cpu_s = 81.4\nload = 4.21\nstarted = 2026-12-26 07:00:00\n") == (81.4, 4.21)
    with pytest.raises(ValueError):
        run_crossings.read_usage("cpu_s = 81.4\n")
    with pytest.raises(ValueError):
        run_crossings.read_usage("cpu_s = 81.4\ncpu_s = 90\nload = 1\n")


def test_figures_known_answer():
    print("fd-dcrange: figures of a bench log")
    figures = fd_dcrange.read_figures(LOG)
    assert figures["ones"] == 27 and figures["ones_ideal"] == 26 and figures["ones_model"] == 25
    assert figures["ones_gap"] == 2 and figures["cpu_s"] == 1712 and figures["cm_error_mv"] == pytest.approx(31.07)


def test_missing_duplicate_or_inconsistent_figures_fail():
    with pytest.raises(ValueError):
        fd_dcrange.read_figures(LOG.replace("ones_model = 25\n", ""))
    with pytest.raises(ValueError):
        fd_dcrange.read_figures(LOG + "ones = 28\n")
    with pytest.raises(ValueError):
        fd_dcrange.read_figures(LOG.replace("fd_modulator: ngspice used 1712 CPU-s\n", ""))
    with pytest.raises(ValueError):
        fd_dcrange.read_figures(LOG.replace("ones_gap = 2", "ones_gap = 0"))
    with pytest.raises(ValueError):
        fd_dcrange.read_figures(LOG.replace("ones = 27", "ones = 2 7"))


def test_agreement_limit_from_the_limits_file(tmp_path):
    print("fd-dcrange: the model row's limit")
    assert fd_dcrange.agreement_limit() == 4
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "fd_ones_count"\nfigure = "fd_modulator.ones_error"\nmax = 5\n')
    with pytest.raises(ValueError):
        fd_dcrange.agreement_limit(garbled)


def states(path, cycles=200, vcm=0.8, far_side="p"):
    """y1 with one side 0.1 V off vcm and 0.4 V off in cycle 50 on the far side; y2 with 0.05 V and 0.2 V in cycle 150."""
    period = fd_dcrange.PERIOD
    time = np.arange(0, fd_dcrange.RAMP + period / 2 + cycles * period + 1e-12, 10e-9)
    cycle = np.floor((time - fd_dcrange.RAMP - period / 2) / period)
    common = np.full_like(time, vcm)
    y1_far = np.where(cycle == 50, 0.4, 0.1)
    near = np.full_like(time, 0.1)
    y1p, y1n = (vcm + y1_far, vcm - near) if far_side == "p" else (vcm + near, vcm - y1_far)
    y2p = vcm + np.where(cycle == 150, 0.2, 0.05)
    y2n = vcm - np.full_like(time, 0.05)
    np.savetxt(path, np.column_stack([time, common, time, y1p, time, y1n, time, y2p, time, y2n]))
    return path


@pytest.mark.parametrize("far_side", ["p", "n"])
def test_swings_known_answer(tmp_path, far_side):
    print(f"fd-dcrange: settled swings, far side {far_side}")
    path = states(tmp_path / "states.txt", far_side=far_side)
    assert fd_dcrange.swings(path, 4, 200) == pytest.approx([0.4, 0.2, 0.5, 0.25], rel=0.01)
    assert fd_dcrange.swings(path, 100, 200) == pytest.approx([0.1, 0.2, 0.2, 0.25], rel=0.01)
    assert fd_dcrange.swings(path, 160, 200) == pytest.approx([0.1, 0.05, 0.2, 0.1], rel=0.01)


def test_swings_short_or_narrow_file_fails(tmp_path):
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.zeros((20, 4)))
    with pytest.raises(ValueError):
        fd_dcrange.swings(narrow, 4, 200)
    with pytest.raises(ValueError):
        fd_dcrange.swings(states(tmp_path / "short.txt", cycles=100), 4, 200)


def run_folder(tmp_path, log, fraction=-0.9):
    folder = tmp_path / fd_dcrange.dcrange.folder_name("ss_cold", fraction) / "spec" / "fd_modulator" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    states(folder / "states.txt", cycles=fd_dcrange.CYCLES)
    return folder


def test_collect_judges_the_model_gap(tmp_path):
    print("fd-dcrange: a run against the model's count")
    run_folder(tmp_path, LOG)
    result = fd_dcrange.collect("ss_cold", -0.9, tmp_path, 4)
    assert "failure" not in result and "missed" not in result
    assert result["y1_mv"] == pytest.approx(400, rel=0.01) and result["y1_late_mv"] == pytest.approx(100, rel=0.01)
    assert "missed" in fd_dcrange.collect("ss_cold", -0.9, tmp_path, 1)


def test_collect_wrong_ideal_or_missing_run_fails(tmp_path):
    assert "failure" in fd_dcrange.collect("ss_cold", 0.9, tmp_path, 4)
    run_folder(tmp_path, LOG, fraction=-0.5)
    assert "expected 128" in fd_dcrange.collect("ss_cold", -0.5, tmp_path, 4)["failure"]
    folder = run_folder(tmp_path, LOG)
    (folder / "states.txt").unlink()
    assert "failure" in fd_dcrange.collect("ss_cold", -0.9, tmp_path, 4)


def test_table_lists_failures():
    text = fd_dcrange.table([{"corner": "ff_hot", "input": 0.5, "failure": "no log"}])
    assert "failed: no log" in text and "+0.50" in text
