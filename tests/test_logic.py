"""Transcript parsing, word checks and failure paths of the logic bench."""
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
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
    assert logic.parse_transcript(transcript("logic_good_die.log"), "good_die") == (0, 0, {})


def test_swapped_windows_give_two_failures():
    assert logic.parse_transcript(transcript("logic_window_swap_good_die.log"), "good_die") == (2, 0, {})


def test_unknown_outputs_are_counted():
    assert logic.parse_transcript(transcript("logic_reset_unknown.log"), "reset") == (1, 9, {})


def test_decimator_words_are_read():
    failures, unknowns, words = logic.parse_transcript(transcript("logic_decimator_hold.log"), "hold")
    print(f"hold: {len(words)} words")
    assert (failures, unknowns) == (0, 0)
    assert sorted(words) == [512, 640, 768, 896, 1024, 1877, 2005, 2133, 2261, 2389]
    assert words[512] == -5076160
    assert words[2389] == -6508584


# broken transcripts
@pytest.mark.parametrize("name", ["logic_truncated.log", "logic_garbled.log", "logic_end_disagrees.log",
                                  "logic_watchdog.log"])
def test_broken_transcript_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_transcript(transcript(name), "good_die")


@pytest.mark.parametrize("name", ["logic_decimator_garbled.log", "logic_decimator_truncated.log",
                                  "logic_decimator_duplicate_word.log", "logic_decimator_wide_word.log"])
def test_broken_decimator_transcript_fails(name):
    print(f"transcript: {name} must fail")
    with pytest.raises(logic.LogicError):
        logic.parse_transcript(transcript(name), "hold")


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


# word checks against the reference
def stream_case(ratio=64, words=6):
    osr = {value: key for key, value in logic.decimator.RATIOS.items()}[ratio]
    count = 1 + (3 + words) * ratio
    douts = np.random.default_rng(5).integers(0, 2, count)
    case = {"name": "stream", "douts": douts, "osrs": np.full(count, osr), "tests": np.zeros(count, dtype=np.int64)}
    expected = logic.decimator.reference(douts, case["osrs"], case["tests"])
    return case, (douts, case["osrs"], case["tests"]), expected


def test_right_words_give_no_failure():
    case, record, expected = stream_case()
    assert logic.check_words(case, dict(expected), record) == (0, 7)


def test_wrong_missing_and_extra_words_fail():
    case, record, expected = stream_case()
    words = dict(expected)
    words[256] += 1
    del words[320]
    words[385] = 0
    failures, checks = logic.check_words(case, words, record)
    print(f"one wrong, one missing, one extra: {failures} failures of {checks} checks")
    assert (failures, checks) == (3, 8)


def test_word_in_the_fill_fails_twice():
    case, record, expected = stream_case()
    words = dict(expected)
    words[192] = expected[256]
    assert logic.check_words(case, words, record) == (2, 8)


def test_full_scale_words_are_checked():
    count = 1 + 8 * 64
    case = {"name": "ones", "douts": np.ones(count, dtype=np.int64), "osrs": np.zeros(count, dtype=np.int64),
            "tests": np.zeros(count, dtype=np.int64), "constants": [(0, count, 2 ** 23 - 1, 5)]}
    record = (case["douts"], case["osrs"], case["tests"])
    expected = logic.decimator.reference(*record)
    assert logic.check_words(case, dict(expected), record) == (0, 7)
    case["constants"] = [(0, count, 2 ** 23 - 1, 6)]
    assert logic.check_words(case, dict(expected), record) == (1, 7)


def test_no_word_to_compare_fails():
    case, record, expected = stream_case(words=0)
    with pytest.raises(logic.LogicError):
        logic.check_words(case, {}, record)


def test_cases_expect_words_and_full_scale():
    cases = logic.decimator_cases()
    print(f"{len(cases)} decimator cases: {[case['name'] for case in cases]}")
    assert len({case["name"] for case in cases}) == len(cases) == 12
    for case in cases:
        assert case["osrs"].size == case["tests"].size
        if case.get("douts") is None:
            continue
        expected = logic.decimator.reference(case["douts"], case["osrs"], case["tests"])
        assert len(expected) >= 10
        for start, stop, value, count in case.get("constants", []):
            assert [expected[edge] for edge in sorted(expected) if start <= edge < stop] == [value] * count


# decimator bench on the RTL
def test_decimator_bench_takes_a_stream(tmp_path):
    image = logic.compile_bench(tmp_path, "decimator_tb", [logic.CONTROLLER, logic.DECIMATOR, logic.DIGITAL,
                                                           logic.MODEL, logic.DECIMATOR_BENCH])
    case, _, expected = stream_case()
    assert logic.run_decimator_case(tmp_path, image, case) == (0, 0)


def test_decimator_bench_refuses_a_schedule_it_cannot_take(tmp_path):
    image = logic.compile_bench(tmp_path, "decimator_tb", [logic.CONTROLLER, logic.DECIMATOR, logic.DIGITAL,
                                                           logic.MODEL, logic.DECIMATOR_BENCH])
    case, _, _ = stream_case()
    case["osrs"][100] = 5
    with pytest.raises(logic.LogicError, match="osr unlike its schedule"):
        logic.run_decimator_case(tmp_path, image, case)
    case, _, _ = stream_case()
    schedule = tmp_path / "cut.txt"
    schedule.write_text("1 0 0\n1 0\n")
    with pytest.raises(logic.LogicError, match="without its end line"):
        logic.simulate(tmp_path, image, "cut", [f"+schedule={schedule}", f"+record={tmp_path / 'cut_record.txt'}"])


# whole script on a copy of the tree
def copy_tree(tmp_path, with_model=True):
    for folder in ["rtl", "benches/logic"] + (["model"] if with_model else []):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for script in ("logic.py", "decimator.py"):
        shutil.copy(ROOT / "benches" / script, tmp_path / "benches" / script)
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


def test_missing_decimator_fails(tmp_path):
    root = copy_tree(tmp_path / "tree")
    (root / "rtl" / "flands_decimator.sv").unlink()
    done = run_script(root, tmp_path / "out")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "missing rtl/flands_decimator.sv" in done.stderr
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
