"""FLANDS model parameters from block benches."""
import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELSIUS = 273.15
PERIOD = 1 / 1.024e6
LEVELS = (-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4)
ERROR_ORDER = 3
PROBE_FREQUENCY = 1e5
NOISE_START = 10.0
NOISE_STOP = 1e9
FLICKER_FIT = (10.0, 10e3)
SETTLE_BAND = (3e-2, 1e-3)
STEP_CYCLES = (3, 4)
# the step benches' run stopped after the cycles above, whatever steps follow them
STEP_STOP = "6.35u"
# An input-referred comparator noise assumed, not simulated; the loop shapes it twice.
COMPARATOR_NOISE = 1e-3
NAMES = (
    "sides", "chop", "vdd", "reference", "temperature",
    "int1_ci", "int1_cs", "int1_cr", "int1_cp",
    "int1_error0", "int1_error1", "int1_error2", "int1_error3",
    "int1_slew", "int1_tau", "int1_slew_ratio", "int1_thermal", "int1_flicker",
    "int2_ci", "int2_cs_dac", "int2_cs_vcm", "int2_cp",
    "int2_error0", "int2_error1", "int2_error2", "int2_error3",
    "int2_slew", "int2_tau", "int2_slew_ratio", "int2_thermal", "int2_flicker",
    "comparator_offset", "comparator_noise", "phase_time",
)
# sides 1 is the single-ended modulator, 2 the fully differential one; chop 1 chops ota1 at fs/2
CHOICES = {"sides": (1.0, 2.0), "chop": (0.0, 1.0)}


class ParameterError(RuntimeError):
    pass


# Decks

def with_includes(text, header, netlist):
    """The deck with the corner's header and the cells' netlist after its title line."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise ParameterError("a deck must begin with its title line")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"


def with_control(text, control):
    """The deck with its .control block replaced."""
    found = re.search(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n", text)
    if not found:
        raise ParameterError("deck has no .control block")
    return text[:found.start()] + ".control\n" + control.strip() + "\n.endc\n" + text[found.end():]


def sparse_solver(text):
    """The deck on ngspice's own sparse solver: .noise refuses KLU, which the configurations choose."""
    text, count = re.subn(r"(?mi)^\.control\b", ".option sparse\n.control", text, count=1)
    if count != 1:
        raise ParameterError("deck has no .control block")
    return text


def first_steps(text):
    """The step deck with its transient stopped at STEP_STOP."""
    text, count = re.subn(r"(?mi)^(\s*tran\s+\S+\s+)\S+", lambda found: found.group(1) + STEP_STOP, text)
    if count != 1:
        raise ParameterError(f"step deck has {count} tran lines, expected 1")
    return text


def run_deck(folder, name, text):
    """Run one deck in its own folder and return ngspice's output; any error fails."""
    place = pathlib.Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (place / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|fatal|singular matrix|timestep too small",
                                         output):
        raise ParameterError(f"{name}: ngspice failed, see {place / (name + '.log')}")
    return output


# Readers

def printed(output, names):
    """Values of `name = number` lines, in order, for each name."""
    values = {name: [] for name in names}
    for line in output.splitlines():
        key, separator, value = line.partition("=")
        key = key.strip().lower()
        if separator and key in values:
            try:
                values[key].append(float(value.split()[0]))
            except (ValueError, IndexError):
                raise ParameterError(f"unparsed line {line!r}") from None
    return values


