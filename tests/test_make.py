import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def default_outputs(makefile_dir):
    """Files that a bare `make` would build, from a dry run that remakes everything."""
    done = subprocess.run(["make", "--dry-run", "--always-make"], cwd=makefile_dir,
                          capture_output=True, text=True, check=True)
    return set(re.findall(r"\bbuild/[\w/]+\.(?:so|vvp)\b", done.stdout))


def test_bare_make_builds_both_cosim_libraries_and_the_model():
    outputs = default_outputs(ROOT)
    assert {"build/ctrl.so", "build/row.so", "build/model/inuslope_model.vvp"} <= outputs
