"""Noise estimate of the FLANDS modulator"""

import math
import os
import re
import resource
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402
import tables  # noqa: E402

CORNERS = ("ss_cold", "ss_hot")
CLOCK = 1.024e6
OSR = 128
SAMPLES = 65536
TONE_BIN = 67
BAND_BINS = (3, 256)
# Blackman's main lobe spans three bins each side of the tone
SIGNAL_HALF_WIDTH = 3
FULL_SCALE = 0.5
AMPLITUDE = 0.5
SIGNAL_RMS = AMPLITUDE * FULL_SCALE / math.sqrt(2)
COEFFICIENTS = {"a1": 0.25, "a2": 0.25, "b2": 0.125}
RUNS = 16
SEED = 20261225
START_STATE = 0.1
AIM_DB = 82.0
DISTORTION_BUDGET = 3e-6
# Not simulated: an assumed input-referred noise of the StrongARM; the loop shapes it twice
COMPARATOR_NOISE = 1e-3
LEVER_AREA = 1.5
LEVER_OPTIONS = {
    "mirrors M3-M8": ("M3", "M4", "M5", "M6", "M7", "M8"),
    "pair and mirrors M1-M8": ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"),
}
CAPACITANCE_PROBE = 1e5
UNIT_TOLERANCE = 0.01

INT1 = os.path.join(tables.PROJECT, "circuits", "flands_int1.spice")
INT2 = os.path.join(tables.PROJECT, "circuits", "flands_int2.spice")
MIM = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1"
                 r"\s+w=([\d.]+)\s+l=([\d.]+)\s*$", re.IGNORECASE)
KIT_PARAMETER = (r"\.param\s+{name}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*"
                 r"\s*([-+\d.eE]+)\s*\}}")


class NoiseError(RuntimeError):
    pass


def bin_frequency(index):
    return index * CLOCK / SAMPLES


def kit_density(passives):
    """Area capacitance (F/um^2) and edge growth (um) of cap_mim_m3_1 at a passive corner."""
    path = os.path.join(tables.kit_folder(), f"parameters_cap_{passives}.spice")
    if not os.path.isfile(path):
        raise NoiseError(f"kit capacitor parameters missing: {path}")
    with open(path) as handle:
        text = handle.read()
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(KIT_PARAMETER.format(name=name), text)
        if not found:
            raise NoiseError(f"{path}: {name} not found")
        values.append(float(found[1]) + float(found[2]))
    return values[0], values[1] * 1e6


def mim_units(path):
    """(top net, bottom net, w, l) of every cap_mim_m3_1 line of a netlist."""
    if not os.path.isfile(path):
        raise NoiseError(f"netlist missing: {path}")
    units = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if "cap_mim_m3_1" not in line.lower() or line.startswith("*"):
                continue
            found = MIM.match(line)
            if not found:
                raise NoiseError(f"{path}:{number}: unparsed capacitor line {line!r}")
            units.append((found[1].lower(), found[2].lower(), float(found[3]), float(found[4])))
    if not units:
        raise NoiseError(f"{path}: no cap_mim_m3_1")
    return units


def mim_total(units, top, bottoms, density):
    area, grow = density
    return sum(area * (w + grow) * (l + grow) for first, second, w, l in units
               if first == top and second in bottoms)


def check_ratio(path, name, value, expected):
    if value <= 0:
        raise NoiseError(f"{path}: {name} has no capacitor")
    if abs(value / expected - 1) > UNIT_TOLERANCE:
        raise NoiseError(f"{path}: {name} is {value:.4g}, expected {expected:.4g}")


def first_capacitors(path, passives):
    """Cs1 (groups A and B), Ci1 and Cr of the first integrator at a passive corner."""
    units = mim_units(path)
    density = kit_density(passives)
    group_a = mim_total(units, "top", ("bota",), density)
    group_b = mim_total(units, "top", ("botb",), density)
    integrating = mim_total(units, "sum", ("fb",), density)
    resonator = mim_total(units, "top", ("rbot",), density)
    sampling = group_a + group_b
    for name, value in (("group A of Cs1", group_a), ("group B of Cs1", group_b),
                        ("Ci1", integrating), ("Cr", resonator)):
        if value <= 0:
            raise NoiseError(f"{path}: {name} has no capacitor")
    check_ratio(path, "group A : group B", group_a / group_b, 5 / 3)
    check_ratio(path, "Cs1 / Ci1", sampling / integrating, COEFFICIENTS["a1"])
    return {"cs1": sampling, "ci1": integrating, "cr": resonator, "g": resonator / integrating}