def read_table(path, columns, min_rows=10):
    """Rows of a wrdata file with the given number of columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: shape {data.shape}, expected {columns} finite columns")
    return data


# Fits

def error_polynomial(output, error, order=ERROR_ORDER):
    """Coefficients e0..e3 of the summing-node error against output level (volts from vcm)."""
    output = np.asarray(output, float)
    error = np.asarray(error, float)
    if output.shape != error.shape or output.size < 5:
        raise ParameterError("the error fit needs five or more output levels")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(error))):
        raise ParameterError("output levels or errors not finite")
    if np.ptp(output) < 0.5:
        raise ParameterError(f"output levels span only {np.ptp(output):.3f} V")
    return np.polynomial.polynomial.polyfit(output, error, order)


def crossing(time, values, level, after, rising=True):
    """First crossing of level after a time, in the given sense, linearly interpolated."""
    above = values > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise ParameterError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    k = edges[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def step_response(time, output, edge, end):
    """Slewing excursion, slew rate and time constant of one integrating phase from edge to end.

    The output first jumps with the summing node as the bottom plates move, so the OTA slews
    from the far end of that jump; ratio is that excursion over the output's net change.
    """
    before = np.interp(edge - 5e-9, time, output)
    final = np.interp(end - 1e-9, time, output)
    change = final - before
    if abs(change) < 0.1:
        raise ParameterError(f"step of {change:.3f} V is too small to fit")
    grid = np.arange(edge, end - 1e-9, 0.5e-9)
    if grid.size < 200 or np.count_nonzero((time >= edge) & (time <= end)) < 50:
        raise ParameterError("too few samples in the integrating phase")
    values = np.interp(grid, time, output)

    # far end of the jump, within 40 ns of the edge
    early = grid <= edge + 40e-9
    kicked_index = int(np.argmax(np.abs(values[early] - final)))
    excursion = final - values[kicked_index]
    if excursion * change < 0 or abs(excursion) < abs(change):
        raise ParameterError("output does not approach its end value from the far side of its jump")

    # slew rate: steepest slope over 5 ns after the jump
    after = values[kicked_index:]
    slope = (after[10:] - after[:-10]) / 5e-9
    if slope.size == 0:
        raise ParameterError("no samples after the jump")
    slew = float(np.max(np.abs(slope)))

    # time constant: from the first 3% to the first 0.1% of the excursion after the jump
    residual = np.abs(after - final) / abs(excursion)
    high, low = SETTLE_BAND
    near = np.flatnonzero(residual < high)
    if near.size == 0:
        raise ParameterError("step never comes within 3% of its end value")
    settled = np.flatnonzero(residual[near[0]:] < low)
    if settled.size == 0:
        raise ParameterError("step never settles to 0.1% of its excursion")
    tau = max(int(settled[0]), 1) * 0.5e-9 / math.log(high / low)
    return {"slew": slew, "tau": tau, "ratio": excursion / change}


def settling(time, phase, output, vdd):
    """Slowest slew rate, longest time constant and shortest phase over the bench's two steps."""
    time, phase, output = (np.asarray(a, float) for a in (time, phase, output))
    if time.size < 100 or not np.all(np.diff(time) > 0):
        raise ParameterError("step waveform needs increasing time samples")
    results = []
    for cycle in STEP_CYCLES:
        edge = crossing(time, phase, vdd / 2, PERIOD / 2 + cycle * PERIOD, rising=True)
        end = crossing(time, phase, vdd / 2, edge, rising=False)
        result = step_response(time, output, edge, end)
        result["phase_time"] = end - edge
        results.append(result)
    return {"slew": min(r["slew"] for r in results), "tau": max(r["tau"] for r in results),
            "ratio": max(r["ratio"] for r in results),
            "phase_time": min(r["phase_time"] for r in results)}


def noise_split(frequency, density, band=FLICKER_FIT):
    """1/f coefficient K (V^2) and the white variance of the rest, integrated over every frequency.

    The density is fitted as W^2 + K/f inside the band; what lies above K/f at any frequency
    counts as the sampled thermal noise.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 20 or frequency.shape != power.shape or not np.all(np.diff(frequency) > 0):
        raise ParameterError("noise spectrum needs twenty or more increasing frequencies")
    if not np.all(np.isfinite(power)):
        raise ParameterError("noise spectrum not finite")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise ParameterError("too few noise points in the 1/f band")
    matrix = np.vstack([np.ones(inside.sum()), 1.0 / frequency[inside]]).T
    (white, flicker), *_ = np.linalg.lstsq(matrix, power[inside], rcond=None)
    flicker = max(float(flicker), 0.0)
    thermal = np.trapezoid(np.maximum(power - flicker / frequency, 0.0), frequency)
    return {"flicker": flicker, "thermal": math.sqrt(thermal), "white": math.sqrt(max(white, 0.0))}


# Block runs

def capacitance_deck(vdd):
    """Capacitances of both integrators at 100 kHz, phi2 with the bit at 1, from reactive currents."""
    vcm = vdd / 2
    return f"""FLANDS model capacitances
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
iref iref 0 10u
rref iref 0 10meg
xbias iref ibias1 ibias2 vdd 0 flands_bias

