#!/usr/bin/env python3
"""Saturation margin (vds - vdsat) of every biasing device of the ramp core and the bias.

Device probes name schematic devices only, so this bench always simulates the schematic of
the ramp core (cells/opamp.sp, cells/trim_dac.sp, cells/ramp_core.sp), whatever layout the
configuration holds for it. The circuit is copy v of the op-amp bench at trim code 63, the
largest dac current, with the ramp held at 1.2, 0.8 and 0.4 V.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.characterise import command  # noqa: E402
from benches.spicerun import ROOT, Corner, SpiceError, bench_body, need, run  # noqa: E402

SCHEMATIC = ("cells/opamp.sp", "cells/trim_dac.sp", "cells/ramp_core.sp")
LEVELS_V = (1.2, 0.8, 0.4)
DEVICE = re.compile(r"^X?(M\S+) \S+ \S+ \S+ \S+ (sky130_fd_pr__[np]fet_01v8)\b", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt (\S+)", re.IGNORECASE)

# switches and logic sit in triode or off by design
NOT_BIASING = re.compile(r"^(Mon|Moff|Msw|Md[np]$|Mi\d)", re.IGNORECASE)
PATHS = {"opamp": "xcorev.xamp", "trim_dac": "xcorev.xdac", "bias": "xbiasv"}


def schematic_text():
    """The ramp core's cells, with every device line as a subcircuit call."""
    text = ""
    for name in SCHEMATIC:
        path = ROOT / name
        if not path.is_file():
            raise SpiceError(f"no schematic {name}")
        text += re.sub(r"(?mi)^M", "XM", path.read_text()) + "\n"
    return text


def biasing_devices(files):
    """Probe paths of the devices that must stay saturated, from the schematic files."""
    devices = []
    for name in files:
        subckt = None
        for line in (ROOT / name).read_text().splitlines():
            opened = SUBCKT.match(line)
            if opened:
                subckt = opened.group(1)
                continue
            match = DEVICE.match(line)
            if not match or subckt not in PATHS or NOT_BIASING.match(match.group(1)):
                continue
            devices.append(f"{PATHS[subckt]}.x{match.group(1).lower()}.m{match.group(2)}")
    if not devices:
        raise SpiceError("no biasing devices found in the schematic")
    return devices


def deck(corner):
    body = bench_body("opamp.sp")
    netlist = body[:body.index(".control")]
    netlist = re.sub(r"(?m)^Vb(\d) (\S+) 0 .*$", r"Vb\1 \2 0 {vdd}", netlist)
    devices = biasing_devices(SCHEMATIC + ("cells/bias.sp",))
    control = ["let worst = 1000", "let fails = 0",
               f"foreach level {' '.join(str(level) for level in LEVELS_V)}",
               "  alter vlvl dc = $level", "  op",
               "  if abs(v(bv) - $level) > 5m", "    let fails = fails + 1", "  end",
               f"  foreach device {' '.join(devices)}",
               "    let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])",
               "    if margin < worst", "      let worst = margin", "      set worst_device = $device",
               "    end",
               "  end", "end",
               "if fails = 0", "  let vds_margin_mv = worst*1e3",
               "  echo vds_margin_mv = $&vds_margin_mv", "  echo worst device $worst_device", "end"]
    return "\n".join([f"saturation margins at {corner.name}", f".include {corner.header}",
                      f".include {corner.netlist}", schematic_text(), netlist,
                      ".control", *control, ".endc", ".end", ""]), len(devices)


def main():
    corner = Corner()
    text, count = deck(corner)
    figures, _ = run(corner, "margins", text)
    print(f"vds_margin_mv = {need(figures, 'vds_margin_mv')[0]:.1f}")
    print(f"margin_devices = {count}")
    return 0


if __name__ == "__main__":
    command(main, "margins")
