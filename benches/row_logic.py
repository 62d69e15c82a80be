#!/usr/bin/env python3

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "inuslope_row.sv"
SIZES = (8, 256)
RUN_LIMIT_SECONDS = 600
SHOWN_FAULTS = 20

# top, source, figure in its log, figure printed as the sum over sizes
BENCHES = [
    ("row_tb", ROOT / "benches" / "row_tb.sv", "failures", "row_failures"),
    ("row_reset_tb", ROOT / "benches" / "row_reset_tb.sv", "row_reset_unknowns",
     "row_reset_unknowns"),
]


class BenchError(Exception):
    pass


def read_figure(log, figure):
    found = re.findall(rf"^{figure} = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{figure} = N' in the log, not one")
    return int(found[0])


def run_bench(top, source, figure, columns, folder):
    image = folder / f"{top}_{columns}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, f"-P{top}.Columns={columns}", "-o", str(image),
         str(source), str(RTL)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(
        ["vvp", "-n", str(image)],
        capture_output=True, text=True, cwd=folder, timeout=RUN_LIMIT_SECONDS,
    )
    (folder / f"{top}_{columns}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} at {columns} columns exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    try:
        value = read_figure(result.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{top} at {columns} columns did not run to its end: {error}") from None
    faults = [line for line in result.stdout.splitlines()
              if line.startswith(("fail:", "unknown", "no "))]
    for line in faults[:SHOWN_FAULTS]:
        print(f"{columns} columns: {line}", file=sys.stderr)
    if len(faults) > SHOWN_FAULTS:
        print(f"{columns} columns: {len(faults) - SHOWN_FAULTS} more in {top}_{columns}.log",
              file=sys.stderr)
    return value


def run_all(folder):
    totals = {}
    for top, source, figure, total in BENCHES:
        totals[total] = sum(run_bench(top, source, figure, columns, folder) for columns in SIZES)
    return totals


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            totals = run_all(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="row_logic_") as folder:
                totals = run_all(Path(folder))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
