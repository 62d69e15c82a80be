import subprocess
import sys
from pathlib import Path

import pytest

from doc import run_times

HEADER = "pid,parent,command,folder,cpu_s,root\n"
RUN = "/ci/clone/build/signoff"
ROWS = [
    (101, 100, "make", "/ci/clone", 1.5),
    (102, 101, "ngspice", f"{RUN}/inuslope_array/spec/array/tt/dark", 200.0),
    (103, 101, "python3", f"{RUN}/inuslope_array/spec/array/tt", 4.0),
    (104, 102, "ngspice", f"{RUN}/inuslope_array/spec/array/ss_cold_sample_3/bright", 50.0),
    (105, 101, "ngspice", f"{RUN}/inuslope_array/spec/array/ss_cold_sample_12/dark", 25.0),
    (106, 101, "ngspice", f"{RUN}/inuslope_array/faults/driver_nulling_resistor_high/run", 30.0),
    (107, 101, "ngspice", f"{RUN}/inuslope/spec/line/ff_hot", 7.0),
    (108, 999, "ngspice", f"{RUN}/inuslope_array/spec/array/tt/dark", 500.0),
    (110, 101, "python3", f"{RUN}/inuslope/spec/logic/tt", 1.0),
    (111, 110, "vvp", "/tmp/logic_x", 12.0),
    (112, 101, "pytest", "/ci/clone", 3.0),
    (113, 112, "vvp", "/tmp/pytest-1/run", 2.0),
    (116, 101, "magicdnull", f"{RUN}/inuslope/cells/ramp_core", 15.0),
    (117, 101, "magicdnull", f"{RUN}/ramp_core.extract.ramp_core/cells/ramp_core", 14.0),
    (114, 101, "cut", "/ci/clone", 0.2),
    (115, 101, "sort", "/ci/clone", 0.3),
]


def write(path, rows=ROWS, root=100, header=HEADER):
    path.write_text(header + "".join(f"{p},{q},{c},{f},{t},{root}\n" for p, q, c, f, t in rows))
    return path


def test_sums_by_configuration_bench_and_corner(tmp_path):
    table = run_times.totals(*run_times.read_processes(write(tmp_path / "p.csv")))
    assert table[("inuslope_array", "array", "tt")] == pytest.approx(204.0)
    assert table[("inuslope_array", "array", "ss_cold samples")] == pytest.approx(75.0)
    assert table[("inuslope_array", "planted fault driver_nulling_resistor_high",
                  "no corner")] == 30.0
    assert table[("inuslope", "line", "ff_hot")] == 7.0
    assert table[("build and unit tests", "make", "no corner")] == 1.5
    assert table[("inuslope", "logic", "tt")] == pytest.approx(13.0)
    assert table[("build and unit tests", "vvp", "no corner")] == 2.0
    assert table[("inuslope", "signoff's cells", "no corner")] == 15.0
    assert table[("build and unit tests", "magicdnull", "no corner")] == 14.0
    assert sum(table.values()) == pytest.approx(365.0)


def test_other_runs_on_the_machine_are_left_out(tmp_path):
    rows = ROWS + [(109, 108, "ngspice", f"{RUN}/inuslope/spec/trim/tt/core", 80.0)]
    table = run_times.totals(*run_times.read_processes(write(tmp_path / "p.csv", rows)))
    assert ("inuslope", "trim", "tt") not in table
    assert sum(table.values()) == pytest.approx(365.0)


def test_text_table_rows_sum_to_the_total(tmp_path):
    text = run_times.text_table(run_times.totals(*run_times.read_processes(
        write(tmp_path / "p.csv"))), measured=375.0)
    assert "   * - inuslope_array\n     - array\n     - 204\n     - 75\n     -\n     -\n     - 279\n" in text
    assert "Sum of the table: 365 s (6.1 core-minutes)." in text
    assert "   * - build and unit tests\n     - others, each under 1 s\n" in text
    assert "     - cut" not in text
    assert "Measured by the shell around the run: 375 s (6.2 core-minutes), 2.7% of it" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(run_times.RunTimesError):
        run_times.read_processes(tmp_path / "p.csv")


def test_garbled_number_fails(tmp_path):
    rows = ROWS[:2] + [(103, 101, "python3", "/ci/clone", "4.0s")]
    with pytest.raises(run_times.RunTimesError, match="not a number"):
        run_times.read_processes(write(tmp_path / "p.csv", rows))


def test_wrong_header_fails(tmp_path):
    with pytest.raises(run_times.RunTimesError, match="not a process file"):
        run_times.read_processes(write(tmp_path / "p.csv", header="pid,cpu\n"))


def test_two_roots_fail(tmp_path):
    path = write(tmp_path / "p.csv")
    path.write_text(path.read_text() + "110,100,make,/ci,1.0,200\n")
    with pytest.raises(run_times.RunTimesError, match="roots"):
        run_times.read_processes(path)


def test_no_descendant_fails(tmp_path):
    with pytest.raises(run_times.RunTimesError, match="no process"):
        run_times.totals(*run_times.read_processes(write(tmp_path / "p.csv", root=4242)))


def test_sampler_takes_the_run_folder_from_the_environment(tmp_path):
    stop = tmp_path / "stop"
    sampler = subprocess.Popen([sys.executable, str(Path(run_times.__file__)), "sample",
                                str(tmp_path / "p.csv"), str(stop), str(subprocess.os.getpid())])
    folder = f"{RUN}/inuslope/spec/model/ss_cold"
    busy = subprocess.run([sys.executable, "-c", "import time\ntime.sleep(2.5)"], cwd=tmp_path,
                          env={**subprocess.os.environ, "SIGNOFF_DIR": folder})
    assert busy.returncode == 0
    stop.touch()
    assert sampler.wait(timeout=30) == 0
    processes, root = run_times.read_processes(tmp_path / "p.csv")
    assert [p[3] for p in run_times.descendants(processes, root)
            if p[2].startswith("python") and p[0] != sampler.pid] == [folder]


def test_sampler_sees_a_busy_child(tmp_path):
    stop = tmp_path / "stop"
    sampler = subprocess.Popen([sys.executable, str(Path(run_times.__file__)), "sample",
                                str(tmp_path / "p.csv"), str(stop), str(subprocess.os.getpid())])
    busy = subprocess.run([sys.executable, "-c",
                           "import time\nend = time.process_time() + 2.5\n"
                           "while time.process_time() < end: pass"], cwd=tmp_path)
    assert busy.returncode == 0
    stop.touch()
    assert sampler.wait(timeout=30) == 0
    processes, root = run_times.read_processes(tmp_path / "p.csv")
    busy_rows = [p for p in run_times.descendants(processes, root)
                 if p[3] == str(tmp_path) and p[2].startswith("python")]
    assert len(busy_rows) == 1
    assert 1.4 < busy_rows[0][4] <= 2.6
