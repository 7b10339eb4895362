"""FLANDS test-mode logic bench."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = "rtl/flands_test_ctrl.sv"
MODEL = "model/flands_model.sv"
SCREEN_BENCH = "benches/logic/test_ctrl_tb.sv"
RESET_BENCH = "benches/logic/reset_tb.sv"
OFFSET_DIE = "benches/logic/offset_die.txt"

LINE_PATTERNS = {
    "start": re.compile(r"logic: case (\S+) start"),
    "ok": re.compile(r"logic: ok \S.*"),
    "fail": re.compile(r"logic: fail \S.*"),
    "unknown": re.compile(r"logic: unknown output \S.*"),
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
    """Failures and unknown outputs of one simulation, from its transcript."""
    started = False
    result = None
    failures = 0
    unknowns = 0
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
        elif kind == "end":
            name, end_failures, end_unknowns, checks = match.group(1), *map(int, match.group(2, 3, 4))
            if name != case:
                raise LogicError(f"{case}: end line names {name}")
            if (end_failures, end_unknowns) != (failures, unknowns):
                raise LogicError(f"{case}: end line gives {end_failures} failures and {end_unknowns} unknown "
                                 f"outputs, the transcript {failures} and {unknowns}")
            if checks == 0:
                raise LogicError(f"{case}: no check ran")
            result = (failures, unknowns)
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
    for line in text.splitlines():
        print(f"  {line}")
    if done.returncode:
        raise LogicError(f"{case}: vvp exit code {done.returncode}")
    return parse_transcript(text, case)


def run(out):
    for source in (CONTROLLER, MODEL, SCREEN_BENCH, RESET_BENCH, OFFSET_DIE):
        if not (ROOT / source).is_file():
            raise LogicError(f"missing {source}")
    out.mkdir(parents=True, exist_ok=True)

    # compile
    print("compiling the screen bench and the reset bench")
    screen = compile_bench(out, "test_ctrl_tb", [CONTROLLER, MODEL, SCREEN_BENCH])
    reset = compile_bench(out, "reset_tb", [CONTROLLER, RESET_BENCH])

    # screens around the model
    runs = [
        (screen, "good_die", []),
        (screen, "offset_die", [f"+flands_parameters={ROOT / OFFSET_DIE}"]),
        (screen, "retest", []),
        (reset, "reset", []),
    ]
    failures = 0
    unknowns = 0
    for image, case, arguments in runs:
        print(f"running {case}")
        case_failures, case_unknowns = simulate(out, image, case, arguments)
        print(f"{case}: {case_failures} failures, {case_unknowns} unknown outputs")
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