* int1: Cs1 on vrefp, Cr on res, sum and out held at vcm
vin1 vin1 0 {vcm}
vcm1 vcm1 0 {vcm}
vrefp1 vrefp1 0 dc {vcm + 0.5} ac 0
vrefn1 vrefn1 0 {vcm - 0.5}
vres1 res1 0 dc {vcm} ac 0
vout1 out1 0 dc {vcm} ac 0
vsum1 sum1 0 dc {vcm} ac 0
xint1 vin1 vcm1 vrefp1 vrefn1 res1 out1 out1 sum1 ibias1 lo hi hi lo lo hi hi lo
+ lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi vdd 0 flands_int1

* int2: DAC half on vrefp, the other half on vcm
vin2 vin2 0 {vcm}
vcm2 vcm2 0 dc {vcm} ac 0
vrefp2 vrefp2 0 dc {vcm + 0.5} ac 0
vrefn2 vrefn2 0 {vcm - 0.5}
vout2 out2 0 dc {vcm} ac 0
vsum2 sum2 0 dc {vcm} ac 0
xint2 vin2 vcm2 vrefp2 vrefn2 out2 out2 sum2 ibias2 lo hi hi lo lo hi hi lo
+ hi lo lo hi lo hi vdd 0 flands_int2

.control
op
foreach source vsum1 vout1 vrefp1 vres1 vsum2 vout2 vrefp2 vcm2
  alter $source acmag = 1
  ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
  let current1 = imag(i(vsum1))
  let current2 = imag(i(vsum2))
  echo "@@ $source"
  print current1 current2
  alter $source acmag = 0
end
.endc
.end
"""


def capacitances(output):
    """Capacitances (F) read from the capacitance deck's output."""
    blocks = re.split(r"(?m)^@@ (\S+)\s*$", output)
    found = {}
    for index in range(1, len(blocks) - 1, 2):
        values = printed(blocks[index + 1], ("current1", "current2"))
        if len(values["current1"]) != 1 or len(values["current2"]) != 1:
            raise ParameterError(f"capacitance run {blocks[index]} printed no currents")
        found[blocks[index]] = (values["current1"][0], values["current2"][0])
    expected = ("vsum1", "vout1", "vrefp1", "vres1", "vsum2", "vout2", "vrefp2", "vcm2")
    if tuple(found) != expected:
        raise ParameterError(f"capacitance runs {tuple(found)}, expected {expected}")
    omega = 2 * math.pi * PROBE_FREQUENCY
    first = {name: abs(found[name][0]) / omega for name in expected[:4]}
    second = {name: abs(found[name][1]) / omega for name in expected[4:]}
    result = {
        "int1_ci": first["vout1"], "int1_cs": first["vrefp1"], "int1_cr": first["vres1"],
        "int2_ci": second["vout2"], "int2_cs_dac": second["vrefp2"], "int2_cs_vcm": second["vcm2"],
    }
    result["int1_cp"] = first["vsum1"] - result["int1_ci"] - result["int1_cs"] - result["int1_cr"]
    result["int2_cp"] = second["vsum2"] - result["int2_ci"] - result["int2_cs_dac"] - result["int2_cs_vcm"]
    for name, value in result.items():
        if not value > 0:
            raise ParameterError(f"{name} is {value:.3g} F, expected a positive capacitance")
    return result


def error_control():
    levels = " ".join(f"{level:g}" for level in LEVELS)
    return f"""
foreach level {levels}
  alterparam shift = $level
  reset
  op
  let out_level = v(out) - v(vcm)
  let sum_level = v(sum) - v(vcm)
  print out_level sum_level
end
"""


