#!/usr/bin/env python3
"""The whole row of 256 transistor columns against the reduced row, at one corner.

Run by make row-full, outside CI. The model is characterised from the row's ramp and the
procedure picks the code, as in the array bench. The reduced row then runs its flat dark and
bright rows at that code, beside a run that writes its transient's first point (the .ic lines
held). That point, mapped onto the whole row (the head and the wiring as they are, each
section's copy onto that section's 32 columns), is the whole row's .nodeset: from scratch its
operating point does not converge in minutes. The whole row's dark row and then its bright
row run one after the other, each read from crossing times, and each group of the reduced
row's transistor columns is held against the whole row's columns at its place.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import array_bench, characterise, row  # noqa: E402
from benches.spicerun import ROOT, Corner, SpiceError, deck_text, run, run_parallel  # noqa: E402

# a whole row takes about 36 minutes of one core under load and 4 to 7 more for its
# operating point; each of the two runs may take 100 minutes
WHOLE_LIMIT_SECONDS = 6000
LEVELS = {"dark": array_bench.DARK_LSB, "bright": array_bench.BRIGHT_LSB}
WIRING = re.compile(r"(line|nbc|vrefc)[0-8]|(vdda|vssa)[1-7]|sum")
COPY = re.compile(r"xcopies(\d)\.([a-z0-9_]+)")
# nodes of the comparator itself, where it joins its core's loop ports
COMPARATOR_NODES = ("pout", "cso")


class RawError(Exception):
    pass


def first_point(path):
    """{node: voltage} at the first point of an ascii raw file, node voltages only."""
    if not Path(path).is_file():
        raise RawError(f"no raw file {path}")
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RawError(f"{path}: not an ascii raw file") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(variables) != count or len(fields) < count + 1:
        raise RawError(f"{path}: {len(variables)} variables and {len(fields)} values")
    values = fields[1:count + 1]
    points = {}
    for (_, name, kind), value in zip(variables, values):
        if kind != "voltage":
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        try:
            points[name.lower()] = float(value)
        except ValueError:
            raise RawError(f"{path}: not a number for {name}: {value}") from None
    if not points:
        raise RawError(f"{path}: no node voltages")
    return points


def whole_nodeset(points):
    """The reduced row's first point mapped onto the whole row's nodes: the head and the
    wiring under the array top's instance, each section's copy onto its 32 columns. Nodes that
    the control's bridges drive are top-level pins and never mapped."""
    mapped = {}
    for name, value in points.items():
        if name.startswith("xhead.") or WIRING.fullmatch(name):
            mapped[f"xarray.{name}"] = value
            continue
        copy = COPY.fullmatch(name)
        if copy:
            section, node = int(copy.group(1)), copy.group(2)
            # the comparator closes its core's auto-zero ports, so those nodes are its own
            level = "" if node in COMPARATOR_NODES else "xcore."
            first = (section - 1) * row.PER_SECTION
            for column in range(first, first + row.PER_SECTION):
                mapped[f"xarray.xcol{column}.{level}{node}"] = value
    if not any(name.startswith("xarray.xcol") for name in mapped):
        raise RawError("no column node in the first point")
    return mapped


def nodeset_lines(mapped, width=6):
    items = [f"v({name})={value:.6g}" for name, value in sorted(mapped.items())]
    return [".nodeset " + " ".join(items[i:i + width]) for i in range(0, len(items), width)]


def group_means(values, groups):
    """{group: mean result} of {column: result} over each group's columns."""
    return {name: sum(values[column] for column in columns) / len(columns)
            for name, columns in groups.items()}


def main():
    corner = Corner()
    trimmed = characterise.trim_model(corner, array_bench.ROW_RAMP)
    code = trimmed.result.code
    print(f"trim_code = {code}")

    decks = {f"reduced_{name}": row.row_deck(corner, f"reduced row, {name}, trim code {code}",
                                             code, [level] * row.REAL_COLUMNS, level)
             for name, level in LEVELS.items()}
    body = row.deck(code, [row.LSB_V * LEVELS["dark"]] * row.REAL_COLUMNS,
                    row.LSB_V * LEVELS["dark"], ROOT, first_point=True)
    decks["first_point"] = deck_text(corner, "reduced row, first point", body, row.LEVELS)
    reduced = run_parallel(corner, decks, len(decks))
    try:
        mapped = whole_nodeset(first_point(reduced["first_point"][1] / "first.raw"))
    except RawError as error:
        raise SpiceError(str(error)) from None
    print(f"nodeset_nodes = {len(mapped)}")

    worst = 0.0
    for name, level in LEVELS.items():
        body = row.deck(code, [row.LSB_V * level] * row.COLUMNS, row.LSB_V * level, ROOT)
        body = body.replace(".control", "\n".join(nodeset_lines(mapped)) + "\n.control", 1)
        text = deck_text(corner, f"whole row, {name}, trim code {code}", body, row.LEVELS)
        figures, _ = run(corner, f"whole_{name}", text, limit=WHOLE_LIMIT_SECONDS)
        whole = dict(zip(range(row.COLUMNS), row.crossings(figures, range(row.COLUMNS))))
        small = dict(zip(range(row.REAL_COLUMNS),
                         row.crossings(reduced[f"reduced_{name}"][0], range(row.REAL_COLUMNS))))
        whole_means = group_means(whole, array_bench.whole_groups())
        small_means = group_means(small, row.group_columns())
        print(f"{name}_whole_spread_lsb = {row.spread(whole.values()):.4f}")
        print(f"{name}_whole_low_lsb = {min(whole.values()):.4f}")
        print(f"{name}_whole_high_lsb = {max(whole.values()):.4f}")
        for group in whole_means:
            difference = whole_means[group] - small_means[group]
            worst = max(worst, abs(difference))
            print(f"{name}_{group}_whole_lsb = {whole_means[group]:.4f}")
            print(f"{name}_{group}_reduced_lsb = {small_means[group]:.4f}")
            print(f"{name}_{group}_diff_lsb = {difference:.4f}")
    print(f"row_full_diff_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "row_full")
