"""Running ngspice from a command bench: decks, start-up file, parallel runs, figures."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# an initial condition on a node that the netlist lacks is only a warning in ngspice, and
# leaves the integrator to start open
FAILURE = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|"
                     r"simulation interrupted|\baborted\b|measure.*failed|non-existent node")
RUN_LIMIT_SECONDS = 1800


class SpiceError(Exception):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.directory = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddd = float(environ.get("SIGNOFF_VDDD", environ["SIGNOFF_VDD"]))
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SpiceError(f"signoff did not set {missing}") from None


def bench_body(name):
    """A deck of benches/ without its title line, .include lines and .end."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.startswith(".include") and line.strip() != ".end")


def set_params(body, values, deck):
    """Rewrite the deck's `.param NAME = ...` line of each name in values."""
    for name, value in values.items():
        body, count = re.subn(rf"(?m)^\.param\s+{re.escape(name)}\s*=.*$",
                              lambda _: f".param {name} = {value}", body)
        if count != 1:
            raise SpiceError(f"benches/{deck} has {count} '.param {name}' lines, not one")
    return body


def deck_text(corner, title, body, levels=()):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / level}" for level in levels]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def run(corner, name, text, printed=True, limit=RUN_LIMIT_SECONDS):
    """Run one deck in its own folder under the bench's folder; return its printed figures.

    A deck that only writes data files passes printed=False and gets whatever it printed.
    A run past `limit` seconds fails.
    """
    folder = corner.directory / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {limit} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {done.returncode}; see {folder}/run.log")
    for line in log.splitlines():
        if not FIGURE.match(line) and FAILURE.search(line):
            raise SpiceError(f"{name}: {line.strip()}; see {folder}/run.log")
    return parse_figures(log, name, required=printed), folder


def parse_figures(log, name="run", required=True):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    if required and not figures:
        raise SpiceError(f"{name}: no figures printed")
    return figures


def run_parallel(corner, decks, workers):
    """Run {name: text} decks, at most `workers` at once; return {name: (figures, folder)}."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, corner, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    return [figures[name] for name in names]
