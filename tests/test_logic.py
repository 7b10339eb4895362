"""Transcript parsing and failure paths of the test-mode logic bench."""
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def transcript(name):
    return (CASES / name).read_text()


# known transcripts
def test_good_die_gives_no_failure():
    assert logic.parse_transcript(transcript("logic_good_die.log"), "good_die") == (0, 0)


def test_swapped_windows_give_two_failures():
    assert logic.parse_transcript(transcript("logic_window_swap_good_die.log"), "good_die") == (2, 0)


def test_unknown_outputs_are_counted():
    assert logic.parse_transcript(transcript("logic_reset_unknown.log"), "reset") == (1, 9)


# broken transcripts
@pytest.mark.parametrize("name", ["logic_truncated.log", "logic_garbled.log", "logic_end_disagrees.log",
                                  "logic_watchdog.log"])
def test_broken_transcript_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_transcript(transcript(name), "good_die")


def test_wrong_case_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_transcript(transcript("logic_good_die.log"), "retest")


def test_empty_transcript_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_transcript("", "good_die")


def test_stray_figure_fails():
    text = transcript("logic_good_die.log").replace("logic: ok done after", "failures = 0\nlogic: ok done after")
    with pytest.raises(logic.LogicError):
        logic.parse_transcript(text, "good_die")


# whole script on a copy of the tree
def copy_tree(tmp_path, with_model=True):
    for folder in ["rtl", "benches/logic"] + (["model"] if with_model else []):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "benches" / "logic.py", tmp_path / "benches" / "logic.py")
    return tmp_path


def run_script(root, out):
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py"), str(out)], capture_output=True,
                          text=True)


def test_missing_model_fails(tmp_path):
    root = copy_tree(tmp_path / "tree", with_model=False)
    done = run_script(root, tmp_path / "out")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "missing model/flands_model.sv" in done.stderr
    assert "failures =" not in done.stdout


def test_compile_error_fails(tmp_path):
    root = copy_tree(tmp_path / "tree")
    controller = root / "rtl" / "flands_test_ctrl.sv"
    controller.write_text(controller.read_text().replace("endmodule", ""))
    done = run_script(root, tmp_path / "out")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "does not compile" in done.stderr
    assert "failures =" not in done.stdout


def test_no_out_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py"]) != 0
