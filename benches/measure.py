#!/usr/bin/env python3
# FLANDS bench measurements

import argparse
import math
import re
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def _increasing(name, values):
    array = _finite(name, values)
    if array.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _same_length(reference_name, reference, arrays):
    for name, array in arrays.items():
        if array.shape != reference.shape:
            raise MeasureError(f"{name} has {array.size} points, {reference_name} has {reference.size}")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not finite")
    return value


# Device listing of ngspice's show command

_ROW = re.compile(r"^\s+[a-z][a-z0-9_]*\s+\S")


def _listing_block(lines, start):
    names = lines[start].split()[1:]
    if not names:
        raise MeasureError(f"line {start + 1}: device row without device names")
    rows = {"device": names}
    index = start + 1
    while index < len(lines) and lines[index].strip() and lines[index][0].isspace():
        tokens = lines[index].split()
        key = tokens[0]
        if len(tokens) != len(names) + 1:
            raise MeasureError(f"line {index + 1}: row '{key}' has {len(tokens) - 1} values for {len(names)} devices")
        if key in rows:
            raise MeasureError(f"line {index + 1}: row '{key}' repeated in one block")
        if key == "model":
            rows[key] = tokens[1:]
        else:
            rows[key] = [_number(token, f"line {index + 1}") for token in tokens[1:]]
        index += 1
    if "vds" not in rows:
        raise MeasureError(f"line {start + 1}: device block without a vds row")
    devices = [{"name": name} for name in names]
    for key, values in rows.items():
        if key != "device":
            for device, value in zip(devices, values):
                device[key] = value
    return devices, index


def read_devices(text):
    """Every MOSFET of every `show m : ...` block in text, as dicts of name, model and each listed row."""
    lines = text.splitlines()
    devices = []
    index = 0
    while index < len(lines):
        tokens = lines[index].split()
        if tokens and tokens[0] == "device" and lines[index][0].isspace():
            block, index = _listing_block(lines, index)
            devices.extend(block)
        elif _ROW.match(lines[index]) and "=" not in lines[index]:
            raise MeasureError(f"line {index + 1}: listing row '{tokens[0]}' outside a device block")
        else:
            index += 1
    if not devices:
        raise MeasureError("no device listing found")
    return devices


def saturation_margin(devices, prefix, expected=10, share=0.01):
    """Least |vds| - |vdsat| in volts over the devices under prefix that carry more than share of their largest |id|.

    expected is the count of such devices, or a collection of the counts allowed (a drawn block's extracted
    netlist lists each finger of a device apart).
    """
    allowed = sorted({int(count) for count in expected}) if isinstance(expected, (list, tuple, set)) else [int(expected)]
    if not allowed or min(allowed) < 1:
        raise MeasureError(f"expected count {expected} must be one or more positive whole numbers")
    if not 0 < share < 1:
        raise MeasureError(f"share {share} must lie between 0 and 1")
    candidates = [device for device in devices if device["name"].startswith(prefix)]
    if not candidates:
        raise MeasureError(f"no device name starts with '{prefix}'")
    for device in candidates:
        missing = [key for key in ("id", "vds", "vdsat") if key not in device]
        if missing:
            raise MeasureError(f"{device['name']} has no {', '.join(missing)} in the listing")
    largest = max(abs(device["id"]) for device in candidates)
    if largest == 0:
        raise MeasureError(f"no device under '{prefix}' carries current")
    chosen = [device for device in candidates if abs(device["id"]) > share * largest]
    if len(chosen) not in allowed:
        names = ", ".join(device["name"] for device in chosen)
        counts = " or ".join(str(count) for count in allowed)
        raise MeasureError(f"{len(chosen)} devices under '{prefix}' carry current, expected {counts}: {names}")
    margin = min(abs(device["vds"]) - abs(device["vdsat"]) for device in chosen)
    return margin, chosen


