#!/usr/bin/env python3
"""Write doc/crossings.rst from the logs that make crossings leaves in build/crossings."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossing_corners.toml"
# the single column's log of a crossing, then the row's
LOGS = ("{}.txt", "{}.row.txt")

FIGURES = {
    "opamp": ("pm_deg", "gain_db", "ugf_mhz"),
    "startup": ("settle_us",),
    "dac": ("idac_c0_ua", "idac_c30_ua", "idac_c63_ua"),
    "ramp": ("slope_vus", "inl_lsb", "release_lsb", "reset_error_lsb", "idd_ramp_ua"),
    "comparator": ("pedestal_lsb", "delay_zero_ns", "delay_full_ns", "offset_zero_mv",
                   "vds_margin_mv", "converted"),
    "azloop": ("pm_deg",),
    "noise": ("vn_uv",),
    "line": ("pm_deg", "gain_margin_db", "vds_margin_mv", "column_bias_vds_margin_mv",
             "column_ref_vds_margin_mv"),
    "line_ring": ("ring_lsb",),
    "bias_loops": ("column_bias_pm_deg", "column_ref_pm_deg"),
    "row_kick": ("nb_kick_uv", "nbc_kick_mv", "tail_change_pct"),
    "row_startup": ("settle_us", "line_level_mv", "tail_ua"),
}

BENCH_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|measured) on the ([\w ]+): (\S+) ?(\S*) "
                      r"\(([^)]*)\) at (\w+)$")
SOURCE_LINE = re.compile(r"^Not a sign-off\. (.*); runs in ")
EXTRACTED_LINE = re.compile(r"(?m)^\* \w+, extracted by .+$")


class CrossingsError(Exception):
    pass


def crossings():
    with CONFIG.open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingsError(f"{CONFIG.name} names no corners")
    return corners


def read_log(path, corner):
    """Figures of each bench, rows and the netlist source line of one crossing's log."""
    if not path.is_file():
        raise CrossingsError(f"no log {path.name}")
    figures, rows, source = {}, {}, None
    for line in path.read_text().splitlines():
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match or match.group(7) != corner:
                raise CrossingsError(f"{path.name}: unread row line: {line}")
            name, verdict, _, value, unit, limit, _ = match.groups()
            rows[name] = (verdict, f"{float(value):.4g}", unit, limit)
            continue
        match = SOURCE_LINE.match(line)
        if match:
            source = match.group(1)
            continue
        match = BENCH_LINE.match(line)
        if match and match.group(1) in FIGURES and match.group(2) == corner:
            pairs = dict(item.split("=", 1) for item in match.group(3).split(", ") if "=" in item)
            figures[match.group(1)] = pairs
    if source is None:
        raise CrossingsError(f"{path.name} has no closing line from signoff")
    return figures, rows, source


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def report(folder):
    commit_file = folder / "commit.txt"
    if not commit_file.is_file():
        raise CrossingsError("no commit.txt in the crossings folder")
    commit = commit_file.read_text().strip()
    corners = crossings()
    names = [corner["name"] for corner in corners]
    logs = {}
    for name in names:
        figures, rows, sources = {}, {}, []
        for pattern in LOGS:
            more_figures, more_rows, source = read_log(folder / pattern.format(name), name)
            figures.update(more_figures)
            rows.update(more_rows)
            sources.append(source)
        logs[name] = figures, rows, sources
    sources = sorted({source for _, _, found in logs.values() for source in found})

    extracted = sorted({match.group(0)[2:] for path in folder.glob("*/spec/*/*/cells.spice")
                        for match in EXTRACTED_LINE.finditer(path.read_text())})
    drawn = ("The drawn cells were simulated from: " + "; ".join(extracted) + "."
             if extracted else "No drawn cell was simulated extracted.")
    lines = ["Range crossings", "===============", "",
             "This file is written by doc/crossings.py from the logs of ``make crossings``. The",
             "shortest bench of each block of the single column and of the row ran once, without",
             "mismatch, at the four crossings of the supply, temperature and passive ranges",
             f"below, on commit {commit}. Each run's closing line from signoff read:",
             f"{'; '.join(sources)}.",
             drawn, "",
             "An earlier run, on commit 265f083, put the pedestal outside its window at two",
             "crossings, and one on commit 136c608 left the column bias loop with 56.8 degrees at",
             "ss_cold_high_supply. The design failure notes give their causes and the fixes. The",
             "saturation margins of the row's head at ff_hot_low_supply and ss_cold_low_passives,",
             "whose rule is stated at ss_cold, are listed there and not mended.", ""]

    lines += table(["Crossing", "Process", "VDDA (V)", "Temperature (C)", "Resistors", "Capacitors"],
                   [[c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"]]
                    for c in corners])

    lines += ["Rows", "----", "",
              "A row that is missed at a crossing is marked missed.", ""]
    row_names = sorted({row for _, rows, _ in logs.values() for row in rows})
    body = []
    for row in row_names:
        cells, unit, limit = [], "", ""
        for name in names:
            entry = logs[name][1].get(row)
            if entry is None:
                cells.append("not run")
                continue
            verdict, value, unit, limit = entry
            cells.append(f"{value} (missed)" if verdict == "missed" else value)
        body.append([f"{row} ({unit})" if unit else row, limit] + cells)
    lines += table(["Row", "Limit"] + names, body)

    lines += ["Figures", "-------", "",
              "A bench that printed no figure at a crossing is marked failed.", ""]
    body = []
    for bench, keys in FIGURES.items():
        for key in keys:
            cells = []
            for name in names:
                printed = logs[name][0].get(bench)
                cells.append("failed" if printed is None else printed.get(key, "not printed"))
            body.append([f"{bench}.{key}"] + cells)
    lines += table(["Figure"] + names, body)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py BUILD_FOLDER OUTPUT_RST", file=sys.stderr)
        return 2
    try:
        text = report(Path(argv[1]))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
