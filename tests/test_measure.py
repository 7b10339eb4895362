# Tests of the FLANDS bench measurements

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(ROOT / "benches"))

import measure
from measure import MeasureError


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


# Device listing and saturation margin

def real_log():
    return (CASES / "listing_tt.log").read_text()


def hand_log():
    return (CASES / "listing_hand.log").read_text()


def test_real_listing_has_three_sections_of_fourteen_devices():
    parts = measure.sections(real_log())
    assert list(parts) == ["op vcm", "op vcm+0.35", "op vcm-0.35"]
    for name, part in parts.items():
        devices = measure.read_devices(part)
        print(f"{name}: {len(devices)} devices")
        assert len(devices) == 14
    first = measure.read_devices(parts["op vcm"])
    tail = next(device for device in first if device["name"] == "m.xdut.xm10.msky130_f")
    assert tail["model"] == "xdut.xm10:nshort_mode"
    assert tail["id"] == pytest.approx(1.95541e-05)
    assert tail["vds"] == pytest.approx(0.300346)
    assert tail["vdsat"] == pytest.approx(0.177289)


@pytest.mark.parametrize("section, margin, worst", [
    ("op vcm", 0.300346 - 0.177289, "m.xdut.xm10.msky130_f"),
    ("op vcm+0.35", 0.019844 - 0.142907, "m.xdut.xm2.msky130_fd"),
    ("op vcm-0.35", 0.044745 - 0.177454, "m.xdut.xm10.msky130_f"),
])
def test_real_listing_margin_drops_switch_and_dummy(section, margin, worst):
    devices = measure.read_devices(measure.sections(real_log())[section])
    found, chosen = measure.saturation_margin(devices, "m.xdut.")
    names = {device["name"] for device in chosen}
    print(f"{section}: {found * 1e3:.3f} mV over {len(chosen)} devices")
    assert found == pytest.approx(margin, abs=1e-9)
    assert worst in names
    assert not names & {"m.xdut.xdummy.msky130", "m.xdut.xs.xp.msky130_", "m.xdut.xs.xn.msky130_",
                        "m.xmb.msky130_fd_pr__"}


def test_hand_listing_known_margin():
    devices = measure.read_devices(hand_log())
    assert len(devices) == 5
    assert devices[1]["gm"] == pytest.approx(8e-05)

    # xm2 is a pMOS printed with negative vds: 0.35 - 0.2, where a signed sum gives -0.55
    margin, chosen = measure.saturation_margin(devices, "m.xa.", expected=3)
    print(f"hand listing: {margin:.3f} V")
    assert margin == pytest.approx(0.15, abs=1e-12)
    assert [device["name"] for device in chosen] == ["m.xa.xm1.msky130_fd", "m.xa.xm2.msky130_fd",
                                                     "m.xa.xm3.msky130_fd"]


def test_hand_listing_count_and_prefix_must_fit():
    devices = measure.read_devices(hand_log())
    with pytest.raises(MeasureError, match="expected 4"):
        measure.saturation_margin(devices, "m.xa.", expected=4)
    with pytest.raises(MeasureError, match="expected 3"):
        measure.saturation_margin(devices, "m.x", expected=3)
    with pytest.raises(MeasureError, match="no device name"):
        measure.saturation_margin(devices, "m.xc.", expected=1)
    assert measure.saturation_margin(devices, "m.xb.", expected=1)[0] == pytest.approx(0.01)


def test_listing_without_current_or_vdsat_fails():
    idle = hand_log().replace("2e-05", "0").replace("1e-08", "0").replace("1e-05", "0")
    with pytest.raises(MeasureError, match="carries current"):
        measure.saturation_margin(measure.read_devices(idle), "m.xa.", expected=3)
    without_vdsat = "\n".join(line for line in hand_log().splitlines() if "vdsat" not in line)
    with pytest.raises(MeasureError, match="no vdsat"):
        measure.saturation_margin(measure.read_devices(without_vdsat), "m.xa.", expected=3)


@pytest.mark.parametrize("old, new, message", [
    ("        vds                   0.3                   0.1", "        vds                   0.3", "1 values for 2"),
    ("0.12                  0.09", "0.12                  0.O9", "not a number"),
    ("0.12                  0.09", "0.12                  nan", "not finite"),
    ("     device   m.xa.xm3.msky130_fd   m.xb.xm1.msky130_fd\n", "", "outside a device block"),
    ("        vds                   0.5                 -0.35                  0.01\n", "", "without a vds row"),
], ids=["short row", "letter in number", "nan", "no device row", "no vds row"])
def test_garbled_listing_fails(old, new, message):
    text = hand_log()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        measure.read_devices(text.replace(old, new, 1))