def sections(text, marker="@@"):
    """Text between echo markers (a line starting with marker, then the section's name), by name."""
    found = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith(marker):
            name = stripped[len(marker):].strip()
            if not name:
                raise MeasureError(f"line {number}: marker without a section name")
            if name in found:
                raise MeasureError(f"line {number}: section '{name}' repeated")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if not found:
        raise MeasureError(f"no '{marker}' section marker found")
    return {name: "\n".join(lines) for name, lines in found.items()}


# Loop gain, phase margin and gain

def tian_loop_gain(run1, run2):
    """Loop gain T(f) from the two AC runs of a Tian probe, positive and large for negative feedback.

    The probe is `Vi out fb dc 0 ac 1` in series from the amplifier output (out) to its feedback
    node (fb), and `Ii 0 out dc 0 ac 0`, which drives current from ground into out. Run 1 has Vi
    ac 1 and Ii ac 0, run 2 has Vi ac 0 and Ii ac 1. Each run maps "out" to v(out), "fb" to v(fb)
    and (run 2) "i" to i(vi), the current from out through Vi into fb, as complex arrays over the
    same frequencies. With x = v(out) of run 1 and y = i(vi) of run 2, T = (x - y) / (1 - x + y),
    which is Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) and the return ratio of a loop whose
    feedback all passes the probe. Tian et al., "Striving for small-signal stability" (IEEE Circuits
    and Devices Magazine, 2001), call -T the loop gain.
    """
    for label, run, keys in (("run 1", run1, ("out", "fb")), ("run 2", run2, ("out", "fb", "i"))):
        if not isinstance(run, Mapping):
            raise MeasureError(f"{label} must map vector names to arrays")
        missing = [key for key in keys if key not in run]
        if missing:
            raise MeasureError(f"{label} has no {', '.join(missing)}")
    out1 = _finite("run 1 out", run1["out"], complex)
    fb1 = _finite("run 1 fb", run1["fb"], complex)
    out2 = _finite("run 2 out", run2["out"], complex)
    fb2 = _finite("run 2 fb", run2["fb"], complex)
    current2 = _finite("run 2 i", run2["i"], complex)
    _same_length("run 1 out", out1, {"run 1 fb": fb1, "run 2 out": out2, "run 2 fb": fb2, "run 2 i": current2})

    # Check the probe's orientation and drive
    if np.max(np.abs(out1 - fb1 - 1)) > 1e-5:
        raise MeasureError("run 1 must have v(out) - v(fb) = 1: Vi is not 'Vi out fb' with ac 1")
    if np.any(np.abs(out2 - fb2) > 1e-6 * (np.abs(out2) + np.abs(fb2)) + 1e-12):
        raise MeasureError("run 2 must have v(out) = v(fb): Vi is not ac 0")
    if out2[0].real <= 0:
        raise MeasureError("run 2 must have a positive v(out) at the lowest frequency, the closed-loop output "
                           "impedance: Ii does not drive current from ground into out")

    denominator = 1 - out1 + current2
    if np.any(denominator == 0):
        raise MeasureError("loop gain is infinite at some frequency")
    return (out1 - current2) / denominator


