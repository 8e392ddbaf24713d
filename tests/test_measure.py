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
    found = measure.transfers(waves, measure.quiescent_power(waves))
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


def midpoints(table, keep):
    """The table with a midpoint row added after every row that keep selects."""
    rows = np.flatnonzero(keep[:-1])
    extra = 0.5 * (table[rows] + table[rows + 1])
    merged = np.concatenate([table, extra])
    return merged[np.argsort(merged[:, 0], kind="stable")]


def test_points_per_transfer_count_from_the_source_start(tmp_path):
    halves = [lc.HalfCycle(0.30, 0.72, 0.03), lc.HalfCycle(0.40, 0.64, 0.07)]
    table, _, _ = lc.run(halves)
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    start = measure.source_start(waves)
    after = int(np.count_nonzero(table[:, 0] >= start))
    assert measure.transfer_figures(waves)["points_per_transfer"] == pytest.approx(after / 2)

    # twice the points after the start doubles the figure, twice the points before leaves it
    denser = midpoints(table, table[:, 0] >= start)
    waves = measure.read(lc.write(tmp_path / "after.txt", denser))
    assert measure.transfer_figures(waves)["points_per_transfer"] == pytest.approx(after, abs=1)
    denser = midpoints(table, table[:, 0] < start - 20e-6)
    waves = measure.read(lc.write(tmp_path / "before.txt", denser))
    assert measure.transfer_figures(waves)["points_per_transfer"] == pytest.approx(after / 2)


def test_points_per_transfer_needs_a_transfer(tmp_path):
    table, _, _ = lc.run([lc.HalfCycle(0.30, 0.72, 0.03)])
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    with pytest.raises(MeasureError):
        measure.points_per_transfer(waves, 0)


def test_lc_quarter_wave_is_the_whole_closure_energy(tmp_path):
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(0.2, 1.0, 0.0), lc.HalfCycle(0.2, 1.0, 0.0)])
    found = measure.transfers(waves, measure.quiescent_power(waves))
    energy = 0.5 * 20e-9 * known[0]["closure_v"] ** 2
    assert found[0].energy_j == pytest.approx(energy, rel=3e-3)
    assert found[0].stop - found[0].start == pytest.approx(0.5 * math.pi * math.sqrt(100e-6 * 20e-9), abs=10e-9)


def test_cost_far_from_energize_counts(tmp_path):
    # The inductor brings 0.72 of the closure energy plus 0.6 nJ, and 0.6 nJ goes 2 ms before
    # closure (detection): the half cycle keeps 0.72, and its fixed cost reads 0.6 nJ.
    halves = [lc.HalfCycle(0.3, 0.72, 0.03, cost=0.6e-9), lc.HalfCycle(0.3, 0.72, 0.03, cost=0.2e-9, cost_lead=4e-3)]
    waves, known, _ = figures(tmp_path, halves)
    result = measure.transfer_figures(waves)
    assert result["eff_pct"] == pytest.approx(72.0, abs=0.05)
    assert result["fixed_nj"] == pytest.approx(0.6, abs=0.005)
    # A window around energize alone would miss the cost and read 0.6 nJ high.
    first = measure.transfers(waves, measure.quiescent_power(waves))[0]
    window = measure.integral(waves.time, waves.storage_v * waves.storage_i, first.start - 0.5e-6, first.start + 10e-6)
    assert window - 0.72 * 0.5 * 20e-9 * known[0]["closure_v"] ** 2 == pytest.approx(0.6e-9, rel=0.01)


@pytest.mark.parametrize("quiescent", [5e-9, 200e-9])
def test_quiescent_is_added_back(tmp_path, quiescent):
    waves, _, _ = figures(tmp_path, [lc.HalfCycle(0.3, 0.70, 0.03), lc.HalfCycle(0.3, 0.66, 0.03)], quiescent=quiescent)
    result = measure.transfer_figures(waves)
    assert result["quiescent_nw"] == pytest.approx(quiescent * 3.0 * 1e9, rel=1e-3)
    assert result["eff_pct"] == pytest.approx(66.0, abs=0.05)


def test_fixed_cost_of_the_worse_polarity_in_both_orders(tmp_path):
    for costs in ((0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)):
        halves = [lc.HalfCycle(0.3, 0.7, 0.03, cost=cost) for cost in costs]
        waves, _, _ = figures(tmp_path, halves)
        assert measure.transfer_figures(waves)["fixed_nj"] == pytest.approx(0.9, abs=0.005)


