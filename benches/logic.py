"""FLANDS logic bench."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decimator

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = "rtl/flands_test_ctrl.sv"
DECIMATOR = "rtl/flands_decimator.sv"
DIGITAL = "rtl/flands_digital.sv"
MODEL = "model/flands_model.sv"
SCREEN_BENCH = "benches/logic/test_ctrl_tb.sv"
RESET_BENCH = "benches/logic/reset_tb.sv"
DECIMATOR_BENCH = "benches/logic/decimator_tb.sv"
OFFSET_DIE = "benches/logic/offset_die.txt"
SEED = 1
WORDS = 20
SCREEN_CYCLES = 3162
ECHOED_LINES = 200

LINE_PATTERNS = {
    "start": re.compile(r"logic: case (\S+) start"),
    "ok": re.compile(r"logic: ok \S.*"),
    "fail": re.compile(r"logic: fail \S.*"),
    "unknown": re.compile(r"logic: unknown output \S.*"),
    "word": re.compile(r"logic: word (\d+) (-?\d+)"),
    "end": re.compile(r"logic: end (\S+) failures (\d+) unknown (\d+) checks (\d+)"),
    "watchdog": re.compile(r"logic: watchdog \S.*"),
    "finish": re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)"),
}


class LogicError(Exception):
    pass


def classify(line):
    for kind, pattern in LINE_PATTERNS.items():
        match = pattern.fullmatch(line)
        if match:
            return kind, match
    raise LogicError(f"unparsed line: {line!r}")


def parse_transcript(text, case):
    """Failures, unknown outputs and words ({edge: word}) of one simulation, from its transcript."""
    started = False
    result = None
    failures = 0
    unknowns = 0
    words = {}
    for line in text.splitlines():
        kind, match = classify(line.rstrip())
        if kind == "watchdog":
            raise LogicError(f"{case}: simulation did not finish ({line.strip()})")
        if kind == "finish":
            continue
        if result is not None:
            raise LogicError(f"{case}: line after the end: {line!r}")
        if kind == "start":
            if started or match.group(1) != case:
                raise LogicError(f"{case}: unexpected start line {line!r}")
            started = True
            continue
        if not started:
            raise LogicError(f"{case}: line before the start: {line!r}")
        if kind == "fail":
            failures += 1
        elif kind == "unknown":
            unknowns += 1
        elif kind == "word":
            edge, word = map(int, match.groups())
            if edge in words:
                raise LogicError(f"{case}: two words at edge {edge}")
            if not decimator.WORD_MIN <= word <= decimator.WORD_MAX:
                raise LogicError(f"{case}: word {word} outside 24 bits at edge {edge}")
            words[edge] = word
        elif kind == "end":
            name, end_failures, end_unknowns, checks = match.group(1), *map(int, match.group(2, 3, 4))
            if name != case:
                raise LogicError(f"{case}: end line names {name}")
            if (end_failures, end_unknowns) != (failures, unknowns):
                raise LogicError(f"{case}: end line gives {end_failures} failures and {end_unknowns} unknown "
                                 f"outputs, the transcript {failures} and {unknowns}")
            if checks == 0:
                raise LogicError(f"{case}: no check ran")
            result = (failures, unknowns, words)
    if result is None:
        raise LogicError(f"{case}: transcript ends without its end line")
    return result


def compile_bench(out, name, sources):
    tool = shutil.which("iverilog")
    if tool is None:
        raise LogicError("iverilog not found")
    image = out / f"{name}.vvp"
    command = [tool, "-g2012", "-o", str(image), *[str(ROOT / source) for source in sources]]
    done = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"{name} does not compile:\n{done.stdout}{done.stderr}")
    return image


def simulate(out, image, case, arguments=()):
    tool = shutil.which("vvp")
    if tool is None:
        raise LogicError("vvp not found")
    done = subprocess.run([tool, "-n", str(image), f"+case={case}", *arguments], cwd=out,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (out / f"{case}.log").write_text(text)
    shown = [line for line in text.splitlines() if not line.startswith("logic: word ")]
    for line in shown[:ECHOED_LINES]:
        print(f"  {line}")
    if len(shown) > ECHOED_LINES:
        print(f"  ({len(shown) - ECHOED_LINES} more lines in {case}.log)")
    if done.returncode:
        raise LogicError(f"{case}: vvp exit code {done.returncode}")
    return parse_transcript(text, case)


def random_bits(generator, count):
    """Seeded bits whose density sweeps from 2 % to 98 % and back, so that the words cross most of the range."""
    density = 0.5 - 0.48 * np.cos(2 * np.pi * np.arange(count) / count)
    return (generator.random(count) < density).astype(np.int64)


def runs(*parts):
    """One column from (value, count) parts."""
    return np.concatenate([np.full(count, value, dtype=np.int64) for value, count in parts])


def decimator_cases():
    """Schedules of the decimator's cases: osr and test an edge, and the bits unless the model makes them."""
    generator = np.random.default_rng(SEED)
    fill = decimator.UNFLAGGED_WORDS
    hold = decimator.HOLD
    cases = []

    # seeded random streams
    for osr, ratio in decimator.RATIOS.items():
        count = 1 + (fill + WORDS) * ratio
        cases.append({"name": f"random_r{ratio}", "about": f"R = {ratio}, {count} seeded random bits",
                      "douts": random_bits(generator, count), "osrs": runs((osr, count)), "tests": runs((0, count))})

    # the model's bits: a 1 kHz sine at -6 dBFS on 0.1 of full scale
    for osr, ratio in decimator.RATIOS.items():
        count = 1 + (fill + WORDS) * ratio
        cases.append({"name": f"model_r{ratio}", "about": f"R = {ratio}, {count} bits of the model",
                      "osrs": runs((osr, count)), "tests": runs((0, count)),
                      "arguments": ["+modulator", "+input=0.1", "+amplitude=0.5", "+tone_period=1024"]})

    # all ones, held, then all zeros
    for osr, ratio in decimator.RATIOS.items():
        count = 1 + (fill + 5) * ratio
        cases.append({"name": f"full_scale_r{ratio}", "about": f"R = {ratio}, {count} ones, 2 held, {count} zeros",
                      "douts": runs((1, count), (0, 2 + count)), "osrs": runs((osr, count), (hold, 2), (osr, count)),
                      "tests": runs((0, 2 * count + 2)),
                      "constants": [(0, count, decimator.WORD_MAX, 5), (count + 2, 2 * count + 2, decimator.WORD_MIN, 5)]})

    # osr changed mid-word, 64 to 256 to 128
    parts = [(0, 1 + (fill + 4) * 64 + 20), (2, (fill + 5) * 256 + 100), (1, (fill + 5) * 128 + 1)]
    count = sum(part[1] for part in parts)
    cases.append({"name": "osr_change", "about": "R = 64, 256 and 128, each change mid-word",
                  "douts": random_bits(generator, count), "osrs": runs(*parts), "tests": runs((0, count))})

    # osr = 11 held mid-word, then left
    parts = [(1, 1 + (fill + 5) * 128 + 40), (hold, 300), (1, (fill + 5) * 128 + 1)]
    count = sum(part[1] for part in parts)
    cases.append({"name": "hold", "about": "R = 128, osr = 11 for 300 clocks mid-word",
                  "douts": random_bits(generator, count), "osrs": runs(*parts), "tests": runs((0, count))})

    # a screen mid-word on the model, its controller driving the model
    parts = [(0, 1 + (fill + 6) * 128 + 50), (1, SCREEN_CYCLES + 20), (0, (fill + 6) * 128 + 10)]
    count = sum(part[1] for part in parts)
    cases.append({"name": "screen", "about": f"R = 128, the model at -0.3 of full scale, test high for "
                  f"{SCREEN_CYCLES + 20} clocks mid-word", "osrs": runs((1, count)), "tests": runs(*parts),
                  "arguments": ["+modulator", "+input=-0.3", "+expect_screen"]})
    return cases


