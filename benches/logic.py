#!/usr/bin/env python3

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import model  # noqa: E402

RTL = ROOT / "rtl" / "inuslope_ctrl.sv"
MODEL = ROOT / "model" / "inuslope_model.sv"

BENCHES = [
    ("logic_tb", [ROOT / "benches" / "logic_tb.sv", MODEL, RTL], "failures"),
    ("logic_reset_tb", [ROOT / "benches" / "logic_reset_tb.sv", RTL], "reset_unknowns"),
]


def run_bench(top, sources, figure, folder, param_path):
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise RuntimeError(f"{top} does not compile:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(
        ["vvp", "-n", str(image), f"+params={param_path}"],
        capture_output=True, text=True, cwd=folder, timeout=600,
    )
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    found = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"{top} did not run to its end:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith(("fail:", "unknown")):
            print(line, file=sys.stderr)
    return int(found[0])


def run_all(folder):
    param_path = folder / "params.txt"
    param_path.write_text(model.format_params(model.ideal_params()))
    return [
        (figure, run_bench(top, sources, figure, folder, param_path))
        for top, sources, figure in BENCHES
    ]


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            figures = run_all(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                figures = run_all(Path(folder))
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
