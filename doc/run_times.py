#!/usr/bin/env python3
"""CPU time of a CI run, by configuration, bench and corner.

Usage: python3 doc/run_times.py sample CSV STOP_FILE ROOT_PID
       python3 doc/run_times.py table CSV [MEASURED_SECONDS]

`sample` reads every process's CPU time from /proc once a second until STOP_FILE appears, and
writes one row a process: pid, parent, command, folder and CPU seconds. The folder is the run
folder that signoff handed the process or an ancestor (SIGNOFF_DIR), else its working folder.
`table` keeps the processes that descend from ROOT_PID's run and sums them by that folder.
"""

import csv
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

POLL_SECONDS = 1.0
FIELDS = ("pid", "parent", "command", "folder", "cpu_s")
RUN_FOLDER = re.compile(r"build/signoff/(?P<config>[^/.]+)/(?:spec/(?P<bench>[^/]+)/"
                        r"(?P<corner>[^/]+?)(?P<sample>_sample_\d+)?(?:/|$)|"
                        r"faults/(?P<fault>[^/]+)|(?P<own>cells|drc|lvs|pex)(?:/|$))")
CORNERS = ("tt", "ss_cold", "ff_hot")
# the column of what no corner names: a planted fault's runs at every corner, the build
WHOLE = "no corner"


class RunTimesError(Exception):
    pass


def read_stat(pid, ticks):
    """Command, parent, start tick and CPU seconds of one process, or None if it has gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    command = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return command, int(fields[1]), fields[19], (int(fields[11]) + int(fields[12])) / ticks


def run_folder(pid):
    """SIGNOFF_DIR from a process's environment, else its working folder."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        for entry in environment:
            if entry.startswith(b"SIGNOFF_DIR="):
                return entry.split(b"=", 1)[1].decode(errors="replace")
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return "?"


def sample(csv_path, stop_file, root):
    ticks = os.sysconf("SC_CLK_TCK")
    seen = {}
    while True:
        stopping = os.path.exists(stop_file)
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            stat = read_stat(name, ticks)
            if stat is None:
                continue
            command, parent, started, cpu = stat
            key = (int(name), started)
            if key not in seen:
                seen[key] = [int(name), parent, command, run_folder(name), cpu]
            seen[key][4] = cpu
        if stopping:
            break
        time.sleep(POLL_SECONDS)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS + ("root",))
        for row in seen.values():
            writer.writerow(row[:4] + [f"{row[4]:.2f}", root])


def read_processes(csv_path):
    """Rows of a sample file and the pid whose descendants count."""
    path = Path(csv_path)
    if not path.is_file():
        raise RunTimesError(f"no process file {csv_path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != FIELDS + ("root",):
        raise RunTimesError(f"{csv_path}: not a process file")
    processes, roots = [], set()
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 6:
            raise RunTimesError(f"{csv_path}:{number}: expected six fields")
        try:
            pid, parent, cpu, root = int(row[0]), int(row[1]), float(row[4]), int(row[5])
        except ValueError:
            raise RunTimesError(f"{csv_path}:{number}: not a number in {row}") from None
        if cpu < 0:
            raise RunTimesError(f"{csv_path}:{number}: negative CPU time")
        processes.append((pid, parent, row[2], row[3], cpu))
        roots.add(root)
    if len(roots) != 1:
        raise RunTimesError(f"{csv_path}: {len(roots)} roots, not one")
    return processes, roots.pop()


def descendants(processes, root):
    """The processes under root, by the parent that each had when it was first seen."""
    children = defaultdict(list)
    for process in processes:
        children[process[1]].append(process)
    found, waiting = [], [root]
    while waiting:
        for process in children.pop(waiting.pop(), []):
            found.append(process)
            waiting.append(process[0])
    return found


def place(command, folder):
    """Configuration, bench and column of the table that a process's CPU time goes to, or None
    for a process outside every run folder of signoff."""
    match = RUN_FOLDER.search(folder)
    if not match:
        return None
    if match.group("fault"):
        return match.group("config"), f"planted fault {match.group('fault')}", WHOLE
    if match.group("own"):
        return match.group("config"), f"signoff's {match.group('own')}", WHOLE
    corner = match.group("corner")
    column = f"{corner} samples" if match.group("sample") else corner
    return match.group("config"), match.group("bench"), column


def totals(processes, root):
    """CPU seconds by table cell. A process outside every run folder, such as a simulator
    that a bench starts in a folder of its own, counts to its nearest ancestor inside one."""
    found = descendants(processes, root)
    by_pid = {process[0]: process for process in found}
    table = defaultdict(float)
    for pid, parent, command, folder, cpu in found:
        cell = place(command, folder)
        while cell is None and parent in by_pid:
            _, parent, _, ancestor_folder, _ = by_pid[parent]
            cell = place(command, ancestor_folder)
        table[cell or ("build and unit tests", command, WHOLE)] += cpu
    if not table:
        raise RunTimesError(f"no process descends from {root}")
    return table


def columns(table):
    found = {column for _, _, column in table}
    order = [c for corner in CORNERS for c in (corner, f"{corner} samples")]
    return [c for c in order if c in found] + sorted(found - set(order))


def text_table(table, measured=None):
    # a bench or command under a second in all goes to one row of its configuration
    sums = defaultdict(float)
    for (config, bench, _), value in table.items():
        sums[config, bench] += value
    merged = defaultdict(float)
    for (config, bench, column), value in table.items():
        small = sums[config, bench] < 1.0
        merged[config, "others, each under 1 s" if small else bench, column] += value
    table = merged
    heads = columns(table)
    keys = sorted({(config, bench) for config, bench, _ in table},
                  key=lambda key: (key[0] == "build and unit tests", key))
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Configuration", "     - Bench"] + [f"     - {c}" for c in heads] + [
             "     - Sum"]
    for config, bench in keys:
        row = [table.get((config, bench, column), 0.0) for column in heads]
        lines += [f"   * - {config}", f"     - {bench}"]
        lines += [f"     - {value:.0f}" if value >= 0.5 else "     -" for value in row]
        lines.append(f"     - {sum(row):.0f}")
    total = sum(table.values())
    lines += ["", f"Sum of the table: {total:.0f} s ({total / 60:.1f} core-minutes)."]
    if measured is not None:
        lines.append(f"Measured by the shell around the run: {measured:.0f} s "
                     f"({measured / 60:.1f} core-minutes), {100 * (measured - total) / measured:.1f}% "
                     "of it in processes too short to sample.")
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "sample":
            sample(argv[2], argv[3], int(argv[4]))
            return 0
        if len(argv) in (3, 4) and argv[1] == "table":
            measured = float(argv[3]) if len(argv) == 4 else None
            print(text_table(totals(*read_processes(argv[2])), measured))
            return 0
    except (RunTimesError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(__doc__.split("\n\n")[1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
