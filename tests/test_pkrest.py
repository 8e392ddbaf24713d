import numpy as np
import pytest

from odeph import pkrest
from odeph.measure import MeasureError

VST = 3.0


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VST, 0.0)


def write(path, time, rst, pk, vst=None):
    vst = np.full_like(time, VST) if vst is None else vst
    with open(path, "w") as handle:
        handle.write(" ".join(pkrest.COLUMNS) + "\n")
        for row in zip(time, vst, rst, pk):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(tmp_path, rst, pk, time):
    return pkrest.figures(pkrest.read(write(tmp_path / "waves.txt", time, rst, pk)))


TIME = np.linspace(0, 9e-3, 9001)
RST = pulse(TIME, 0, 2e-3)


def test_edges_after_the_release_only(tmp_path):
    # one pulse while RST is high, then two pulses at rest: four edges count
    pk = pulse(TIME, 1e-3, 1.2e-3) + pulse(TIME, 2.1e-3, 2.2e-3) + pulse(TIME, 5e-3, 5.5e-3)
    found = run(tmp_path, RST, pk, TIME)
    assert found["pk_edges"] == 4
    assert found["release_ms"] == pytest.approx(2.0, abs=2e-3)
    assert found["rest_ms"] == pytest.approx(7.0, abs=2e-3)
    assert found["pk_max_v"] == pytest.approx(VST)


def test_quiet_output_has_no_edge(tmp_path):
    found = run(tmp_path, RST, 0.02 * np.ones_like(TIME), TIME)
    assert found["pk_edges"] == 0
    assert found["pk_max_v"] == pytest.approx(0.02)


def test_a_lone_fall_counts_as_well_as_a_lone_rise(tmp_path):
    falling = run(tmp_path, RST, pulse(TIME, 0, 3e-3), TIME)
    rising = run(tmp_path, RST, pulse(TIME, 3e-3, 10e-3), TIME)
    assert falling["pk_edges"] == 1
    assert rising["pk_edges"] == 1


def test_the_last_release_counts(tmp_path):
    # a glitch of RST at 0.5 ms must not start the rest window
    rst = pulse(TIME, 0, 0.5e-3) + pulse(TIME, 0.6e-3, 3e-3)
    found = run(tmp_path, rst, pulse(TIME, 2e-3, 2.5e-3), TIME)
    assert found["release_ms"] == pytest.approx(3.0, abs=2e-3)
    assert found["pk_edges"] == 0


def test_threshold_follows_the_supply(tmp_path):
    # PK reaches 1.4 V: an edge on a 2.5 V supply, none on 3.3 V
    pk = np.where((TIME > 4e-3) & (TIME < 5e-3), 1.4, 0.0)
    low = pkrest.figures(pkrest.read(write(tmp_path / "low.txt", TIME, RST * 2.5 / VST, pk, np.full_like(TIME, 2.5))))
    high = pkrest.figures(pkrest.read(write(tmp_path / "high.txt", TIME, RST * 3.3 / VST, pk, np.full_like(TIME, 3.3))))
    assert low["pk_edges"] == 2
    assert high["pk_edges"] == 0


def test_reset_never_released_fails(tmp_path):
    with pytest.raises(MeasureError, match="never falls"):
        run(tmp_path, np.full_like(TIME, VST), np.zeros_like(TIME), TIME)


def test_short_rest_fails(tmp_path):
    with pytest.raises(MeasureError, match="after the release"):
        run(tmp_path, pulse(TIME, 0, 6e-3), np.zeros_like(TIME), TIME)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pkrest.read(tmp_path / "waves.txt")


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "waves.txt", TIME, RST, np.zeros_like(TIME))
    text = path.read_text().splitlines()
    text[50] = "0.1 3.0 garbled 0.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        pkrest.read(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vst) v(pk) v(rst)\n" + "0 3 0 3\n" * 20)
    with pytest.raises(MeasureError, match="columns"):
        pkrest.read(path)


def test_main_fails_without_waves(tmp_path, capsys):
    assert pkrest.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
