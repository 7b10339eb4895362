#!/usr/bin/env python3
# Extracted netlist with merged fingers

import argparse
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class MergeError(ValueError):
    pass


def joined_lines(text):
    """Netlist lines with '+' continuations folded into the line above."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation without a line above")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mosfet(number, words):
    """Name, nodes, model and numeric parameters of one MOSFET instance line."""
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, separator, value = word.partition("=")
        if not separator:
            raise MergeError(f"line {number}: unreadable parameter {word!r} on {name}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {word!r} on {name} is not a plain number") from None
    if "m" in parameters or "mult" in parameters:
        raise MergeError(f"line {number}: {name} carries a multiplier")
    missing = {"w", "l", *JUNCTIONS} - set(parameters)
    if missing:
        raise MergeError(f"line {number}: {name} lacks {', '.join(sorted(missing))}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters, "line": number}


def merge(devices):
    """One device for each set of fingers with the same model, width, length, gate, bulk and channel nets."""
    groups = {}
    for device in devices:
        parameters = device["parameters"]
        key = (device["model"], parameters["w"], parameters["l"], parameters.get("nf", 1), device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])))
        groups.setdefault(key, []).append(device)

    merged = []
    for members in groups.values():
        first = members[0]
        total = {key: 0.0 for key in ("nf", *JUNCTIONS)}
        for device in members:
            parameters = device["parameters"]

            # swap the junctions of a finger drawn the other way round
            flipped = device["drain"] != first["drain"]
            drain_area, source_area = (parameters["as"], parameters["ad"]) if flipped else (parameters["ad"], parameters["as"])
            drain_edge, source_edge = (parameters["ps"], parameters["pd"]) if flipped else (parameters["pd"], parameters["ps"])
            total["ad"] += drain_area
            total["as"] += source_area
            total["pd"] += drain_edge
            total["ps"] += source_edge
            total["nf"] += parameters.get("nf", 1)
        merged.append(dict(first, fingers=int(round(total["nf"])), totals=total, count=len(members)))
    return merged


def instance(device):
    parameters = device["parameters"]
    totals = device["totals"]
    width = parameters["w"] * device["fingers"] / parameters.get("nf", 1)
    return (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} w={width:.6g} l={parameters['l']:.6g} nf={device['fingers']} "
            f"ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} ps={totals['ps']:.6g}")


def merge_netlist(text):
    """The netlist with each subcircuit's parallel fingers merged, and (before, after) MOSFET counts."""
    output = []
    pending = []
    before = after = 0
    inside = False
    for number, line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise MergeError(f"line {number}: nested .subckt")
            inside = True
            output.append(line)
        elif keyword == ".ends":
            if not inside:
                raise MergeError(f"line {number}: .ends without .subckt")
            devices = merge(pending)
            before += len(pending)
            after += len(devices)
            output.extend(instance(device) for device in devices)
            output.append(line)
            pending = []
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6 and MOSFET.match(words[5]):
            pending.append(parse_mosfet(number, words))
        elif inside and keyword.startswith("m"):
            raise MergeError(f"line {number}: bare MOSFET {words[0]}, expected the kit's subcircuit devices")
        else:
            output.append(line)
    if inside:
        raise MergeError("netlist ends inside a .subckt")
    if before == 0:
        raise MergeError("no MOSFET found in any subcircuit")
    return "\n".join(output) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.source.is_file():
        raise SystemExit(f"merge_fingers: {arguments.source} is missing")
    try:
        text, before, after = merge_netlist(arguments.source.read_text())
    except MergeError as error:
        raise SystemExit(f"merge_fingers: {arguments.source}: {error}")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(f"merge_fingers: {arguments.source} -> {arguments.target}: {before} MOSFETs merged into {after}")


if __name__ == "__main__":
    sys.exit(main())