def test_transfer_needs_the_inductor_current(tmp_path):
    table, _, _ = lc.run([lc.HalfCycle(), lc.HalfCycle()])
    waves = measure.read(lc.write(tmp_path / "waves.txt", table[:, :-1], columns=measure.COLUMNS))
    with pytest.raises(MeasureError, match="no i\\(lind\\) column"):
        measure.transfer_figures(waves)


def test_transfer_needs_a_quiet_start(tmp_path):
    waves, _, _ = figures(tmp_path, [lc.HalfCycle(), lc.HalfCycle()], settle=0.2e-3)
    with pytest.raises(MeasureError, match="quiet window"):
        measure.transfer_figures(waves)


def test_energize_before_the_source_is_counted_apart(tmp_path):
    table, known, _ = lc.run([lc.HalfCycle(0.3, 0.70, 0.03), lc.HalfCycle(0.3, 0.66, 0.03)])
    table[(table[:, 0] >= 1e-3) & (table[:, 0] < 1.02e-3), 6] = 3.0
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    result = measure.transfer_figures(waves)
    assert result["early_energizes"] == 1
    assert result["n_transfers"] == 2
    assert result["eff_pct"] == pytest.approx(66.0, abs=0.05)


def test_energize_in_the_quiet_window_fails(tmp_path):
    table, _, _ = lc.run([lc.HalfCycle(0.3, 0.70, 0.03), lc.HalfCycle(0.3, 0.66, 0.03)])
    table[(table[:, 0] >= 2.7e-3) & (table[:, 0] < 2.72e-3), 6] = 3.0
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    with pytest.raises(measure.PartialFigures, match="quiet window") as caught:
        measure.transfer_figures(waves)
    assert caught.value.figures["residual_pct"] == pytest.approx(3.0, abs=0.2)
    assert "eff_pct" not in caught.value.figures


def test_command_prints_the_residual_without_a_quiet_window(tmp_path, capsys):
    table, _, _ = lc.run([lc.HalfCycle(0.3, 0.70, 0.03), lc.HalfCycle(0.3, 0.66, 0.06)])
    table[(table[:, 0] >= 2.7e-3) & (table[:, 0] < 2.72e-3), 6] = 3.0
    lc.write(tmp_path / "waves.txt", table)
    assert measure.main(["transfer", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.strip().split("\n"))
    assert float(printed["residual_pct"]) == pytest.approx(6.0, abs=0.2)
    assert "eff_pct" not in printed
    assert "eff_pct, fixed_nj and quiescent_nw not measured" in captured.err


def test_storage_sign_is_not_swapped(tmp_path):
    waves, _, _ = figures(tmp_path, [lc.HalfCycle(), lc.HalfCycle()], reverse=True)
    assert measure.transfer_figures(waves)["eff_pct"] < 0


def test_early_closure_uses_the_unloaded_peak(tmp_path):
    # Closing 0.5 rad before the source peak leaves the true peak unreached: capture is cos-like, not 100 %.
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(-0.5, 0.7, 0.02), lc.HalfCycle(0.3, 0.7, 0.02)])
    first = measure.transfers(waves)[0]
    assert first.capture == pytest.approx(known[0]["capture"], abs=2e-3)
    assert first.capture < 0.95


def test_run_cut_before_the_unloaded_peak_fails(tmp_path):
    # An early closure with the waveforms cut 10 us later: the true peak is unknown, never the closure.
    table, known, _ = lc.run([lc.HalfCycle(-0.5, 0.7, 0.02)], amp=0.35)
    table = table[table[:, 0] < known[0]["start"] + 10e-6]
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    with pytest.raises(MeasureError, match="before the unloaded piezo's peak"):
        measure.peak_figures(waves)


@pytest.mark.parametrize("theta", [0.5, -0.3])
def test_peak_figure_from_zero(tmp_path, theta):
    # From zero at a source zero crossing the true peak is amp, and closure at theta reads (1 + cos theta)/2.
    waves, known, _ = figures(tmp_path, [lc.HalfCycle(theta, 0.7, 0.02)], amp=0.35)
    result = measure.peak_figures(waves)
    assert result["capture_pct"] == pytest.approx(100 * (1 + math.cos(theta)) / 2, abs=0.2)
    assert result["peak_mv"] == pytest.approx(350, abs=1.5)


@pytest.mark.parametrize("theta", [0.5, 0.2])
def test_peak_figure_from_a_run_stopped_at_closure(tmp_path, theta):
    # The bench stops once ZEN is up, before the energize ends; a late closure still has its answer.
    table, known, _ = lc.run([lc.HalfCycle(theta, 0.7, 0.02)], amp=0.35)
    table = table[table[:, 0] < known[0]["start"] + 50e-9]
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    result = measure.peak_figures(waves)
    assert result["capture_pct"] == pytest.approx(100 * (1 + math.cos(theta)) / 2, abs=0.2)
    assert result["peak_mv"] == pytest.approx(350, abs=1.5)


