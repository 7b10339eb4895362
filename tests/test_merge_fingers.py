"""Merging the fingers of an extracted netlist."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers

CASE = ROOT / "tests/cases/merge_fingers_pair.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and "fet" in words[5]:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_device():
    print("merge: two fingers drawn both ways round become nf = 2")
    text, before, after = merge_fingers.merge_netlist(CASE.read_text())
    assert (before, after) == (4, 3)
    merged = devices(text)
    nodes, parameters = merged["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert float(parameters["w"]) == pytest.approx(9.9)
    assert parameters["nf"] == "2"

    # the second finger runs from b to a, so its drain is X0's source
    assert float(parameters["ad"]) == pytest.approx(1 + 4)
    assert float(parameters["as"]) == pytest.approx(2 + 3)
    assert float(parameters["pd"]) == pytest.approx(5 + 8)
    assert float(parameters["ps"]) == pytest.approx(6 + 7)


def test_other_gate_or_width_stays_apart():
    print("merge: another gate net or finger width is another device")
    merged = devices(merge_fingers.merge_netlist(CASE.read_text())[0])
    assert merged["X2"][0][1] == "vss" and merged["X2"][1]["nf"] == "1"
    assert float(merged["X3"][1]["w"]) == pytest.approx(4)


def test_capacitors_are_kept():
    text = merge_fingers.merge_netlist(CASE.read_text())[0]
    assert "C0 a vss 1.5f" in text
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=13.64 w=13.64" in text


@pytest.mark.parametrize("broken", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4.95",
    "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4.95u l=1",
    "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4.95 l=1 m=2",
    "M0 a g b vss nshort ad=1 pd=5 as=2 ps=6 w=4.95 l=1",
])
def test_garbled_device_fails(broken):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_netlist(f".subckt pair a b g vss\n{broken}\n.ends\n")


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_netlist("* nothing\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_netlist(".subckt pair a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n")