def error_fit(folder, name, bench, header, netlist):
    """Summing-node error polynomial of an integrator, from its AC bench's circuit at DC."""
    text = with_includes(with_control((BENCHES / bench).read_text(), error_control()), header, netlist)
    values = printed(run_deck(folder, name, text), ("out_level", "sum_level"))
    if len(values["out_level"]) != len(LEVELS) or len(values["sum_level"]) != len(LEVELS):
        raise ParameterError(f"{name}: {len(values['out_level'])} operating points, expected {len(LEVELS)}")
    return error_polynomial(values["out_level"], values["sum_level"]), values


def noise_fit(folder, name, bench, header, netlist):
    """Noise of an integrator in phi2, from its AC bench's circuit.

    The thermal part is the white noise across the integrating capacitor (out to sum), whose
    charge is what the end of phi2 leaves behind; the 1/f part is the summing node's against vcm.
    """
    spectra = {}
    for label, probe in (("across", "v(out,sum)"), ("summing", "v(sum,vcm)")):
        control = f"""
alter @vrefp_src[acmag] = 1
noise {probe} vrefp_src dec 20 {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata noise.txt onoise_spectrum
"""
        text = sparse_solver(with_includes(with_control((BENCHES / bench).read_text(), control), header, netlist))
        run_deck(folder, f"{name}_{label}", text)
        data = read_table(pathlib.Path(folder) / f"{name}_{label}" / "noise.txt", 2)
        spectra[label] = noise_split(data[:, 0], data[:, 1])
    return {"thermal": spectra["across"]["thermal"], "flicker": spectra["summing"]["flicker"]}


def step_fit(folder, name, bench, header, netlist, vdd):
    """Slew rate, time constant and phase time of an integrator from its step bench."""
    text = with_includes(first_steps((BENCHES / bench).read_text()), header, netlist)
    run_deck(folder, name, text)
    data = read_table(pathlib.Path(folder) / name / "step.txt", 4, min_rows=100)
    return settling(data[:, 0], data[:, 1], data[:, 3], vdd)


def comparator_offset(folder, header, netlist):
    """Input-referred comparator offset (V) from its offset bench."""
    text = with_includes((BENCHES / "comparator_offset.sp").read_text(), header, netlist)
    values = printed(run_deck(folder, "comparator_offset", text), ("offset_mv",))["offset_mv"]
    if len(values) != 1:
        raise ParameterError(f"comparator offset bench printed {len(values)} offsets, expected 1")
    return values[0] * 1e-3


def block_parameters(parameters, folder, header, netlist, vdd, log, version):
    """The integrators' and the comparator's parameters from one version's block benches, added to parameters.

    version maps "label", "capacitance" (deck text and reader), "benches" (AC and step deck of each
    integrator) and the "error", "noise" and "step" fits.
    """
    label = version["label"]
    deck, reader = version["capacitance"]
    log(f"{label}: capacitances at 100 kHz")
    parameters.update(reader(run_deck(folder, "capacitance", with_includes(deck(vdd), header, netlist))))

    for index, (ac, step) in enumerate(version["benches"], 1):
        prefix = f"int{index}"
        log(f"{label}: {prefix} summing-node error at {len(LEVELS)} output levels")
        coefficients, _ = version["error"](folder, f"{prefix}_error", ac, header, netlist)
        for order, value in enumerate(coefficients):
            parameters[f"{prefix}_error{order}"] = float(value)
        log(f"{label}: {prefix} summing-node noise")
        noise = version["noise"](folder, f"{prefix}_noise", ac, header, netlist)
        parameters[f"{prefix}_thermal"] = noise["thermal"]
        parameters[f"{prefix}_flicker"] = noise["flicker"]
        log(f"{label}: {prefix} step")
        steps = version["step"](folder, f"{prefix}_step", step, header, netlist, vdd)
        parameters[f"{prefix}_slew"] = steps["slew"]
        parameters[f"{prefix}_tau"] = steps["tau"]
        parameters[f"{prefix}_slew_ratio"] = steps["ratio"]
        if index == 1:
            parameters["phase_time"] = steps["phase_time"]

    log(f"{label}: comparator offset")
    parameters["comparator_offset"] = comparator_offset(folder, header, netlist)
    parameters["comparator_noise"] = COMPARATOR_NOISE
    return parameters