def test_peak_figure_needs_a_closure(tmp_path):
    table, known, _ = lc.run([lc.HalfCycle(0.5, 0.7, 0.02)], amp=0.35)
    table = table[table[:, 0] < known[0]["start"] - 1e-6]
    waves = measure.read(lc.write(tmp_path / "waves.txt", table))
    with pytest.raises(MeasureError, match="no closure"):
        measure.peak_figures(waves)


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
    low, high = ("capture_a_pct", "capture_b_pct") if late == 0 else ("capture_b_pct", "capture_a_pct")
    assert result[low] == pytest.approx(100 * (1 + math.cos(1.4)) / 2, abs=3)
    assert result[high] > 95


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
    path = lc.write(tmp_path / "waves.txt", table, columns=measure.COLUMNS[:-1] + ("v(xdut.sn)", measure.INDUCTOR))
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


def range_table(time, pa, pb, lin, lx, vdd=3.0, start=0.0):
    source = np.where(time >= start, 1e-6, 0.0)
    return np.column_stack([time, pa, pb, source, lin, lx, np.full_like(time, vdd)])


def write_range(path, table):
    return lc.write(path, table, columns=measure.RANGE_COLUMNS)


@pytest.mark.parametrize("order", [0, 1])
def test_node_range_longest_excursion_in_both_orders(tmp_path, order):
    # LIN dips to -0.2 V in a 4 ns triangle (2 ns of it below -50 mV at 1.25 ns ... 2.75 ns);
    # LX sits 0.5 V above the storage for 40 ns. Swapping which comes first changes nothing.
    time = np.arange(0, 2e-6, 0.5e-9)
    lin = np.zeros_like(time)
    lx = np.zeros_like(time)
    first, second = (0.5e-6, 1.2e-6) if order == 0 else (1.2e-6, 0.5e-6)
    dip = np.abs(time - first) < 2e-9
    lin[dip] = -0.2 * (1 - np.abs(time[dip] - first) / 2e-9)
    lx[(time >= second) & (time < second + 40e-9)] = 3.5
    table = range_table(time, np.zeros_like(time), np.zeros_like(time), lin, lx)
    figures = measure.range_figures(measure.read_range(write_range(tmp_path / "nodes.txt", table)))
    assert figures["lin_min_mv"] == pytest.approx(-200, abs=1)
    assert figures["lx_over_mv"] == pytest.approx(500, abs=1)
    assert figures["node_min_mv"] == pytest.approx(-200, abs=1)
    assert figures["out_ns"] == pytest.approx(40.5, abs=1)


def test_node_range_short_dip_alone(tmp_path):
    time = np.arange(0, 2e-6, 0.5e-9)
    pb = np.where(np.abs(time - 1e-6) < 2e-9, -0.2 * (1 - np.abs(time - 1e-6) / 2e-9), 0.0)
    table = range_table(time, np.zeros_like(time), pb, np.zeros_like(time), np.zeros_like(time))
    figures = measure.range_figures(measure.read_range(write_range(tmp_path / "nodes.txt", table)))
    # below -50 mV from 1.5 ns before the bottom to 1.5 ns after it
    assert figures["out_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["pb_min_mv"] == pytest.approx(-200, abs=1)


def test_node_range_ignores_the_time_before_the_source(tmp_path):
    time = np.arange(0, 2e-6, 0.5e-9)
    pa = np.where(time < 0.5e-6, -0.4, 0.0)
    table = range_table(time, pa, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), start=0.6e-6)
    figures = measure.range_figures(measure.read_range(write_range(tmp_path / "nodes.txt", table)))
    assert figures["out_ns"] == 0
    assert figures["node_min_mv"] == 0


def test_node_range_bad_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_range(tmp_path / "nodes.txt")
    time = np.arange(0, 1e-6, 1e-9)
    table = range_table(time, *(np.zeros_like(time),) * 4)
    path = lc.write(tmp_path / "nodes.txt", table, columns=measure.RANGE_COLUMNS[:-1] + ("v(vdd)",))
    with pytest.raises(MeasureError, match="columns"):
        measure.read_range(path)
    path = write_range(tmp_path / "nodes.txt", table)
    path.write_text(path.read_text().replace("e-0", "e-x", 3))
    with pytest.raises(MeasureError):
        measure.read_range(path)
