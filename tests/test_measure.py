import math

import numpy as np
import pytest

from odeph import measure
from odeph.measure import MeasureError
from tests import lc


def figures(tmp_path, halves, **options):
    table, known, window = lc.run(halves, **options)
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    return waves, known, window


def test_transfer_known_answer(tmp_path):
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(0.30, 0.72, 0.03), lc.HalfCycle(0.40, 0.64, 0.07)])
    found = measure.transfers(waves)
    assert [t.polarity for t in found] == ["A", "B"]
    for transfer, truth in zip(found, known):
        assert transfer.closure_v == pytest.approx(truth["closure_v"], rel=2e-3)
        assert transfer.peak_v == pytest.approx(truth["peak_v"], rel=2e-3)
        assert transfer.efficiency == pytest.approx(truth["efficiency"], abs=2e-3)
        assert transfer.residual == pytest.approx(truth["residual"], abs=2e-3)
        assert transfer.start == pytest.approx(truth["start"], abs=10e-9)
        assert transfer.stop == pytest.approx(truth["stop"], abs=10e-9)
    result = measure.transfer_figures(waves)
    assert result["eff_pct"] == pytest.approx(64.0, abs=0.2)
    assert result["residual_pct"] == pytest.approx(7.0, abs=0.2)


def test_transfer_worse_polarity_in_both_orders(tmp_path):
    waves, _, _ = figures(tmp_path, [lc.HalfCycle(0.40, 0.64, 0.07), lc.HalfCycle(0.30, 0.72, 0.03)])
    result = measure.transfer_figures(waves)
    assert result["eff_pct"] == pytest.approx(64.0, abs=0.2)
    assert result["residual_pct"] == pytest.approx(7.0, abs=0.2)


def test_lc_quarter_wave_is_the_whole_closure_energy(tmp_path):
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(0.2, 1.0, 0.0), lc.HalfCycle(0.2, 1.0, 0.0)])
    found = measure.transfers(waves)
    energy = 0.5 * 20e-9 * known[0]["closure_v"] ** 2
    assert found[0].energy_j == pytest.approx(energy, rel=3e-3)
    assert found[0].stop - found[0].start == pytest.approx(0.5 * math.pi * math.sqrt(100e-6 * 20e-9), abs=10e-9)


def test_storage_sign_is_not_swapped(tmp_path):
    waves, _, _ = figures(tmp_path, [lc.HalfCycle(), lc.HalfCycle()], reverse=True)
    assert measure.transfer_figures(waves)["eff_pct"] < 0


def test_early_closure_uses_the_unloaded_peak(tmp_path):
    # Closing 0.5 rad before the source peak leaves the true peak unreached: capture is cos-like, not 100 %.
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(-0.5, 0.7, 0.02), lc.HalfCycle(0.3, 0.7, 0.02)])
    first = measure.transfers(waves)[0]
    assert first.capture == pytest.approx(known[0]["capture"], abs=2e-3)
    assert first.capture < 0.95


@pytest.mark.parametrize("theta", [0.5, -0.3])
def test_peak_figure_from_zero(tmp_path, theta):
    # From zero at a source zero crossing the true peak is amp, and closure at theta reads (1 + cos theta)/2.
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(theta, 0.7, 0.02)], amp=0.35)
    result = measure.peak_figures(waves)
    assert result["capture_pct"] == pytest.approx(100 * (1 + math.cos(theta)) / 2, abs=0.2)
    assert result["peak_mv"] == pytest.approx(350, abs=1.5)


def test_harvest_counts_and_power(tmp_path):
    halves = [lc.HalfCycle(0.3, 0.7, 0.04) for _ in range(6)]
    waves, known, (start, stop) = figures(tmp_path, halves)
    result = measure.harvest_figures(waves)
    assert result["transfers"] == 3
    inside = [truth for truth in known if start < truth["start"] < stop]
    assert len(inside) == 4
    energy = sum(truth["efficiency"] * 0.5 * 20e-9 * truth["closure_v"] ** 2 for truth in inside)
    assert result["pnet_nw"] == pytest.approx(energy / (stop - start) * 1e9 - 20e-9 * 3.0 * 1e9, rel=5e-3)


@pytest.mark.parametrize("late", [0, 1])
def test_harvest_weaker_polarity_in_both_orders(tmp_path, late):
    halves = [lc.HalfCycle(0.3, 0.7, 0.04) for _ in range(6)]
    halves[2 + late] = lc.HalfCycle(1.4, 0.7, 0.04)  # closes at about 58 % of its peak
    waves, _, _ = figures(tmp_path, halves)
    result = measure.harvest_figures(waves)
    assert result["transfers"] == 2
    assert (result["transfers_a"], result["transfers_b"]) == ((2, 3) if late == 0 else (3, 2))


def test_high_residual_is_not_correct(tmp_path):
    halves = [lc.HalfCycle(0.3, 0.7, 0.04) for _ in range(6)]
    halves[5] = lc.HalfCycle(0.3, 0.7, 0.25)
    waves, _, _ = figures(tmp_path, halves)
    assert measure.harvest_figures(waves)["transfers_b"] == 2


def test_missing_polarity_fails(tmp_path):
    waves, _, _ = figures(tmp_path, [lc.HalfCycle()])
    with pytest.raises(MeasureError, match="polarity B"):
        measure.transfer_figures(waves)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read(tmp_path / "waves.txt")


def test_wrong_columns_fail(tmp_path):
    table, _, _ = lc.run([lc.HalfCycle()])
    path = lc.write(tmp_path / "waves.txt", table, columns=measure.COLUMNS[:-1] + ("v(xdut.sn)",))
    with pytest.raises(MeasureError, match="columns"):
        measure.read(path)


def test_garbled_value_fails(tmp_path):
    table, _, _ = lc.run([lc.HalfCycle()])
    path = lc.write(tmp_path / "waves.txt", table)
    text = path.read_text().split("\n")
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError):
        measure.read(path)


def test_cut_energize_fails(tmp_path):
    table, known, _ = lc.run([lc.HalfCycle(), lc.HalfCycle()])
    keep = table[:, 0] < known[1]["start"] + 1e-6
    waves = measure.read(lc.write(tmp_path / "waves.txt", table[keep]))
    with pytest.raises(MeasureError, match="never ends"):
        measure.transfers(waves)


def test_command_prints_figures_and_fails_cleanly(tmp_path, capsys):
    table, _, _ = lc.run([lc.HalfCycle(0.3, 0.7, 0.04), lc.HalfCycle(0.3, 0.66, 0.05)])
    lc.write(tmp_path / "waves.txt", table)
    assert measure.main(["transfer", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["eff_pct"]) == pytest.approx(66.0, abs=0.2)
    assert float(printed["residual_pct"]) == pytest.approx(5.0, abs=0.2)
    assert measure.main(["transfer", str(tmp_path / "absent")]) == 1
    assert "error: transfer" in capsys.readouterr().err


def test_startup_cycles(tmp_path):
    halves = [lc.HalfCycle(0.3, 0.7, 0.04) for _ in range(4)]
    table, known, _ = lc.run(halves)
    ramp = np.clip(table[:, 0] / 1e-3, 0, 1) * 3.0
    table[:, 4] = ramp
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    result = measure.startup_figures(waves)
    assert result["first_cycles"] == pytest.approx((known[0]["stop"] - 1e-3) * 100, rel=1e-3)