def second_capacitors(path, passives):
    """Cs2 (both halves) and Ci2 of the second integrator at a passive corner."""
    units = mim_units(path)
    density = kit_density(passives)
    dac_half = mim_total(units, "top", ("bota",), density)
    vcm_half = mim_total(units, "top", ("botb",), density)
    integrating = mim_total(units, "sum", ("fb",), density)
    for name, value in (("DAC half of Cs2", dac_half), ("vcm half of Cs2", vcm_half),
                        ("Ci2", integrating)):
        if value <= 0:
            raise NoiseError(f"{path}: {name} has no capacitor")
    check_ratio(path, "Cs2 halves", dac_half / vcm_half, 1.0)
    check_ratio(path, "Cs2 / Ci2", (dac_half + vcm_half) / integrating, COEFFICIENTS["a2"])
    return {"cs2": dac_half + vcm_half, "ci2": integrating}


def simulate_loop(g, phases, states, amplitude=AMPLITUDE, tone_bin=TONE_BIN, samples=SAMPLES):
    """Bits of the difference-equation loop, one column a run (full-scale units).

    y2[n+1] = y2[n] + a2 y1[n] - b2 d[n]; y1[n+1] = y1[n] + a1 (x[n] - d[n]) - g y2[n+1],
    d[n] = sign(y2[n]), as the plan's loop with the resonator.
    """
    a1, a2, b2 = COEFFICIENTS["a1"], COEFFICIENTS["a2"], COEFFICIENTS["b2"]
    phases = np.asarray(phases, dtype=float)
    index = np.arange(samples)[:, None]
    tone = amplitude * np.sin(2 * np.pi * tone_bin * index / samples + phases[None, :])
    first = np.array(states[0], dtype=float)
    second = np.array(states[1], dtype=float)
    bits = np.empty((samples, len(phases)))
    for step in range(samples):
        bit = np.where(second >= 0, 1.0, -1.0)
        bits[step] = bit
        second = second + a2 * first - b2 * bit
        first = first + a1 * (tone[step] - bit) - g * second
    if not np.all(np.isfinite(bits)):
        raise NoiseError("loop output not finite")
    return bits