def test_empty_listing_fails():
    with pytest.raises(MeasureError, match="no device listing"):
        measure.read_devices("")
    with pytest.raises(MeasureError, match="no device listing"):
        measure.read_devices("Doing analysis at TEMP = 27.000000\nv(out) = 0.9\n")


def test_sections_fail_on_missing_repeated_or_unnamed_markers():
    with pytest.raises(MeasureError, match="no '@@'"):
        measure.sections(hand_log())
    with pytest.raises(MeasureError, match="repeated"):
        measure.sections("@@ op vcm\na\n@@ op vcm\nb\n")
    with pytest.raises(MeasureError, match="without a section name"):
        measure.sections("@@\na\n")
    assert measure.sections("head\n## one\na\n## two\nb\n", marker="##") == {"one": "a", "two": "b"}


def test_margin_command_takes_least_over_sections():
    result = run_script("margin", CASES / "listing_tt.log", "--prefix", "m.xdut.", "--expected", 10)
    assert result.returncode == 0
    assert "sat_margin_mv = -132.7" in result.stdout.splitlines()
    assert result.stdout.count("section op") == 3

    result = run_script("margin", CASES / "listing_tt.log", "--prefix", "m.xdut.", "--only", "op vcm+")
    assert result.returncode == 0
    assert "sat_margin_mv = -123.1" in result.stdout.splitlines()


def extracted_sections():
    return measure.sections((CASES / "listing_int1_extracted.log").read_text())


def test_extracted_listing_counts_each_finger_and_drops_switches_and_dummies():
    for name, part in extracted_sections().items():
        devices = measure.read_devices(part)
        under = [device for device in devices if device["name"].startswith("m.xdut.")]
        assert len(under) == 135
        margin, chosen = measure.saturation_margin(devices, "m.xdut.", expected=(10, 93))
        print(f"{name}: {margin * 1e3:.3f} mV over {len(chosen)} of {len(under)} devices")
        assert len(chosen) == 93

        # the tail finger x174 is drawn with vss as its drain, so ngspice prints a negative vds
        assert margin == pytest.approx(0.20704 - 0.102122, abs=1e-9)
        worst = min(chosen, key=lambda device: abs(device["vds"]) - abs(device["vdsat"]))
        assert worst["name"] == "m.xdut.x174.msky130_f"
        assert all(abs(device["id"]) > 1e-6 for device in chosen)
        assert not any(device["name"] == "m.xdut.x159.msky130_f" for device in chosen)


def test_extracted_listing_needs_a_count_it_can_explain():
    devices = measure.read_devices(extracted_sections()["op p2 0"])
    with pytest.raises(MeasureError, match="93 devices .* expected 10:"):
        measure.saturation_margin(devices, "m.xdut.", expected=10)
    with pytest.raises(MeasureError, match="expected 10 or 92"):
        measure.saturation_margin(devices, "m.xdut.", expected=(92, 10))
    with pytest.raises(MeasureError, match="positive whole"):
        measure.saturation_margin(devices, "m.xdut.", expected=())
    with pytest.raises(MeasureError, match="positive whole"):
        measure.saturation_margin(devices, "m.xdut.", expected=(0, 93))


def test_ota_counts_come_from_the_schematic():
    import int_ac

    print("int_ac: ota1's 24 devices, six of them on the subtraction nodes; ota2's 10")
    deck = "* bench\nxbias iref ibias1 ibias2 vdd 0 flands_bias\nxdut vin vcm\n+ vdd 0 flands_int1\n"
    assert int_ac.ota_counts(deck) == ((18, 24), (107, 135))
    assert int_ac.ota_counts(deck.replace("flands_int1", "flands_int2")) == ((10, 10), (25, 25))
    with pytest.raises(SystemExit, match="no instance xdut"):
        int_ac.ota_counts("* bench\nxload a b flands_int2\n")
    with pytest.raises(FileNotFoundError):
        int_ac.ota_counts(deck.replace("flands_int1", "flands_missing"))


