import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(tmp_path, *words, **environment):
    # A copy of the sources, so that a target that wrongly starts leaves its traces there.
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git", "spec", "__pycache__"))
    done = subprocess.run(["make", "--no-print-directory", *words], cwd=copy, capture_output=True, text=True,
                          env={**__import__("os").environ, **environment})
    return done, copy


@pytest.mark.parametrize("words, says", [
    (("sim", "CORNER=sf"), "CORNER must be tt, ss or ff"),
    (("sim", "RANGE=mid"), "RANGE must be hi or lo"),
    (("sim", "AMP=1.5"), "AMP must be a piezo peak from 0.35 to 1.2 V"),
    (("sim", "AMP=0.2"), "AMP must be a piezo peak from 0.35 to 1.2 V"),
    (("mc", "AMP=volts"), "AMP must be a piezo peak from 0.35 to 1.2 V"),
    (("noderange", "CORNER=typ"), "CORNER must be tt, ss or ff"),
    (("rangechange", "RANGE=both"), "RANGE must be hi or lo"),
    (("tolerance", "CORNER=slow"), "CORNER must be tt, ss or ff"),
])
def test_bad_parameters_stop_before_anything_runs(tmp_path, words, says):
    done, copy = make(tmp_path, *words)
    assert done.returncode != 0
    assert says in done.stderr
    assert len(done.stderr.strip().split("\n")) == 1
    assert not (copy / "build").exists()


def test_unknown_kit_stops_the_netlist(tmp_path):
    done, copy = make(tmp_path, "netlist", PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "PDK_ROOT must hold ihp-sg13g2" in done.stderr
    assert not list((copy / "build").glob("netlist/*.spice")) if (copy / "build").exists() else True


@pytest.mark.parametrize("target, says", [("layout", "not built yet"), ("pex", "not built yet"), ("model", "not built yet")])
def test_parts_not_built_say_so(tmp_path, target, says):
    done, _ = make(tmp_path, target)
    assert done.returncode != 0
    assert says in done.stderr