def measure_tone(signal, tone_bin=TONE_BIN):
    """Signal and in-band noise power (V^2) of each column, Blackman window, bins 3 to 256.

    The tone's bins are its main lobe; every other counted bin is noise or distortion.
    """
    data = np.asarray(signal, dtype=float)
    if data.ndim == 1:
        data = data[:, None]
    if data.ndim != 2 or data.shape[0] != SAMPLES:
        raise NoiseError(f"expected {SAMPLES} samples a run, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise NoiseError("samples not finite")
    low, high = BAND_BINS
    if not low + SIGNAL_HALF_WIDTH <= tone_bin <= high - SIGNAL_HALF_WIDTH:
        raise NoiseError(f"tone bin {tone_bin} outside the band")
    window = np.blackman(SAMPLES)
    spectrum = np.fft.rfft(data * window[:, None], axis=0)
    power = 2 * np.abs(spectrum) ** 2 / (SAMPLES * np.sum(window ** 2))
    tone = slice(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    band = np.zeros(power.shape[0], dtype=bool)
    band[low:high + 1] = True
    peaks = low + np.argmax(power[low:high + 1], axis=0)
    if np.any(peaks != tone_bin):
        raise NoiseError(f"largest in-band bin {sorted(set(peaks.tolist()))} is not the tone bin "
                         f"{tone_bin}")
    band[tone] = False
    return power[tone].sum(axis=0), power[band].sum(axis=0)


def quantization(g, runs=RUNS, seed=SEED, amplitude=AMPLITUDE, tone_bin=TONE_BIN):
    """Mean in-band quantization noise over seeded start phases and integrator states."""
    if runs < 8:
        raise NoiseError("the estimate needs at least eight runs")
    generator = np.random.default_rng(seed)
    phases = 2 * np.pi * (np.arange(runs) + generator.uniform(0, 1, runs)) / runs
    states = generator.uniform(-START_STATE, START_STATE, (2, runs))
    bits = simulate_loop(g, phases, states, amplitude, tone_bin)
    signal, noise = measure_tone(FULL_SCALE * bits, tone_bin)
    each = 10 * np.log10(signal / noise)
    mean = float(np.mean(noise))
    error = float(np.std(noise, ddof=1)) / math.sqrt(runs)
    return {"power": mean, "rms": math.sqrt(mean), "signal": float(np.mean(signal)),
            "sqnr_db": 10 * math.log10(SIGNAL_RMS ** 2 / mean), "runs": runs,
            "error_db": 10 * math.log10(1 + error / mean), "each_db": each,
            "least_db": float(each.min()), "most_db": float(each.max())}


def snr_db(rms):
    return 20 * math.log10(SIGNAL_RMS / rms)


def total(rows):
    """Root sum of squares of the rows' rms and the SNDR it allows."""
    values = list(rows)
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseError("rows must be finite and not negative")
    rms = math.sqrt(sum(value ** 2 for value in values))
    return rms, snr_db(rms)


def sampled_kt_c(capacitance, temperature):
    """In-band rms of 2kT/C per sample over the OSR."""
    return math.sqrt(2 * sizing.BOLTZMANN * (temperature + sizing.CELSIUS) / capacitance / OSR)


def first_order_share(variance):
    """In-band rms at the input of white samples added at int2's input, shaped by int1.

    Referred through a1 z^-1/(1 - z^-1), the samples reach the input as (1 - z^-1)/a1.
    """
    frequency = np.linspace(bin_frequency(BAND_BINS[0]), CLOCK / (2 * OSR), 2001)
    shaping = (2 * np.sin(np.pi * frequency / CLOCK) / COEFFICIENTS["a1"]) ** 2
    return math.sqrt(variance * 2 / CLOCK * np.trapezoid(shaping, frequency))


def second_order_share(variance):
    """In-band rms at the input of white samples added at the comparator, shaped twice."""
    frequency = np.linspace(bin_frequency(BAND_BINS[0]), CLOCK / (2 * OSR), 2001)
    shaping = (4 * np.sin(np.pi * frequency / CLOCK) ** 2
               / (COEFFICIENTS["a1"] * COEFFICIENTS["a2"])) ** 2
    return math.sqrt(variance * 2 / CLOCK * np.trapezoid(shaping, frequency))


def shaped_flicker(frequency, density, white):
    """In-band 1/f at the input of a noise density at int2's input, shaped by int1."""
    grid = np.linspace(bin_frequency(BAND_BINS[0]), CLOCK / (2 * OSR), 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    shaping = (2 * np.sin(np.pi * grid / CLOCK) / COEFFICIENTS["a1"]) ** 2
    return math.sqrt(np.trapezoid(np.maximum(power - white ** 2, 0.0) * shaping, grid))


def noise_density(corner, name, spec, netlist, folder):
    """Input-referred noise density of an OTA from ngspice .noise, as sizing's bench runs it."""
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(netlist, os.path.join(folder, "ota.spice"))
    lines = [f"FLANDS {name} noise"] + sizing.bench_lines(corner, name, spec, folder, 0.0)
    raw = os.path.join(folder, "noise.raw")
    lines += [".control", "noise v(out) vinp dec 40 10 10meg", "setplot noise1",
              "set filetype=binary", f"write {raw} inoise_spectrum", ".endc", ".end"]
    if os.path.exists(raw):
        os.remove(raw)
    sizing.run_ngspice("\n".join(lines) + "\n", folder)
    vectors = tables.read_raw(raw)
    if "frequency" not in vectors or "inoise_spectrum" not in vectors:
        raise NoiseError(f"{name} noise output lacks frequency or inoise_spectrum")
    frequency = np.abs(vectors["frequency"])
    density = np.abs(vectors["inoise_spectrum"])
    split = sizing.flicker_split(frequency, density,
                                 band=(bin_frequency(BAND_BINS[0]), CLOCK / (2 * OSR)))
    return dict(split, frequency=frequency, density=density)


def loop_capacitances(corner, folder):
    """Feedback factor and effective load of int1's integrating loop (phi2) from ngspice.

    The deck holds out and sum at vcm and reads the capacitive currents at 100 kHz: first sum
    driven (total at sum), then out driven (total at out, and Ci1 as the current into sum).
    """
    os.makedirs(folder, exist_ok=True)
    vdd = tables.CORNERS[corner]["vdd"]
    vcm = vdd / 2
    circuits = os.path.join(tables.PROJECT, "circuits")
    lines = [f"FLANDS int1 loop capacitances at {corner}"] + tables.model_lines(corner)
    lines.append(f".include {tables.kit_folder()}/models_capacitors.spice")
    lines += [f".include {circuits}/{name}.spice" for name in
              ("flands_tg", "flands_ota1", "flands_ota2", "flands_bias", "flands_int1",
               "flands_int2")]
    lines += [
        f"vdd vdd 0 {vdd:g}", f"vhi hi 0 {vdd:g}", "vlo lo 0 0",
        f"vcm_src vcm_s 0 {vcm:g}", "rcm vcm_s vcm 200",
        f"vrefp_src vrefp_s 0 {vcm + 0.5:g}", "rrefp vrefp_s vrefp 200",
        f"vrefn_src vrefn_s 0 {vcm - 0.5:g}", "rrefn vrefn_s vrefn 200",
        f"vin_src vin_s 0 {vcm:g}", "rin vin_s vin 1k",
        "iref iref 0 10u", "rref iref 0 10meg",
        "xbias iref ibias1 ibias2 vdd 0 flands_bias",
        "* phi2 with the bit at 1: both groups of Cs1 at vrefp, Cr at y2, reset open",
        "xdut vin vcm vrefp vrefn res out out sum ibias1 lo hi hi lo lo hi hi lo",
        "+ lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi vdd 0 flands_int1",
        f"vres res 0 {vcm:g}",
        f"vout out 0 dc {vcm:g} ac 0",
        f"vsum sum 0 dc {vcm:g} ac 1",
        "* next stage in phi2, its input switches open, held in reset for a DC point",
        "xload out vcm vrefp vrefn y2 y2 y2sum ibias2 lo hi hi lo lo hi hi lo",
        "+ lo hi lo hi hi lo vdd 0 flands_int2",
        ".control", "op",
        f"ac lin 1 {CAPACITANCE_PROBE:g} {CAPACITANCE_PROBE:g}",
        "print imag(i(vsum)) imag(i(vout))",
        "alter vsum acmag=0", "alter vout acmag=1",
        f"ac lin 1 {CAPACITANCE_PROBE:g} {CAPACITANCE_PROBE:g}",
        "print imag(i(vsum)) imag(i(vout))",
        ".endc", ".end",
    ]
    text = sizing.run_ngspice("\n".join(lines) + "\n", folder)
    values = []
    for line in text.splitlines():
        key, separator, value = line.partition(" = ")
        if separator and key.strip().lower() in ("imag(i(vsum))", "imag(i(vout))"):
            try:
                values.append(float(value.split()[0]))
            except (ValueError, IndexError):
                raise NoiseError(f"unparsed capacitance print {line!r}")
    if len(values) != 4:
        raise NoiseError(f"capacitance deck printed {len(values)} currents, expected 4")
    omega = 2 * math.pi * CAPACITANCE_PROBE
    at_sum = abs(values[0]) / omega
    at_out = abs(values[3]) / omega
    across = abs(values[2]) / omega
    return {"sum": at_sum, "out": at_out, "across": across, "feedback": across / at_sum,
            "load": at_out - across ** 2 / at_sum}


def ota_result(lookup, corner, name):
    """Table evaluation of the committed OTA netlist at one corner."""
    devices = sizing.read_subcircuit(os.path.join(tables.PROJECT, "circuits", f"{name}.spice"),
                                     name)["devices"]
    sizes = {device_name: {key: device[key] for key in ("device", "w", "l", "nf")}
             for device_name, device in devices.items()}
    return sizes, sizing.evaluate_corner(lookup, corner, sizes, sizing.OTAS[name])


def scaled_sizes(sizes, names, factor):
    """The same devices with gate area times factor, by fingers of the same width and length."""
    scaled = {name: dict(size) for name, size in sizes.items()}
    for name in names:
        size = sizes[name]
        fingers = size["nf"] * factor
        if abs(fingers - round(fingers)) > 1e-9:
            raise NoiseError(f"{name}: {size['nf']:g} fingers do not scale by {factor:g}")
        scaled[name] = dict(size, nf=int(round(fingers)), w=round(size["w"] * factor, 4))
    return scaled


def corner_estimate(corner, lookup, folder, log):
    """Every row of the noise table at one corner, with the numbers each one used."""
    setting = tables.CORNERS[corner]
    passives = setting["passives"]
    temperature = setting["temp"]
    log(f"{corner}: {temperature:g} C, vdd {setting['vdd']:g} V, {passives} capacitance")

    # capacitors from the netlists
    first = first_capacitors(INT1, passives)
    second = second_capacitors(INT2, passives)
    log(f"  netlists at the kit's {passives} MIM density: Cs1 {first['cs1'] * 1e12:.3f} pF, "
        f"Ci1 {first['ci1'] * 1e12:.3f} pF, Cr {first['cr'] * 1e15:.2f} fF, g = Cr/Ci1 "
        f"{first['g']:.3e}; Cs2 {second['cs2'] * 1e12:.3f} pF, Ci2 {second['ci2'] * 1e12:.3f} pF")

    # quantization
    started = time.process_time()
    quantized = quantization(first["g"])
    log(f"  quantization: {quantized['runs']} runs of {SAMPLES} samples, SQNR of the mean noise "
        f"power {quantized['sqnr_db']:.2f} dB (standard error of the mean "
        f"{quantized['error_db']:.2f} dB), single runs {quantized['least_db']:.2f} to "
        f"{quantized['most_db']:.2f} dB ({time.process_time() - started:.1f} CPU s)")

    # kT/C of Cs1
    sampling = sampled_kt_c(first["cs1"], temperature)

    # int1's integrating loop
    loop = loop_capacitances(corner, os.path.join(folder, "loop"))
    if abs(loop["across"] / first["ci1"] - 1) > UNIT_TOLERANCE:
        raise NoiseError(f"{corner}: Ci1 from ngspice {loop['across'] * 1e12:.3f} pF against "
                         f"{first['ci1'] * 1e12:.3f} pF from the netlist")
    sizes1, result1 = ota_result(lookup, corner, "flands_ota1")
    old = result1["loops"]["integrating"]
    log(f"  int1 phi2 loop (ngspice, 100 kHz): {loop['sum'] * 1e12:.3f} pF at sum, "
        f"{loop['out'] * 1e12:.3f} pF at out, Ci1 {loop['across'] * 1e12:.3f} pF: beta "
        f"{loop['feedback']:.3f}, CL,eff {loop['load'] * 1e12:.3f} pF "
        f"(sizing's fixed loop before the resonator: beta {old['feedback']:.2f}, CL,eff "
        f"{old['load'] * 1e12:.3f} pF)")

    # ota1 thermal and 1/f
    noise1 = noise_density(corner, "flands_ota1", sizing.OTAS["flands_ota1"],
                           os.path.join(tables.PROJECT, "circuits", "flands_ota1.spice"),
                           os.path.join(folder, "ota1"))
    gm1 = result1["transconductance"]
    recomputed = {"feedback": loop["feedback"], "load": loop["load"]}
    thermal_result = {"transconductance": gm1, "loops": {"integrating": recomputed}}
    thermal = sizing.sampled_from_floor(noise1["white"], thermal_result)
    previous = sizing.sampled_from_floor(noise1["white"], result1)
    log(f"  ota1 .noise: white {noise1['white'] * 1e9:.2f} nV/rtHz, Gm {gm1 * 1e6:.0f} uS "
        f"(tables); sampled thermal white^2 beta Gm/(4 CL,eff)/OSR {thermal * 1e6:.2f} uV "
        f"({previous * 1e6:.2f} uV with sizing's fixed loop); 1/f "
        f"{bin_frequency(BAND_BINS[0]):.1f} Hz to 4 kHz {noise1['flicker'] * 1e6:.2f} uV")

    # int2 and the comparator, shaped by the loop
    noise2 = noise_density(corner, "flands_ota2", sizing.OTAS["flands_ota2"],
                           os.path.join(tables.PROJECT, "circuits", "flands_ota2.spice"),
                           os.path.join(folder, "ota2"))
    _, result2 = ota_result(lookup, corner, "flands_ota2")
    loop2 = result2["loops"]["integrating"]
    variance2 = noise2["white"] ** 2 * loop2["feedback"] * result2["transconductance"] \
        / (4 * loop2["load"])
    kt_c2 = 2 * sizing.BOLTZMANN * (temperature + sizing.CELSIUS) / second["cs2"]
    thermal2 = first_order_share(variance2)
    sampling2 = first_order_share(kt_c2)
    flicker2 = shaped_flicker(noise2["frequency"], noise2["density"], noise2["white"])
    comparator = second_order_share(COMPARATOR_NOISE ** 2)
    second_share = math.sqrt(thermal2 ** 2 + sampling2 ** 2 + flicker2 ** 2 + comparator ** 2)
    log(f"  int2 (shaped by int1): ota2 white {noise2['white'] * 1e9:.1f} nV/rtHz, Gm "
        f"{result2['transconductance'] * 1e6:.0f} uS, beta {loop2['feedback']:.2f}, CL,eff "
        f"{loop2['load'] * 1e12:.2f} pF (int2 unchanged): sampled {thermal2 * 1e6:.3f} uV; kT/C "
        f"of Cs2 {sampling2 * 1e6:.3f} uV; ota2 1/f {flicker2 * 1e6:.3f} uV; comparator "
        f"{COMPARATOR_NOISE * 1e3:g} mV rms (assumed, not simulated), shaped twice "
        f"{comparator * 1e6:.3f} uV")
    resonator = math.sqrt(2 * sizing.BOLTZMANN * (temperature + sizing.CELSIUS) * first["cr"]
                          / OSR) / first["cs1"]
    log(f"  not in the table: kT/C of Cr referred to the input, 2kT Cr/Cs1^2/OSR, "
        f"{resonator * 1e6:.3f} uV")

    rows = {
        "quantization": quantized["rms"], "kT/C of Cs1": sampling, "ota1 thermal": thermal,
        "ota1 1/f": noise1["flicker"], "int2 and comparator": second_share,
        "distortion (budget)": DISTORTION_BUDGET,
    }
    return {"corner": corner, "rows": rows, "quantization": quantized, "first": first,
            "loop": loop, "sizes": sizes1, "result": result1, "noise": noise1, "gm": gm1}


def flicker_shares(corner, netlist, folder):
    """Share of each ota1 device in the in-band 1/f power at the output, from ngspice's summary."""
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(netlist, os.path.join(folder, "ota.spice"))
    spec = sizing.OTAS["flands_ota1"]
    lines = ["FLANDS flands_ota1 noise by device"]
    lines += sizing.bench_lines(corner, "flands_ota1", spec, folder, 0.0)
    lines += [".control", f"noise v(out) vinp dec 40 {bin_frequency(BAND_BINS[0]):g} "
              f"{CLOCK / (2 * OSR):g} 1", "setplot noise2", "print all", ".endc", ".end"]
    values = sizing.parse_prints(sizing.run_ngspice("\n".join(lines) + "\n", folder))
    flicker = {}
    for key, value in values.items():
        found = re.fullmatch(r"onoise_total\.m\.xota\.x(m\d+)\.msky130_fd_pr__\w+\.1overf", key)
        if found:
            flicker[found[1].upper()] = value ** 2
    names = sizing.ota_names(spec)
    if sorted(flicker) != sorted(names):
        raise NoiseError(f"{corner}: 1/f summary names {sorted(flicker)}, expected the OTA's {len(names)}")
    whole = sum(flicker.values())
    if whole <= 0:
        raise NoiseError(f"{corner}: no 1/f noise in the summary")
    return {name: value / whole for name, value in flicker.items()}


def lever(estimates, lookups, folder, log):
    """ota1's 1/f with the gate area of its 1/f-carrying devices times 1.5, on scaled copies.

    The thermal row follows the scaled copy's white floor and Gm, and its larger input
    capacitance is added at the summing node. Poles, margins and rules are the sizing
    script's table estimates over all four corners.
    """
    spec = sizing.OTAS["flands_ota1"]
    sizes = estimates[0]["sizes"]
    base_results, base_summary = sizing.evaluate(lookups, spec, sizes)
    variants = {"as built": (sizes, base_results, base_summary)}
    for label, names in LEVER_OPTIONS.items():
        scaled = scaled_sizes(sizes, names, LEVER_AREA)
        variants[label] = (scaled,) + sizing.evaluate(lookups, spec, scaled)

    log("  ota1                      lowest pole MHz   hold poles/fu   hold PM   "
        "integrating PM   input fF   rules")
    for label, (scaled, results, summary) in variants.items():
        log(f"  {label:<24}  {min(results['ss_hot']['poles'].values()) / 1e6:8.1f}"
            f"          {summary['pole_ratio']['hold']:5.2f}           "
            f"{summary['phase_margin']['hold']:4.0f}      "
            f"{summary['phase_margin']['integrating']:4.0f}"
            f"             {summary['input_capacitance'] * 1e15:5.0f}      "
            f"{', '.join(sizing.violations(spec, summary)) or 'all met'}")
    log("  (lowest pole at ss_hot; poles/fu and phase margins the least over the four corners)")

    outcomes = {}
    for estimate in estimates:
        corner = estimate["corner"]
        loop = estimate["loop"]
        for label, (scaled, results, summary) in list(variants.items())[1:]:
            scratch = os.path.join(folder, corner, "lever", label.split()[0])
            os.makedirs(scratch, exist_ok=True)
            netlist = os.path.join(scratch, "flands_ota1_scaled.spice")
            with open(netlist, "w") as handle:
                handle.write(sizing.subcircuit("flands_ota1", scaled))
            noise = noise_density(corner, "flands_ota1", spec, netlist, scratch)
            extra = results[corner]["input_capacitance"] - base_results[corner]["input_capacitance"]
            at_sum = loop["sum"] + extra
            feedback = loop["across"] / at_sum
            load = loop["out"] - loop["across"] ** 2 / at_sum
            thermal = sizing.sampled_from_floor(noise["white"], {
                "transconductance": results[corner]["transconductance"],
                "loops": {"integrating": {"feedback": feedback, "load": load}}})
            rows = dict(estimate["rows"], **{"ota1 thermal": thermal, "ota1 1/f": noise["flicker"]})
            rms, sndr = total(rows.values())
            outcomes[(corner, label)] = {"rows": rows, "rms": rms, "sndr": sndr}
            log(f"  {corner:<8} {label:<24}: 1/f {noise['flicker'] * 1e6:.2f} uV (from "
                f"{estimate['rows']['ota1 1/f'] * 1e6:.2f}), thermal {thermal * 1e6:.2f} uV (from "
                f"{estimate['rows']['ota1 thermal'] * 1e6:.2f}; white {noise['white'] * 1e9:.2f} "
                f"nV/rtHz, Gm {results[corner]['transconductance'] * 1e6:.0f} uS, beta "
                f"{feedback:.3f}); total {rms * 1e6:.2f} uV, SNDR {sndr:.2f} dB")
    return outcomes


def format_table(estimates):
    corners = [estimate["corner"] for estimate in estimates]
    header = f"  {'row':<24}" + "".join(f"  {corner + ' uV':>12}  {'SNR dB':>7}"
                                        for corner in corners)
    lines = [header]
    for name in estimates[0]["rows"]:
        line = f"  {name:<24}"
        for estimate in estimates:
            value = estimate["rows"][name]
            line += f"  {value * 1e6:12.2f}  {snr_db(value):7.2f}"
        lines.append(line)
    line = f"  {'total':<24}"
    for estimate in estimates:
        rms, sndr = total(estimate["rows"].values())
        line += f"  {rms * 1e6:12.2f}  {sndr:7.2f}"
    lines.append(line)
    return lines


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if len(argv) != 3:
        print("usage: noise.py TABLES_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    source, out = argv[1], argv[2]
    started = time.time()
    lines = []

    def log(message):
        print(message, flush=True)
        lines.append(message)

    try:
        aim = SIGNAL_RMS / 10 ** (AIM_DB / 20)
        log(f"FLANDS noise estimate, -6 dBFS ({SIGNAL_RMS:.4f} V rms), bins {BAND_BINS[0]} to "
            f"{BAND_BINS[1]} of {SAMPLES} at {CLOCK / 1e6:g} MHz, OSR {OSR}; aim {AIM_DB:g} dB "
            f"({aim * 1e6:.2f} uV)")
        folder = os.path.abspath(os.path.join(out, "scratch"))
        for corner in CORNERS:
            first_capacitors(INT1, tables.CORNERS[corner]["passives"])
            second_capacitors(INT2, tables.CORNERS[corner]["passives"])
        os.makedirs(folder, exist_ok=True)

        # ideal loop without the resonator, for reference
        plain = quantization(0.0)
        log(f"ideal loop without the resonator: SQNR {plain['sqnr_db']:.2f} dB of the mean noise "
            f"power, {plain['rms'] * 1e6:.2f} uV, single runs {plain['least_db']:.2f} to "
            f"{plain['most_db']:.2f} dB")

        estimates = []
        lookups = {corner: sizing.Lookup(tables.load(source, corner)) for corner in tables.CORNERS}
        for corner in CORNERS:
            estimates.append(corner_estimate(corner, lookups[corner],
                                             os.path.join(folder, corner), log))

        log("")
        log("Noise estimate at -6 dBFS (in-band rms and the SNR each row alone allows)")
        for line in format_table(estimates):
            log(line)
        missed = []
        for estimate in estimates:
            rms, sndr = total(estimate["rows"].values())
            verdict = "meets" if sndr >= AIM_DB else "misses"
            log(f"  {estimate['corner']}: total {rms * 1e6:.2f} uV, SNDR {sndr:.2f} dB, {verdict} "
                f"the {AIM_DB:g} dB aim ({(sndr - AIM_DB):+.2f} dB)")
            if sndr < AIM_DB:
                missed.append(estimate)
        log("  quantization is the mean noise power of the runs; distortion is the plan's budget, "
            "not a measurement; int2 and comparator is an estimate from ota2's .noise white floor "
            "and 1/f, Cs2's kT/C, and an assumed comparator noise, each shaped by the loop")

        if missed:
            log("")
            log(f"Lever not taken (no circuit changed): ota1's 1/f-carrying devices with "
                f"{LEVER_AREA:g} times the gate area (more fingers of the same width and length), "
                f".noise on scaled copies under {os.path.join(folder, '<corner>', 'lever')}")
            for estimate in estimates:
                shares = flicker_shares(estimate["corner"], os.path.join(
                    tables.PROJECT, "circuits", "flands_ota1.spice"),
                    os.path.join(folder, estimate["corner"], "shares"))
                log(f"  {estimate['corner']}: in-band 1/f power by device, "
                    + ", ".join(f"{name} {shares[name]:.0%}" for name in sizing.NAMES))
            lever(estimates, lookups, folder, log)

        log(f"Report written to {os.path.join(out, 'report.txt')} on {time.strftime('%Y-%m-%d')} "
            f"by make noise; {time.time() - started:.0f} s, python {time.process_time():.0f} "
            f"CPU s, ngspice {child_seconds():.0f} CPU s")
        with open(os.path.join(out, "report.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except (NoiseError, sizing.SizingError, tables.TableError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
