"""Scaled copies of the column comparator for benches: one instance stands for many columns."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR = ROOT / "cells" / "comparator.sp"
PORTS = "vdda vssa iref nb vref vin ramp az cmp"
DEVICE = re.compile(r"^[MX]\S*\s.*\bsky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1)\b")
WIRE = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d+)?)f\s*$")


class CopyError(Exception):
    pass


def _core_lines(text):
    match = re.search(r"(?ms)^\.subckt comparator_core (.*?)$(.*?)^\.ends", text)
    if not match:
        raise CopyError("cells/comparator.sp has no comparator_core")
    ports = match.group(1).split()
    if ports != PORTS.split() + ["pout", "pout_fb", "cso", "cso_fb"]:
        raise CopyError(f"comparator_core ports changed: {' '.join(ports)}")
    return match.group(2).splitlines()


def scaled(name, copies, text=None):
    """A subcircuit NAME with the comparator's ports whose every device and wire load is
    multiplied by `copies`, with the auto-zero loops closed as in the comparator.

    Kit devices take m= on their instance, so every copy shares one mismatch draw.
    """
    if copies < 1 or int(copies) != copies:
        raise CopyError(f"copies must be a whole number, not {copies}")
    text = COMPARATOR.read_text() if text is None else text
    body = []
    devices = 0
    for line in _core_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\bpout_fb\b", "pout", stripped)
        stripped = re.sub(r"\bcso_fb\b", "cso", stripped)
        if DEVICE.match(stripped):
            instance = stripped if stripped.startswith("X") else "X" + stripped
            body.append(f"{instance} m={copies}")
            devices += 1
            continue
        wire = WIRE.match(stripped)
        if wire:
            cap, a, b, value = wire.groups()
            body.append(f"{cap} {a} {b} {float(value) * copies:g}f")
            continue
        raise CopyError(f"cells/comparator.sp: line not understood: {stripped}")
    if devices == 0:
        raise CopyError("cells/comparator.sp: no devices in comparator_core")
    return "\n".join([f".subckt {name} {PORTS}"] + body + [".ends", ""])


FIXTURE = ROOT / "benches" / "column_copies.sp"
FIXTURE_COPIES = (32, 31, 27, 26, 4)


def fixture():
    """The copies that the row decks include: a section's 32 columns, 31 beside one transistor
    column, the 26 or 27 left beside a group of the reduced row's transistor columns, and a
    section's share of a 32-column row."""
    parts = ["* scaled copies of the column comparator, typed out by benches/column_copy.py", ""]
    parts += [scaled(f"column_x{copies}", copies) for copies in FIXTURE_COPIES]
    return "\n".join(parts)


if __name__ == "__main__":
    FIXTURE.write_text(fixture())