def extract(folder, header, netlist, vdd, temperature, log=print):
    """Every model parameter at one corner, from the block benches."""
    parameters = {"sides": 1, "chop": 0, "vdd": vdd, "reference": 0.5, "temperature": temperature + CELSIUS}
    return block_parameters(parameters, folder, header, netlist, vdd, log, {
        "label": "model parameters", "capacitance": (capacitance_deck, capacitances),
        "benches": (("int1_ac.sp", "int1_step.sp"), ("int2_ac.sp", "int2_step.sp")),
        "error": error_fit, "noise": noise_fit, "step": step_fit})


def check_choices(parameters, where):
    for name, allowed in CHOICES.items():
        if parameters[name] not in allowed:
            raise ParameterError(f"{where}: {name} is {parameters[name]!r}, expected "
                                 + " or ".join(f"{value:g}" for value in allowed))


def write(path, parameters):
    """A parameter file of every name, single-ended or fully differential alike."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    check_choices(parameters, path)
    with open(path, "w") as handle:
        for name in NAMES:
            value = parameters[name]
            if not math.isfinite(value):
                raise ParameterError(f"{name} is not finite")
            handle.write(f"{name} {value:.9e}\n")


def read(path):
    """Parameters of a file that write made; every name must be there, once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES or fields[0] in parameters:
            raise ParameterError(f"{path}:{number}: unparsed line {line!r}")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"{path}: parameters missing: {', '.join(missing)}")
    check_choices(parameters, path)
    return parameters


# Fully differential version

def fd_capacitance_deck(vdd):
    """Side p's capacitances of both fd integrators at 100 kHz, phi2 with the bit at 1, from reactive currents."""
    vcm = vdd / 2
    return f"""FLANDS fd model capacitances
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
iref iref 0 10u
rref iref 0 10meg
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd 0 flands_fd_bias

* int1: side p's Cs1 on vrefp, Cr on resp, both sides' summing nodes and outputs held at vcm
vin1 vin1 0 {vcm}
vcm1 vcm1 0 {vcm}
vrefp1 vrefp1 0 dc {vcm + 0.5} ac 0
vrefn1 vrefn1 0 {vcm - 0.5}
vres1p res1p 0 dc {vcm} ac 0
vres1n res1n 0 {vcm}
vout1p out1p 0 dc {vcm} ac 0
vout1n out1n 0 {vcm}
vsum1p sum1p 0 dc {vcm} ac 0
vsum1n sum1n 0 {vcm}
lcmfb1 vbcm1 cmfb1 1g
xint1 vin1 vin1 vcm1 vrefp1 vrefn1 res1p res1n out1p out1n out1p out1n sum1p sum1n cmfb1 vbcm1 ibias1 ibcm1
+ lo hi hi lo lo hi hi lo
+ lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi
+ hi lo lo hi lo hi vdd 0 flands_fd_int1

* int2: side p's DAC half on vrefp, the other half on vcm
vin2 vin2 0 {vcm}
vcm2 vcm2 0 dc {vcm} ac 0
vrefp2 vrefp2 0 dc {vcm + 0.5} ac 0
vrefn2 vrefn2 0 {vcm - 0.5}
vout2p out2p 0 dc {vcm} ac 0
vout2n out2n 0 {vcm}
vsum2p sum2p 0 dc {vcm} ac 0
vsum2n sum2n 0 {vcm}
lcmfb2 vbcm2 cmfb2 1g
xint2 vin2 vin2 vcm2 vrefp2 vrefn2 out2p out2n out2p out2n sum2p sum2n cmfb2 vbcm2 ibias2 ibcm2
+ lo hi hi lo lo hi hi lo
+ hi lo lo hi lo hi vdd 0 flands_fd_int2

.control
op
foreach source vsum1p vout1p vrefp1 vres1p vsum2p vout2p vrefp2 vcm2
  alter $source acmag = 1
  ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
  let current1 = imag(i(vsum1p))
  let current2 = imag(i(vsum2p))
  echo "@@ $source"
  print current1 current2
  alter $source acmag = 0
end
.endc
.end
"""