def check_words(case, words, record):
    """Failures and checks of a decimator case's words against the reference of the bits that the RTL took."""
    douts, osrs, tests = record
    expected = decimator.reference(douts, osrs, tests)
    if not expected:
        raise LogicError(f"{case['name']}: no word to compare")
    wrong, missing, extra = decimator.compare(expected, words)
    print(f"  {len(expected)} words from the reference of the {douts.size} bits taken, {len(words)} from the RTL: "
          f"{len(wrong)} wrong, {len(missing)} missing, {len(extra)} extra")
    for edge in wrong[:5]:
        print(f"  wrong word at edge {edge}: {words[edge]}, reference {expected[edge]}")
    for edge in missing[:5]:
        print(f"  missing word at edge {edge}: reference {expected[edge]}")
    for edge in extra[:5]:
        print(f"  extra word at edge {edge}: {words[edge]}")
    failures = len(wrong) + len(missing) + len(extra)
    checks = len(expected) + len(extra)

    # no word from a restart to the fourth word after it
    windows = decimator.quiet_windows(osrs, tests)
    noisy = [(start, stop) for start, stop in windows if any(start <= edge < stop for edge in words)]
    print(f"  {len(windows)} restarts, {len(noisy)} with a word before the fourth word after it")
    for start, stop in noisy[:5]:
        print(f"  word in edges {start} to {stop - 1}")
    failures += len(noisy)
    checks += len(windows)

    # full-scale words
    for start, stop, value, count in case.get("constants", []):
        inside = [words[edge] for edge in sorted(words) if start <= edge < stop]
        good = len(inside) == count and all(word == value for word in inside)
        print(f"  {'ok' if good else 'fail'}: {len(inside)} words in edges {start} to {stop - 1}, "
              f"expected {count} of {value}, got {sorted(set(inside))}")
        failures += 0 if good else 1
        checks += 1
    return failures, checks