def test_margin_command_fails_on_bad_input(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(real_log().replace("0.609076              0.607177", "0.609076"))
    unmarked = tmp_path / "unmarked.log"
    unmarked.write_text(hand_log())
    for arguments in ((garbled, "--prefix", "m.xdut."),
                      (unmarked, "--prefix", "m.xa.", "--expected", 3),
                      (CASES / "listing_tt.log", "--prefix", "m.xdut.", "--expected", 9),
                      (CASES / "listing_tt.log", "--prefix", "m.xdut.", "--only", "ac"),
                      (tmp_path / "missing.log", "--prefix", "m.xdut.")):
        result = run_script("margin", *arguments)
        assert result.returncode != 0
        assert "sat_margin_mv" not in result.stdout


# Loop gain and phase margin

def probe_runs(loop_gain, output_conductance=1e-4, load_conductance=2e-4):
    """Tian probe runs of an amplifier of transconductance T (go + gf) from fb into out, out loaded by go, fb by gf."""
    transconductance = loop_gain * (output_conductance + load_conductance)
    total = output_conductance + transconductance + load_conductance
    out1 = (transconductance + load_conductance) / total
    run1 = {"out": out1, "fb": out1 - 1}
    run2 = {"out": 1 / total, "fb": 1 / total, "i": load_conductance / total}
    return run1, run2


def one_pole(freq, gain=1e4, pole=100.0):
    return gain / (1 + 1j * freq / pole)


def two_pole(freq, gain=1e4, first=100.0, second=None):
    second = first * math.sqrt(gain ** 2 / 2 - 1) if second is None else second
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


FREQ = np.logspace(0, 9, 901)


def test_one_pole_margin_is_90():
    margin, unity = measure.phase_margin(FREQ, one_pole(FREQ))
    expected_unity = 100 * math.sqrt(1e8 - 1)
    print(f"one pole: {margin:.3f} deg at {unity:.4g} Hz")
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_unity / 100)), abs=0.02)
    assert margin == pytest.approx(90, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def test_second_pole_at_unity_gives_45():
    second = 100 * math.sqrt(1e8 / 2 - 1)
    margin, unity = measure.phase_margin(FREQ, two_pole(FREQ))
    expected = 180 - math.degrees(math.atan(second / 100)) - 45
    print(f"two poles: {margin:.3f} deg at {unity:.4g} Hz, second pole {second:.4g} Hz")
    assert margin == pytest.approx(expected, abs=0.05)
    assert margin == pytest.approx(45, abs=0.1)
    assert unity == pytest.approx(second, rel=1e-3)


def test_crossing_is_interpolated_on_a_coarse_grid():
    coarse = np.logspace(0, 9, 91)
    second = 100 * math.sqrt(1e8 / 2 - 1)
    margin, unity = measure.phase_margin(coarse, two_pole(coarse))
    print(f"two poles, 10 points a decade: {margin:.3f} deg at {unity:.4g} Hz")
    assert margin == pytest.approx(180 - math.degrees(math.atan(second / 100)) - 45, abs=0.5)
    assert unity == pytest.approx(second, rel=0.01)


def test_tian_recovers_loop_gain_through_a_loaded_probe():
    loop_gain = two_pole(FREQ, second=3e5)
    for output_conductance, load_conductance in ((1e-4, 2e-4), (1e-3, 1e-5)):
        run1, run2 = probe_runs(loop_gain, output_conductance, load_conductance)
        found = measure.tian_loop_gain(run1, run2)
        np.testing.assert_allclose(found, loop_gain, rtol=1e-9)

        # The voltage ratio alone carries the loading error
        voltage_only = -run1["out"] / run1["fb"]
        assert abs(voltage_only[0] / loop_gain[0] - 1) > 0.01
    assert measure.phase_margin(FREQ, found)[0] == pytest.approx(measure.phase_margin(FREQ, loop_gain)[0], abs=1e-6)


# With fb nearly unloaded the current hardly enters T, so the sign is checked on loaded probes
@pytest.mark.parametrize("output_conductance, load_conductance", [(1e-4, 2e-4), (1e-4, 5e-5)])
def test_swapped_current_sign_is_caught(output_conductance, load_conductance):
    loop_gain = two_pole(FREQ, second=3e5)
    correct = measure.phase_margin(FREQ, loop_gain)[0]
    run1, run2 = probe_runs(loop_gain, output_conductance, load_conductance)
    run2 = dict(run2, i=-run2["i"])
    try:
        wrong = measure.phase_margin(FREQ, measure.tian_loop_gain(run1, run2))[0]
    except MeasureError as error:
        print(f"swapped current sign raises: {error}")
        return
    print(f"swapped current sign: {wrong:.2f} deg against {correct:.2f} deg")
    assert abs(wrong - correct) > 10


def test_negated_loop_gain_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(FREQ, -two_pole(FREQ))


def test_reversed_or_swapped_probe_runs_fail():
    run1, run2 = probe_runs(two_pole(FREQ))
    reversed_run1 = {"out": -run1["out"], "fb": -run1["fb"]}
    with pytest.raises(MeasureError, match="Vi out fb"):
        measure.tian_loop_gain(reversed_run1, run2)
    with pytest.raises(MeasureError, match="Ii does not drive"):
        measure.tian_loop_gain(run1, {key: -value for key, value in run2.items()})
    with pytest.raises(MeasureError, match="run 1"):
        measure.tian_loop_gain(run2, dict(run1, i=run2["i"]))
    with pytest.raises(MeasureError, match="no i"):
        measure.tian_loop_gain(run1, {"out": run2["out"], "fb": run2["fb"]})
    with pytest.raises(MeasureError, match="points"):
        measure.tian_loop_gain(run1, {key: value[:-1] for key, value in run2.items()})
    with pytest.raises(MeasureError, match="NaN"):
        measure.tian_loop_gain(run1, dict(run2, i=np.where(FREQ > 1e6, np.nan, run2["i"])))


def test_phase_margin_fails_without_a_crossing():
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(FREQ, one_pole(FREQ, gain=0.5))
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(FREQ[:300], one_pole(FREQ[:300]))
    with pytest.raises(MeasureError, match="too coarse"):
        coarse = np.logspace(0, 9, 4)
        measure.phase_margin(coarse, 1e4 / (1 + 1j * coarse / 100) ** 3)
    with pytest.raises(MeasureError, match="increasing"):
        measure.phase_margin(FREQ[::-1], one_pole(FREQ))
    with pytest.raises(MeasureError, match="points"):
        measure.phase_margin(FREQ, one_pole(FREQ)[1:])


def test_dc_gain():
    assert measure.dc_gain_db(FREQ, one_pole(FREQ, gain=100, pole=1e5), np.ones(FREQ.size)) == pytest.approx(40, abs=1e-6)
    assert measure.dc_gain_db(FREQ, 0.5 * np.ones(FREQ.size), 0.25 * np.ones(FREQ.size)) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError, match="zero"):
        measure.dc_gain_db(FREQ, np.ones(FREQ.size), np.zeros(FREQ.size))
    with pytest.raises(MeasureError, match="increasing"):
        measure.dc_gain_db(FREQ[::-1], np.ones(FREQ.size), np.ones(FREQ.size))


