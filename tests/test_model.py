import subprocess
import sys


def test_model_says_it_is_not_built():
    done = subprocess.run([sys.executable, "-m", "odeph.model", "--amp", "0.5"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "not built yet" in done.stderr
    assert done.stdout == ""