def fd_capacitances(output):
    """Side p's capacitances (F), under the single-ended names."""
    renamed = re.sub(r"(?m)^@@ v(sum|out|res)(\d)p\s*$", r"@@ v\1\2", output)
    return capacitances(renamed)


def fd_error_control():
    """Each side's shift is one of LEVELS, so the differential output spans twice their range."""
    levels = " ".join(f"{level:g}" for level in LEVELS)
    return f"""
foreach level {levels}
  alterparam shift = $level
  reset
  op
  let out_level = v(outp) - v(outn)
  let sum_level = v(sump) - v(sumn)
  print out_level sum_level
end
"""


def fd_error_fit(folder, name, bench, header, netlist):
    """Differential summing-node error polynomial of an fd integrator, from its AC bench's circuit at DC."""
    text = with_includes(with_control((BENCHES / bench).read_text(), fd_error_control()), header, netlist)
    values = printed(run_deck(folder, name, text), ("out_level", "sum_level"))
    if len(values["out_level"]) != len(LEVELS) or len(values["sum_level"]) != len(LEVELS):
        raise ParameterError(f"{name}: {len(values['out_level'])} operating points, expected {len(LEVELS)}")
    return error_polynomial(values["out_level"], values["sum_level"]), values


# Controlled sources of gain 1 are noiseless: they form the differential voltages that .noise reads.
FD_NOISE_PROBES = """
* differential probes for .noise
e_across_p across_p 0 outp sump 1
e_across across across_p sumn outn 1
e_summing summing 0 sump sumn 1
"""


def fd_noise_fit(folder, name, bench, header, netlist):
    """Differential noise of an fd integrator in phi2: thermal across both integrating capacitors, 1/f at the summing nodes."""
    base = (BENCHES / bench).read_text()
    where = base.index(".control")
    base = base[:where] + FD_NOISE_PROBES + "\n" + base[where:]
    spectra = {}
    for label, probe in (("across", "v(across)"), ("summing", "v(summing)")):
        control = f"""
alter @vrefp_src[acmag] = 1
noise {probe} vrefp_src dec 20 {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata noise.txt onoise_spectrum
"""
        text = sparse_solver(with_includes(with_control(base, control), header, netlist))
        run_deck(folder, f"{name}_{label}", text)
        data = read_table(pathlib.Path(folder) / f"{name}_{label}" / "noise.txt", 2)
        spectra[label] = noise_split(data[:, 0], data[:, 1])
    return {"thermal": spectra["across"]["thermal"], "flicker": spectra["summing"]["flicker"]}


def fd_step_fit(folder, name, bench, header, netlist, vdd):
    """Slew rate, time constant and phase time of an fd integrator's differential output from its step bench."""
    text = with_includes(first_steps((BENCHES / bench).read_text()), header, netlist)
    run_deck(folder, name, text)
    data = read_table(pathlib.Path(folder) / name / "step.txt", 6, min_rows=100)
    return settling(data[:, 0], data[:, 1], data[:, 3] - data[:, 5], vdd)


def extract_fd(folder, header, netlist, vdd, temperature, log=print):
    """Every model parameter of the fully differential version at one corner, from the fd block benches.

    Capacitances are side p's; levels, errors, noise and steps are differential.
    """
    parameters = {"sides": 2, "chop": 1, "vdd": vdd, "reference": 1.0, "temperature": temperature + CELSIUS}
    return block_parameters(parameters, folder, header, netlist, vdd, log, {
        "label": "fd model parameters", "capacitance": (fd_capacitance_deck, fd_capacitances),
        "benches": (("fd_int1_ac.sp", "fd_int1_step.sp"), ("fd_int2_ac.sp", "fd_int2_step.sp")),
        "error": fd_error_fit, "noise": fd_noise_fit, "step": fd_step_fit})