def test_real_ngspice_two_pole_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "tian_rc_loop.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "tian_rc_loop.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ["v(out)", "v(fb)", "i(vi)"]
    freq, first = measure.read_wrdata(tmp_path / "tian_run1.txt", names, complex_data=True)
    freq2, second = measure.read_wrdata(tmp_path / "tian_run2.txt", names, complex_data=True)
    np.testing.assert_array_equal(freq, freq2)
    loop_gain = measure.tian_loop_gain({"out": first["v(out)"], "fb": first["v(fb)"]},
                                       {"out": second["v(out)"], "fb": second["v(fb)"], "i": second["i(vi)"]})
    margin, unity = measure.phase_margin(freq, loop_gain)

    # Hand analysis: gain 2000 times the r3 divider, r1 c1 pole, (r2 || r3) c2 pole
    gain = 2000 * 1e3 / (1e3 + 1e3)
    first_pole = 1 / (2 * math.pi * 159.155e3 * 1e-9)
    second_pole = 1 / (2 * math.pi * 500 * 200e-12)
    magnitude = lambda f: gain / math.hypot(1, f / first_pole) / math.hypot(1, f / second_pole)
    expected_unity = brentq(lambda f: magnitude(f) - 1, 1e3, 1e8)
    expected = 180 - math.degrees(math.atan(expected_unity / first_pole) + math.atan(expected_unity / second_pole))
    print(f"ngspice loop: {margin:.2f} deg at {unity:.4g} Hz, by hand {expected:.2f} deg at {expected_unity:.4g} Hz")
    assert margin == pytest.approx(expected, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert measure.dc_gain_db(freq, loop_gain, np.ones(freq.size)) == pytest.approx(60, abs=0.01)


# ngspice wrdata files

def write_wrdata(path, scale, columns, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(header) + "\n")
        for index, value in enumerate(scale):
            handle.write(" ".join(f"{x: .8e}" for x in [value] + [column[index] for column in columns]) + " \n")


def test_read_wrdata_layouts(tmp_path):
    freq = np.array([1.0, 10.0, 100.0])
    out = np.array([1 + 2j, 3 - 4j, -5 + 6j])
    fb = np.array([0.5j, 0.25, -0.125])
    per_vector = tmp_path / "per_vector.txt"
    write_wrdata(per_vector, freq, [out.real, out.imag, freq, fb.real, fb.imag])
    single = tmp_path / "single.txt"
    write_wrdata(single, freq, [out.real, out.imag, fb.real, fb.imag],
                 header=["frequency", "v(out)", "v(out)", "v(fb)", "v(fb)"])
    for path in (per_vector, single):
        scale, data = measure.read_wrdata(path, ["v(out)", "v(fb)"])
        np.testing.assert_array_equal(scale, freq)
        np.testing.assert_allclose(data["v(out)"], out)
        np.testing.assert_allclose(data["v(fb)"], fb)

    time = np.array([0.0, 1e-9, 2e-9])
    real = tmp_path / "real.txt"
    write_wrdata(real, time, [np.array([0.0, 1.8, 1.8])], header=["time", "v(dout)"])
    scale, data = measure.read_wrdata(real, ["v(dout)"], complex_data=False)
    np.testing.assert_allclose(data["v(dout)"], [0.0, 1.8, 1.8])
    with pytest.raises(MeasureError, match="expected complex"):
        measure.read_wrdata(real, ["v(dout)"], complex_data=True)
    with pytest.raises(MeasureError, match="does not match"):
        measure.read_wrdata(single, ["v(out)", "v(in)"])


def test_read_wrdata_fails_on_bad_files(tmp_path):
    freq = np.array([1.0, 10.0, 100.0])
    good = tmp_path / "good.txt"
    write_wrdata(good, freq, [freq, freq, freq, freq, freq])
    lines = good.read_text().splitlines()

    short_row = tmp_path / "short_row.txt"
    short_row.write_text("\n".join(lines[:2] + [lines[2].rsplit(None, 1)[0]]) + "\n")
    one_row = tmp_path / "one_row.txt"
    one_row.write_text(lines[0] + "\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    appended = tmp_path / "appended.txt"
    appended.write_text("\n".join(lines + lines) + "\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("1.00000000e+01", "1.0000000Oe+01", 1))
    cases = [(short_row, "columns"), (one_row, "fewer than 2"), (empty, "empty"), (appended, "increasing"),
             (garbled, "not a number"), (tmp_path / "missing.txt", "cannot read")]
    for path, message in cases:
        with pytest.raises(MeasureError, match=message):
            measure.read_wrdata(path, ["v(out)", "v(fb)"])
    with pytest.raises(MeasureError, match="do not fit"):
        measure.read_wrdata(good, ["v(out)", "v(fb)", "i(vi)", "v(sum)"])


# Settling error

TIME = np.arange(0, 2e-6 + 1e-13, 0.25e-9)
EDGE = 1e-6
END = 1.9e-6


def exponential_step(start, final, tau, time=TIME):
    elapsed = np.clip(time - EDGE, 0, None)
    return final + (start - final) * np.exp(-elapsed / tau)


def test_exponential_step():
    v = exponential_step(0.4, 1.2, 40e-9)
    found = measure.settle_error_pct(TIME, v, EDGE, END, EDGE - 1e-9)
    expected = 100 * math.exp(-200 / 40)
    print(f"exponential step: {found:.5f} % against {expected:.5f} %")
    assert found == pytest.approx(expected, rel=1e-3)


def test_slew_then_exponential_step():
    rate, slew_time, tau, start, final = 10e6, 60e-9, 20e-9, 0.4, 1.2
    knee = start + rate * slew_time

    def wave(time):
        time = np.asarray(time, dtype=float)
        slewing = start + rate * np.clip(time - EDGE, 0, slew_time)
        settling = final + (knee - final) * np.exp(-np.clip(time - EDGE - slew_time, 0, None) / tau)
        return np.where(time < EDGE + slew_time, slewing, settling)

    found = measure.settle_error_pct(TIME, wave(TIME), EDGE, END, EDGE - 1e-9)
    expected = 100 * (final - knee) * math.exp(-(200e-9 - slew_time) / tau) / (final - start)
    print(f"slew then exponential: {found:.5f} % against {expected:.5f} %")
    assert found == pytest.approx(expected, rel=1e-3)


def test_error_is_relative_to_the_step_not_the_node():
    # Final value 0.8 V, step 0.2 V: dividing by the node voltage reads 4 times low
    v = exponential_step(0.6, 0.8, 40e-9)
    found = measure.settle_error_pct(TIME, v, EDGE, END, EDGE - 1e-9)
    assert found == pytest.approx(100 * math.exp(-5), rel=1e-3)
    assert found == pytest.approx(4 * 100 * abs(np.interp(EDGE + 200e-9, TIME, v) - 0.8) / 0.8, rel=1e-3)


def test_worst_of_rising_and_falling_in_both_orders():
    for rise_tau, fall_tau in ((40e-9, 30e-9), (30e-9, 40e-9)):
        rise = (TIME, exponential_step(0.4, 1.2, rise_tau), EDGE, END, EDGE - 1e-9)
        fall = {"time": TIME, "v": exponential_step(1.2, 0.4, fall_tau), "t_edge": EDGE, "t_end": END,
                "t_before": EDGE - 1e-9}
        expected = 100 * math.exp(-200e-9 / max(rise_tau, fall_tau))
        assert measure.worst_settle_pct([rise, fall]) == pytest.approx(expected, rel=1e-3)
        assert measure.worst_settle_pct([fall, rise]) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError, match="no settling case"):
        measure.worst_settle_pct([])


def test_settling_fails_on_bad_input():
    v = exponential_step(0.4, 1.2, 40e-9)
    with pytest.raises(MeasureError, match="below 1 mV"):
        measure.settle_error_pct(TIME, exponential_step(0.8, 0.8005, 40e-9), EDGE, END, EDGE - 1e-9)
    with pytest.raises(MeasureError, match="t_end"):
        measure.settle_error_pct(TIME, v, EDGE, 2.1e-6, EDGE - 1e-9)
    with pytest.raises(MeasureError, match="t_before"):
        measure.settle_error_pct(TIME, v, EDGE, END, -1e-9)
    with pytest.raises(MeasureError, match="t_edge"):
        measure.settle_error_pct(TIME, v, 1.9e-6, 2e-6, EDGE)
    with pytest.raises(MeasureError, match="must run"):
        measure.settle_error_pct(TIME, v, EDGE, EDGE + 100e-9, EDGE - 1e-9)
    with pytest.raises(MeasureError, match="increasing"):
        measure.settle_error_pct(TIME[::-1], v, EDGE, END, EDGE - 1e-9)
    with pytest.raises(MeasureError, match="NaN"):
        measure.settle_error_pct(TIME, np.where(TIME > END, np.nan, v), EDGE, END, EDGE - 1e-9)


# Ones count

VDD = 1.8
PERIOD = 1 / 1.024e6
FIRST = 4 * PERIOD


def bit_stream(bits, before=0):
    """dout changing 50 ns after each clock edge with 2 ns edges, at before ahead of the first counted cycle."""
    levels = [before] + list(bits)
    time, v = [0.0], [levels[0] * VDD]
    for k in range(len(bits)):
        change = FIRST + k * PERIOD + 50e-9
        time += [change, change + 2e-9]
        v += [levels[k] * VDD, levels[k + 1] * VDD]
    time.append(FIRST + len(bits) * PERIOD + 60e-9)
    v.append(levels[-1] * VDD)
    return np.array(time), np.array(v)


def density_bits(ones, cycles):
    return [int((k + 1) * ones // cycles - k * ones // cycles) for k in range(cycles)]


def test_ones_count_of_known_density():
    bits = density_bits(160, 256)
    assert sum(bits) == 160
    time, dout = bit_stream(bits)
    ones = measure.ones_count(time, dout, FIRST, PERIOD, 256, VDD)
    print(f"ones {ones} of 256")
    assert ones == 160
    assert measure.ones_error(ones, 160) == 0
    assert measure.ones_count(time, dout, FIRST, PERIOD, 128, VDD) == sum(bits[:128])


def test_sampling_offset_reads_the_right_cycle():
    bits = [1, 0] * 128
    time, dout = bit_stream(bits)
    assert measure.ones_count(time, dout, FIRST, PERIOD, 255, VDD) == 128
    # Sampled before dout changes, each read takes the previous cycle's bit
    assert measure.ones_count(time, dout, FIRST, PERIOD, 255, VDD, offset=20e-9) == 127


def test_undecided_bit_and_short_record_fail():
    time, dout = bit_stream(density_bits(160, 256))
    middle = np.where((time > FIRST + 10 * PERIOD) & (time < FIRST + 11 * PERIOD), 0.5 * VDD, dout)
    with pytest.raises(MeasureError, match="bit 10 .* undecided"):
        measure.ones_count(time, middle, FIRST, PERIOD, 256, VDD)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.ones_count(time, dout, FIRST, PERIOD, 257, VDD)
    with pytest.raises(MeasureError, match="whole number"):
        measure.ones_count(time, dout, FIRST, PERIOD, 0, VDD)


def test_ones_error_in_both_orders():
    assert measure.ones_error(160, 165) == 5
    assert measure.ones_error(165, 160) == 5
    with pytest.raises(MeasureError):
        measure.ones_error(-1, 160)


def test_ones_command(tmp_path):
    time, dout = bit_stream(density_bits(160, 256))
    stream = tmp_path / "dout.txt"
    write_wrdata(stream, time, [dout])
    common = ["--first", FIRST, "--period", PERIOD, "--count", 256, "--vdd", VDD]
    result = run_script("ones", stream, *common, "--ideal", 155)
    assert result.returncode == 0
    assert "ones = 160" in result.stdout.splitlines()
    assert "ones_error = 5" in result.stdout.splitlines()

    result = run_script("ones", tmp_path / "missing.txt", *common, "--ideal", 160)
    assert result.returncode != 0 and "ones =" not in result.stdout
    result = run_script("ones", stream, *common[:-2], "--vdd", 3.0, "--ideal", 160)
    assert result.returncode != 0 and "ones =" not in result.stdout


def ota_listing(names, margins, currents):
    """One ngspice device block: every device at vdsat 0.1 V plus its margin."""
    columns = [f"{name:>30}" for name in names]
    rows = [("device", columns),
            ("model", [f"{'x:nshort_model.2':>30}"] * len(names)),
            ("id", [f"{current:>30g}" for current in currents]),
            ("vds", [f"{0.1 + margin:>30g}" for margin in margins]),
            ("vdsat", [f"{0.1:>30g}"] * len(names)),
            ("gm", [f"{1e-4:>30g}"] * len(names))]
    return " BSIM4v5: Berkeley Short Channel IGFET Model-4\n" + "\n".join(
        f"{label:>11}" + "".join(values) for label, values in rows) + "\n\n"


def test_saturation_margins_of_each_operating_point(tmp_path):
    import int_ac

    print("int_ac: six operating points of ota2, the least margin of each, a missing point and a dead device")
    names = [f"m.xdut.xota.xm{index}.msky130_fd" for index in range(1, 11)]
    (tmp_path / "run.sp").write_text("* bench\nxdut a b c flands_int2\n")
    expected = [0.12, 0.03, 0.2, -0.05, 0.08, 0.15]
    sections = []
    for number, least in enumerate(expected):
        margins = [0.3] * 10
        margins[number % 10] = least
        sections.append(f"@@ op {number}\n" + ota_listing(names, margins, [2e-5] * 10))
    (tmp_path / "run.log").write_text("".join(sections))
    assert int_ac.saturation_margins(tmp_path, ("a", "b", "c")) == pytest.approx(expected, abs=1e-9)
    (tmp_path / "run.log").write_text("".join(sections[:5]))
    with pytest.raises(SystemExit, match="found 5 operating points"):
        int_ac.saturation_margins(tmp_path, ("a", "b", "c"))
    dead = ota_listing(names, [0.3] * 10, [2e-5] * 9 + [1e-9])
    (tmp_path / "run.log").write_text("".join(sections[:5]) + "@@ op 5\n" + dead)
    with pytest.raises(MeasureError, match="9 devices"):
        int_ac.saturation_margins(tmp_path, ("a", "b", "c"))