def run_decimator_case(out, image, case):
    name = case["name"]
    schedule = out / f"{name}_schedule.txt"
    record = out / f"{name}_record.txt"
    record.unlink(missing_ok=True)
    from_model = case.get("douts") is None
    if from_model:
        schedule.write_text("".join(f"{osr} {test}\n" for osr, test in zip(case["osrs"], case["tests"])))
    else:
        decimator.write_stimulus(schedule, case["douts"], case["osrs"], case["tests"])
    failures, unknowns, words = simulate(out, image, name, [f"+schedule={schedule}", f"+record={record}",
                                                            *case.get("arguments", [])])

    # the bench's record against the schedule
    try:
        taken = decimator.read_stimulus(record)
    except decimator.DecimatorError as error:
        raise LogicError(f"{name}: {error}")
    if taken[0].size != case["osrs"].size:
        raise LogicError(f"{name}: the bench took {taken[0].size} edges of {case['osrs'].size} schedule lines")
    applied = [("osr", case["osrs"], taken[1]), ("test", case["tests"], taken[2])]
    if not from_model:
        applied.append(("dout", case["douts"], taken[0]))
    for column, given, recorded in applied:
        if not np.array_equal(given, recorded):
            raise LogicError(f"{name}: the bench took {column} unlike its schedule at edge "
                             f"{int(np.flatnonzero(given != recorded)[0])}")

    word_failures, word_checks = check_words(case, words, taken)
    print(f"  {word_checks} checks on the words, {word_failures} failed")
    return failures + word_failures, unknowns


def run(out):
    for source in (CONTROLLER, DECIMATOR, DIGITAL, MODEL, SCREEN_BENCH, RESET_BENCH, DECIMATOR_BENCH, OFFSET_DIE):
        if not (ROOT / source).is_file():
            raise LogicError(f"missing {source}")
    out.mkdir(parents=True, exist_ok=True)

    # compile
    print("compiling the screen bench, the reset bench and the decimator bench")
    screen = compile_bench(out, "test_ctrl_tb", [CONTROLLER, MODEL, SCREEN_BENCH])
    reset = compile_bench(out, "reset_tb", [CONTROLLER, DECIMATOR, DIGITAL, RESET_BENCH])
    words = compile_bench(out, "decimator_tb", [CONTROLLER, DECIMATOR, DIGITAL, MODEL, DECIMATOR_BENCH])

    # screens around the model, and reset
    controller_runs = [
        (screen, "good_die", []),
        (screen, "offset_die", [f"+flands_parameters={ROOT / OFFSET_DIE}"]),
        (screen, "retest", []),
        (reset, "reset", []),
    ]
    failures = 0
    unknowns = 0
    for image, case, arguments in controller_runs:
        print(f"running {case}")
        case_failures, case_unknowns, _ = simulate(out, image, case, arguments)
        print(f"{case}: {case_failures} failures, {case_unknowns} unknown outputs")
        failures += case_failures
        unknowns += case_unknowns

    # decimator cases on the digital block
    for case in decimator_cases():
        print(f"running {case['name']} ({case['about']})")
        case_failures, case_unknowns = run_decimator_case(out, words, case)
        print(f"{case['name']}: {case_failures} failures, {case_unknowns} unknown outputs")
        failures += case_failures
        unknowns += case_unknowns
    return failures, unknowns


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: logic.py OUT (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        failures, unknowns = run(pathlib.Path(folder).resolve())
    except LogicError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