def phase_margin(freq, loop_gain):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |T| through 1."""
    freq = _increasing("frequency", freq)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    loop_gain = _finite("loop gain", loop_gain, complex)
    _same_length("frequency", freq, {"loop gain": loop_gain})
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) >= math.pi / 2:
        raise MeasureError(f"T has a phase of {math.degrees(phase[0]):.0f} deg at the lowest frequency, "
                           "not positive: reversed probe or positive feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls below 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    if np.any(np.abs(np.diff(phase[:k + 1])) > math.pi / 2):
        raise MeasureError("phase moves over 90 deg between points: the frequency grid is too coarse")

    # Interpolate the crossing in log f
    log_freq = np.log(freq[k - 1:k + 1])
    log_magnitude = np.log(magnitude[k - 1:k + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity_hz = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + math.degrees(phase_unity), unity_hz


def dc_gain_db(freq, vout, vin):
    """20 log10 |vout / vin| at the lowest frequency."""
    freq = _increasing("frequency", freq)
    vout = _finite("vout", vout, complex)
    vin = _finite("vin", vin, complex)
    _same_length("frequency", freq, {"vout": vout, "vin": vin})
    if vin[0] == 0 or vout[0] == 0:
        raise MeasureError("vout or vin is zero at the lowest frequency")
    return 20 * math.log10(abs(vout[0] / vin[0]))


def read_wrdata(path, names, complex_data=None, min_rows=2):
    """(scale, {name: column}) from a file written by ngspice's `wrdata FILE names...`.

    wrdata writes the scale column before every vector (scale, real, imaginary for a complex one)
    unless wr_singlescale is set, and a header of names when wr_vecnames is set; both layouts are
    read. complex_data=True or False insists on complex or real vectors.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = None
    try:
        float(lines[0][1][0])
    except ValueError:
        header = lines.pop(0)[1]
    if not lines:
        raise MeasureError(f"{path} has a header and no data")

    # Find the layout from the column count
    count = len(names)
    columns = len(lines[0][1])
    layouts = {2 * count: (False, False), 1 + count: (False, True),
               3 * count: (True, False), 1 + 2 * count: (True, True)}
    if columns not in layouts:
        raise MeasureError(f"{path}: {columns} columns do not fit {count} vectors")
    is_complex, single_scale = layouts[columns]
    if complex_data is not None and is_complex != complex_data:
        raise MeasureError(f"{path}: vectors are {'complex' if is_complex else 'real'}, "
                           f"expected {'complex' if complex_data else 'real'}")
    width = 2 if is_complex else 1
    if header is not None:
        per_vector = [[header[0]] + [name] * width for name in names]
        expected = [header[0]] + [name for name in names for _ in range(width)] if single_scale else sum(per_vector, [])
        if [token.lower() for token in header] != [token.lower() for token in expected]:
            raise MeasureError(f"{path}: header '{' '.join(header)}' does not match {' '.join(names)}")

    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise MeasureError(f"{path} line {number}: {len(tokens)} columns, expected {columns}")
        rows.append([_number(token, f"{path} line {number}") for token in tokens])
    if len(rows) < min_rows:
        raise MeasureError(f"{path} has {len(rows)} rows, fewer than {min_rows}")
    table = np.array(rows)

    scale = _increasing(f"{path} scale", table[:, 0])
    data = {}
    for position, name in enumerate(names):
        if single_scale:
            first = 1 + width * position
        else:
            first = (width + 1) * position + 1
            if not np.array_equal(table[:, first - 1], scale):
                raise MeasureError(f"{path}: scale column of {name} differs from the first")
        data[name] = table[:, first] + 1j * table[:, first + 1] if is_complex else table[:, first]
    return scale, data


# Settling of a step

