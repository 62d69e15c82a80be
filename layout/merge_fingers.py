#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted ramp core into multi-finger devices.

Magic extracts each finger of the trim DAC's reference and fixed part as its own transistor,
so the extracted core holds about 1,500 MOSFETs where the schematic holds about 200, and a
ramp simulates some fifteen times slower. Fingers with the same drain, gate, source, bulk,
model, length and finger width become one device with nf fingers, the summed width and the
summed junction areas and perimeters, which is the schematic's own form (w=168 nf=168).
Devices whose four terminals are one net (the dummies on a supply) carry no current and are
dropped. Every other line, and every extracted capacitor, is kept as it is.
"""

import re
import sys
from collections import OrderedDict

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8$")
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def _number(text, line):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise MergeError(f"unread value {text!r} in: {line}")
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        raise MergeError(f"unread value {text!r} in: {line}") from None


def _device(line):
    """Name, terminals, model and parameters of a MOSFET line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not line.startswith("X") or not MOSFET.match(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unread field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key] = _number(value, line)
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    return fields[0], fields[1:5], fields[5], params


def _format(value):
    return f"{value:.6g}"


def merge(text):
    lines = text.splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")
    if not any(line.startswith(".ends") for line in lines):
        raise MergeError("no .ends in the extracted netlist")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")

    groups = OrderedDict()
    order = []
    dropped = 0
    for line in lines:
        device = _device(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        nf = params.get("nf", 1.0)
        # a finger is symmetric, so drain and source go in a fixed order with their areas
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, bulk, model, params["l"], round(params["w"] / nf, 6))
        if key not in groups:
            groups[key] = [name, params, nf]
            order.append(key)
        else:
            group = groups[key]
            for field in ("w",) + SUMMED:
                group[1][field] += params[field]
            group[2] += nf

    out = []
    for item in order:
        if isinstance(item, str):
            if item.startswith(".ends"):
                out.append(f"* {dropped} dummies with every terminal on one net dropped")
            out.append(item)
            continue
        drain, gate, source, bulk, model, length, _ = item
        name, params, nf = groups[item]
        fields = [name, drain, gate, source, bulk, model,
                  f"w={_format(params['w'])}", f"l={_format(length)}", f"nf={int(round(nf))}"]
        fields += [f"{key}={_format(params[key])}" for key in SUMMED]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
