"""Comparator offset and supply decks on stand-in blocks."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_deck(folder, deck, stubs, replace=None, cells=()):
    """Runs a bench deck with the stand-ins and cells in place of those that signoff supplies."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include")]
    text = lines[0] + "\n" + (CASES / stubs).read_text()
    text += "".join((ROOT / cell).read_text() for cell in cells) + "\n".join(body) + "\n"
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (-?[0-9.eE+-]+)\s*$", log)}


@pytest.mark.parametrize("offset_mv", [3.21, -7.5])
def test_offset_known_answer(tmp_path, offset_mv):
    print(f"comparator offset: stand-in comparator with {offset_mv} mV")
    log = run_deck(tmp_path, "benches/comparator_offset.sp", "comparator_offset_stubs.spice",
                   {"stub_offset=3.21m": f"stub_offset={offset_mv}m"})
    assert log.count("offset_mv = ") == 1
    assert figures(log)["offset_mv"] == pytest.approx(offset_mv, abs=0.05)


def test_offset_outside_the_bracket_prints_nothing(tmp_path):
    print("comparator offset: 60 mV lies outside the search")
    log = run_deck(tmp_path, "benches/comparator_offset.sp", "comparator_offset_stubs.spice",
                   {"stub_offset=3.21m": "stub_offset=60m"})
    assert "offset_mv" not in figures(log)
    assert "no trip point" in log


def test_offset_undecided_comparator_prints_nothing(tmp_path):
    print("comparator offset: a comparator stuck at mid-rail")
    log = run_deck(tmp_path, "benches/comparator_offset.sp", "comparator_offset_stubs.spice",
                   {"? v(vdd) : 0": "? v(vdd)/2 : v(vdd)/2"})
    assert "offset_mv" not in figures(log)
    assert "10 bits undecided" in log


def run_supply(folder, replace=None):
    return figures(run_deck(folder, "supply/flands_supply.sp", "supply_stubs.spice", replace, ["circuits/flands_bias.spice"]))


def test_supply_known_currents(tmp_path):
    print("supply: stand-in blocks with known currents around the bias mirror")
    found = run_supply(tmp_path)
    expected = {"int1_ua": 80, "int2_ua": 30, "comparator_ua": 0.25, "clockgen_ua": 1.2, "control_ua": 0.35}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    # the bench's 10 uA and 0.1 uA into its 10 Mohm, mirrored by a half and a quarter
    assert found["ibias1_ua"] == pytest.approx(5.05, rel=0.01)
    assert found["ibias2_ua"] == pytest.approx(2.525, rel=0.01)
    assert found["bias_ua"] == pytest.approx(17.67, rel=0.01)
    assert found["total_ua"] == pytest.approx(sum(expected.values()) + 17.67, rel=0.01)
    assert found["ones"] == 16
    assert found["undecided_bits"] == 0


def test_supply_undecided_bits_counted(tmp_path):
    print("supply: dout held at mid-rail")
    found = run_supply(tmp_path, {"pulse(0 {vdd}": "pulse({vdd/2} {vdd/2}"})
    assert found["undecided_bits"] == 32


def test_missing_cell_fails(tmp_path):
    print("supply: a stand-in left out")
    with pytest.raises(AssertionError):
        run_supply(tmp_path, {".subckt flands_int2 ": ".subckt flands_int2_missing "})


def run_fd_supply(folder, replace=None):
    return figures(run_deck(folder, "supply/flands_fd_supply.sp", "fd_supply_stubs.spice", replace,
                            ["circuits/flands_fd_bias.spice"]))


def test_fd_supply_known_currents(tmp_path):
    print("fd supply: stand-in blocks with known currents around the four-output bias mirror")
    found = run_fd_supply(tmp_path)
    expected = {"int1_ua": 110, "int2_ua": 20, "chop_ua": 1.4, "comparator_ua": 0.25, "clockgen_ua": 1.6,
                "control_ua": 0.5}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    # the bench's 10 uA and 0.1 uA into its 10 Mohm, mirrored by a half, a quarter, a quarter and an eighth
    assert found["ibias1_ua"] == pytest.approx(5.05, rel=0.01)
    assert found["ibcm1_ua"] == pytest.approx(2.525, rel=0.01)
    assert found["ibias2_ua"] == pytest.approx(2.525, rel=0.01)
    assert found["ibcm2_ua"] == pytest.approx(1.2625, rel=0.01)
    assert found["bias_ua"] == pytest.approx(21.46, rel=0.01)
    assert found["total_ua"] == pytest.approx(sum(expected.values()) + 21.46, rel=0.01)
    assert found["ones"] == 16
    assert found["undecided_bits"] == 0


def test_fd_supply_undecided_bits_counted(tmp_path):
    print("fd supply: dout held at mid-rail")
    found = run_fd_supply(tmp_path, {"pulse(0 {vdd}": "pulse({vdd/2} {vdd/2}"})
    assert found["undecided_bits"] == 32


def test_fd_supply_missing_cell_fails(tmp_path):
    print("fd supply: a stand-in left out")
    with pytest.raises(AssertionError):
        run_fd_supply(tmp_path, {".subckt flands_fd_chop ": ".subckt flands_fd_chop_missing "})
