import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIGHTEN = ROOT / "make" / "tighten.py"


def run(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    output = tmp_path / "tight.sp"
    done = subprocess.run([sys.executable, str(TIGHTEN), str(deck), str(output)], capture_output=True, text=True)
    return done, output


def test_every_tolerance_is_ten_times_tighter(tmp_path):
    done, output = run(tmp_path, "* deck\n.options method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15\nr1 a 0 1\n.end\n")
    assert done.returncode == 0
    options = output.read_text().split("\n")[1].split()
    assert options[0] == ".options"
    values = dict(word.split("=") for word in options[1:])
    assert values["method"] == "gear" and values["gmin"] == "1e-15"
    # given ones divided by ten, the rest from ngspice's defaults
    assert float(values["reltol"]) == 1e-5 and float(values["chgtol"]) == 1e-17
    assert float(values["abstol"]) == 1e-13 and float(values["vntol"]) == 1e-7


def test_a_deck_without_options_fails(tmp_path):
    done, output = run(tmp_path, "* deck\nr1 a 0 1\n.end\n")
    assert done.returncode != 0
    assert "0 .options lines" in done.stderr
    assert not output.exists()
