"""FLANDS crossing runs."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/flands_crossings.toml"
CROSSINGS = ["ss_cold", "ff_hot_1v6", "ff_cold_1v98", "ss_cold_rc_low", "ff_cold_rc_high"]
# each configuration's benches, and the files that hold the rows those benches feed
CONFIGURATIONS = {
    "crossings/flands_crossings.toml": {
        "limits": ["signoff/flands.limits.toml", "signoff/flands.toml"],
        "benches": ["int1_ac", "int2_ac", "int1_step", "int2_step", "comparator_tran", "clockgen_tran", "control_tran",
                    "modulator"],
    },
    "crossings/flands_fd_crossings.toml": {
        "limits": ["signoff/flands_fd.limits.toml", "signoff/flands_fd.toml"],
        "benches": ["fd_int1_ac", "fd_int2_ac", "fd_int1_step", "fd_int2_step", "fd_chop_tran", "fd_ota_offset"],
    },
}
PILOT_CYCLES = 16


def load_rows(paths):
    rows = []
    for path in paths:
        with open(ROOT / path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise ValueError(f"no [[spec]] rows in {', '.join(paths)}")
    return [row for row in rows if "samples" not in row]


def parse_summary(text, bench, corner):
    found = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    if len(found) != 1:
        raise ValueError(f"expected one summary line for {bench} at {corner}, found {len(found)}")
    figures = {}
    for item in found[0].split(", "):
        match = re.fullmatch(r"([a-z][a-z0-9_]*)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)", item.strip())
        if not match:
            raise ValueError(f"{bench} at {corner}: unread figure '{item}' in '{found[0]}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def judge(value, row):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def figure_rows(bench, figures, rows, corner):
    lines = []
    for name, value in figures.items():
        serving = [row for row in rows if row["figure"] == f"{bench}.{name}"]
        if not serving:
            lines.append((bench, name, value, "no row", "", ""))
            continue
        for row in serving:
            status = "met" if judge(value, row) else "not met"
            if row.get("stretch"):
                status += " (stretch)"
            if "corners" in row and corner not in row["corners"]:
                status += f" (row judged at {', '.join(row['corners'])} only)"
            if bench == "modulator" and name == "ones_error":
                status += f" ({PILOT_CYCLES - 4} counted cycles; the row counts 256)"
            lines.append((bench, name, value, row["name"], limit_text(row), status))
    missing = [row["name"] for row in rows if row["figure"].startswith(f"{bench}.") and row["figure"].split(".", 1)[1] not in figures
               and row["figure"] != "modulator.ones_gap"]
    for name in missing:
        lines.append((bench, "-", math.nan, name, "", "not printed"))
    return lines


def read_usage(text):
    """CPU seconds of a run and the load average when it started, from its .usage file."""
    cpu = re.findall(r"(?m)^cpu_s = ([0-9.]+)$", text)
    load = re.findall(r"(?m)^load = ([0-9.]+)$", text)
    if len(cpu) != 1 or len(load) != 1:
        raise ValueError("expected one 'cpu_s = ' and one 'load = ' line")
    return float(cpu[0]), float(load[0])


def collect(bench, corner, out, status=0):
    folder = out / f"{bench}_{corner}"
    result = {"bench": bench, "corner": corner, "status": status}
    try:
        result["figures"] = parse_summary((out / f"{bench}_{corner}.log").read_text(), bench, corner)
        # runs made before the driver kept their CPU time have no usage file
        usage = out / f"{bench}_{corner}.usage"
        if usage.exists():
            result["run_cpu_s"], result["load"] = read_usage(usage.read_text())
    except (OSError, ValueError) as error:
        result["failure"] = str(error)
    if bench == "modulator":
        command_log = folder / "spec" / "modulator" / corner / "command.log"
        cpu = re.findall(r"ngspice used (\d+) CPU-s", command_log.read_text() if command_log.exists() else "")
        result["cpu_s"] = float(cpu[0]) if len(cpu) == 1 else math.nan
    elif status != 0 and "failure" not in result:
        result["failure"] = f"signoff sim exited {status}"
    return result


def circuit_state():
    """git's summary of the circuits' changes since the last commit, empty when there are none."""
    done = subprocess.run(["git", "diff", "--stat", "circuits/"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return f"circuits/ state unknown: git diff exited {done.returncode}\n"
    return done.stdout


def run(bench, corner, out, config=CONFIG):
    folder = out / f"{bench}_{corner}"
    environment = dict(os.environ, FLANDS_CYCLES=str(PILOT_CYCLES)) if bench == "modulator" else dict(os.environ)
    environment.pop("FLANDS_INPUT", None)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    state = circuit_state()
    load = os.getloadavg()[0]
    print(f"crossings: start {bench} at {corner} (load {load:.2f}; circuits/ {'changed' if state else 'as committed'})",
          flush=True)
    started = time.time()

    # the run's own CPU time, with the ngspice runs it waited for
    with open(out / f"{bench}_{corner}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(wait_status)
    (out / f"{bench}_{corner}.usage").write_text(
        f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\nload = {load:.2f}\n"
        f"started = {time.strftime('%Y-%m-%d %H:%M:%S', time.localtime(started))}\n{state or 'circuits/ as committed'}\n")
    result = collect(bench, corner, out, process.returncode)
    print(f"crossings: done {bench} at {corner} after {time.time() - started:.0f} s: {result.get('failure', 'read')}", flush=True)
    return result


def pivot(results, rows, corners):
    table = {}
    for result in results:
        if "failure" in result:
            key = (result["bench"], "run", "", "")
            table.setdefault(key, {})[result["corner"]] = ("failed", "not met")
            continue
        for bench, name, value, row, limit, status in figure_rows(result["bench"], result["figures"], rows, result["corner"]):
            table.setdefault((bench, name, row, limit), {})[result["corner"]] = (f"{value:g}", status)
        if "run_cpu_s" in result:
            table.setdefault((result["bench"], "run_cpu_s", "no row", ""), {})[result["corner"]] = (f"{result['run_cpu_s']:.0f}", "")
    header = ["Bench", "Figure", "Row", "Limit"] + corners + ["Status"]
    lines = []
    for (bench, name, row, limit), values in table.items():
        missed = [corner for corner in corners if corner in values and values[corner][1].startswith("not")]
        absent = [corner for corner in corners if corner not in values]
        if row == "no row":
            status = ""
        elif missed:
            status = "not met at " + ", ".join(missed)
        else:
            status = "met" + (f" (not run at {', '.join(absent)})" if absent else "")
        lines.append([bench, name, row if row != "no row" else "", limit] + [values.get(corner, ("", ""))[0] for corner in corners] + [status])
    widths = [max(len(header[column]), *(len(line[column]) for line in lines)) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    text += [" ".join((cell or "—").ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG, choices=sorted(CONFIGURATIONS))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--benches", help="some benches only, with commas between them")
    parser.add_argument("--report", action="store_true", help="read the runs already in the out folder")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 3:
        raise SystemExit("crossings: use 1 to 3 jobs")
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    rows = load_rows(CONFIGURATIONS[arguments.config]["limits"])
    benches = arguments.benches.split(",") if arguments.benches else CONFIGURATIONS[arguments.config]["benches"]

    # every bench at every crossing
    corners = arguments.corners.split(",")
    runs = [(bench, corner) for corner in corners for bench in benches]
    if arguments.report:
        results = [collect(bench, corner, out) for bench, corner in runs]
    else:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda item: run(*item, out, arguments.config), runs))

    # figures against the rows
    failed = 0
    lines = ["| Crossing | Bench | Figure | Value | Row | Limit | Status |", "|---|---|---|---|---|---|---|"]
    for result in results:
        if "failure" in result:
            failed += 1
            lines.append(f"| {result['corner']} | {result['bench']} | | | | | run failed: {result['failure']} |")
            continue
        for bench, name, value, row, limit, status in figure_rows(result["bench"], result["figures"], rows, result["corner"]):
            failed += status.startswith("not")
            lines.append(f"| {result['corner']} | {bench} | {name} | {value:g} | {row} | {limit} | {status} |")
        if "cpu_s" in result:
            lines.append(f"| {result['corner']} | {result['bench']} | cpu_s | {result['cpu_s']:g} | no row | | |")
        if "run_cpu_s" in result:
            lines.append(f"| {result['corner']} | {result['bench']} | run_cpu_s | {result['run_cpu_s']:.0f} | no row | | "
                         f"load {result['load']:.2f} at start |")
    table = "\n".join(lines)
    (out / "table.md").write_text(table + "\n")
    (out / "table.rst").write_text(pivot(results, rows, corners))
    print(table)
    print(f"crossings: {len(results)} runs, {failed} failed runs or figures not met")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