def settle_error_pct(time, v, t_edge, t_end, t_before, delay=200e-9):
    """100 |v(t_edge + delay) - v(t_end)| / |v(t_end) - v(t_before)|, v interpolated linearly."""
    time = _increasing("time", time)
    v = _finite("v", v)
    _same_length("time", time, {"v": v})
    t_sample = t_edge + delay
    for label, instant in (("t_before", t_before), ("t_edge + delay", t_sample), ("t_end", t_end)):
        if not time[0] <= instant <= time[-1]:
            raise MeasureError(f"{label} = {instant:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    if not t_before <= t_edge < t_sample <= t_end:
        raise MeasureError("times must run t_before <= t_edge < t_edge + delay <= t_end")
    before, sample, final = np.interp([t_before, t_sample, t_end], time, v)
    step = abs(final - before)
    if step < 1e-3:
        raise MeasureError(f"step of {step * 1e3:.3g} mV is below 1 mV")
    return 100 * abs(sample - final) / step


def worst_settle_pct(cases):
    """Largest settle_error_pct over cases, each a mapping of its keyword arguments or a tuple of its arguments."""
    errors = [settle_error_pct(**case) if isinstance(case, Mapping) else settle_error_pct(*case) for case in cases]
    if not errors:
        raise MeasureError("no settling case given")
    return max(errors)


# Ones count of the bit stream

def ones_count(time, dout, t_first, period, count, vdd, offset=300e-9):
    """Samples above vdd/2 at t_first + k period + offset for k = 0 to count - 1."""
    time = _increasing("time", time)
    dout = _finite("dout", dout)
    _same_length("time", time, {"dout": dout})
    if period <= 0 or vdd <= 0:
        raise MeasureError("period and vdd must be positive")
    if int(count) != count or count < 1:
        raise MeasureError(f"count {count} must be a positive whole number")
    instants = t_first + offset + period * np.arange(int(count))
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise MeasureError(f"sample at {instants[outside][0]:.6g} s lies outside the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    levels = np.interp(instants, time, dout)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        k = int(np.nonzero(undecided)[0][0])
        raise MeasureError(f"bit {k} at {instants[k]:.6g} s is undecided: {levels[k]:.3f} V with vdd = {vdd} V")
    return int(np.count_nonzero(levels > vdd / 2))


def ones_error(ones, ideal):
    if not (math.isfinite(ones) and math.isfinite(ideal)) or ones < 0 or ideal < 0:
        raise MeasureError(f"ones {ones} and ideal {ideal} must be finite and not negative")
    return abs(ones - ideal)


# Command line

def _margin_command(arguments):
    text = Path(arguments.log).read_text()
    parts = sections(text)
    if arguments.only:
        parts = {name: part for name, part in parts.items() if name.startswith(arguments.only)}
        if not parts:
            raise MeasureError(f"no section name starts with '{arguments.only}'")
    least = None
    for name, part in parts.items():
        margin, chosen = saturation_margin(read_devices(part), arguments.prefix, arguments.expected, arguments.share)
        worst = min(chosen, key=lambda device: abs(device["vds"]) - abs(device["vdsat"]))
        print(f"section {name}: {len(chosen)} devices, least margin {margin * 1e3:.1f} mV at {worst['name']}")
        least = margin if least is None else min(least, margin)
    print(f"sat_margin_mv = {least * 1e3:.1f}")


def _ones_command(arguments):
    time, data = read_wrdata(arguments.wrdata, [arguments.vector], complex_data=False)
    print(f"read {time.size} samples of {arguments.vector} from {arguments.wrdata}")
    ones = ones_count(time, data[arguments.vector], arguments.first, arguments.period, arguments.count,
                      arguments.vdd, arguments.offset)
    print(f"ones = {ones}")
    print(f"ones_error = {ones_error(ones, arguments.ideal):g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="FLANDS bench measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    margin = commands.add_parser("margin", help="least saturation margin over the sections of an ngspice log")
    margin.add_argument("log")
    margin.add_argument("--prefix", required=True)
    margin.add_argument("--expected", type=int, default=10)
    margin.add_argument("--share", type=float, default=0.01)
    margin.add_argument("--only", help="use only sections whose name starts with this")
    margin.set_defaults(run=_margin_command)

    ones = commands.add_parser("ones", help="ones count of a bit stream written by wrdata")
    ones.add_argument("wrdata")
    ones.add_argument("--first", type=float, required=True)
    ones.add_argument("--period", type=float, required=True)
    ones.add_argument("--count", type=int, required=True)
    ones.add_argument("--vdd", type=float, required=True)
    ones.add_argument("--ideal", type=float, required=True)
    ones.add_argument("--offset", type=float, default=300e-9)
    ones.add_argument("--vector", default="v(dout)")
    ones.set_defaults(run=_ones_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
