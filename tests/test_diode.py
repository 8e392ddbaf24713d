import numpy as np
import pytest

from odeph import diode
from odeph.measure import MeasureError

INDUCTANCE = 100e-6
STORAGE = 3.0
RELEASE = 1.2e-6
BODY_DROP = 0.6


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def run(peak=5e-3, turn_off=0.5e-3, main_off=2e-3, turn_on_delay=3e-9, fall=20e-9, idle=2e-9,
        main_last=False, substrate_share=0.5):
    """A de-energize with straight-line edges whose figures follow from its arguments.

    The current falls at VST/L from its peak. LX rises over 2 ns to VST + 0.6 V, sits on the pass
    device while it conducts and on the body diode after it turns off, and falls to ground in
    `fall` from the current zero while the current keeps its slope.
    """
    time = np.arange(0, RELEASE + 400e-9, 0.05e-9)
    slope = STORAGE / INDUCTANCE
    zero = RELEASE + peak / slope
    current = np.where(time < RELEASE, peak * time / RELEASE, peak - slope * (time - RELEASE))

    lx_up = RELEASE + 2e-9 * STORAGE / (STORAGE + BODY_DROP)
    gate_on = lx_up + turn_on_delay
    last_off = RELEASE + (peak - turn_off) / slope
    first_off = RELEASE + (peak - main_off) / slope
    main_time, tail_time = (last_off, first_off) if main_last else (first_off, last_off)

    def gate(off):
        return np.where(time < gate_on, STORAGE, np.where(time < off, 0.0, STORAGE))

    lx = ramp(time, RELEASE, 2e-9, 0.0, STORAGE + BODY_DROP)
    conducting = (time >= gate_on) & (time < last_off)
    lx = np.where(conducting, STORAGE + 0.005, lx)
    lx = np.where(time >= zero, ramp(time, zero, fall, STORAGE + BODY_DROP, 0.0), lx)

    tail = (time >= last_off) & (time < zero)
    substrate = np.where(tail, substrate_share * current, 0.0)
    into_storage = np.where((time >= RELEASE) & (time < zero), current, 0.0) - substrate
    cell = np.full_like(time, idle)

    table = np.column_stack([time, current, lx, np.full_like(time, STORAGE), into_storage, cell, substrate,
                             gate(main_time), gate(tail_time), np.full_like(time, RELEASE)])
    tail_charge = turn_off ** 2 / (2 * slope)
    forward = peak ** 2 / (2 * slope)
    back = fall * (STORAGE + BODY_DROP - STORAGE / 2) / (STORAGE + BODY_DROP)
    known = {
        "ipk_ma": 1e3 * peak,
        "qfwd_pc": 1e12 * forward,
        "reverse_pct": 100 * slope * back ** 2 / 2 / forward,
        "i_off_ma": 1e3 * turn_off,
        "t_on_ns": 1e9 * turn_on_delay,
        "e_tail_pj": 1e12 * tail_charge * (BODY_DROP + substrate_share * STORAGE),
        "idle_na": 1e9 * idle,
        "turn_ons": 1,
    }
    return table, known


def write(path, table, columns=diode.COLUMNS):
    np.savetxt(path, table, header=" ".join(columns), comments="", fmt="%.9e")
    return path


def test_known_answer(tmp_path):
    table, known = run()
    found = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]
    assert found["ipk_ma"] == pytest.approx(known["ipk_ma"], rel=1e-3)
    assert found["qfwd_pc"] == pytest.approx(known["qfwd_pc"], rel=1e-3)
    assert found["reverse_pct"] == pytest.approx(known["reverse_pct"], rel=2e-2)
    assert found["i_off_ma"] == pytest.approx(known["i_off_ma"], abs=0.01)
    assert found["i_main_ma"] == pytest.approx(2.0, abs=0.01)
    assert found["t_on_ns"] == pytest.approx(known["t_on_ns"], abs=0.05)
    assert found["e_tail_pj"] == pytest.approx(known["e_tail_pj"], rel=3e-2)
    assert found["idle_na"] == pytest.approx(known["idle_na"], rel=1e-3)
    assert found["turn_ons"] == known["turn_ons"]
    assert found["lx_high_tail_ns"] == pytest.approx(1e9 * 0.5e-3 * INDUCTANCE / STORAGE + 20 * 0.3 / 3.6, abs=0.2)


@pytest.mark.parametrize("main_last", [False, True])
def test_turn_off_is_the_last_segment_in_either_order(tmp_path, main_last):
    table, known = run(main_last=main_last)
    found = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]
    assert found["i_off_ma"] == pytest.approx(known["i_off_ma"], abs=0.01)


def test_tail_energy_counts_the_substrate(tmp_path):
    table, _ = run(substrate_share=0.0)
    alone = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]["e_tail_pj"]
    table, _ = run(substrate_share=0.5)
    lost = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]["e_tail_pj"]
    assert lost == pytest.approx(alone * (BODY_DROP + 0.5 * STORAGE) / BODY_DROP, rel=3e-2)


def test_reverse_ends_where_lx_falls_through_half(tmp_path):
    table, _ = run(fall=20e-9)
    quick = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]["reverse_pct"]
    table, _ = run(fall=40e-9)
    slow = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]["reverse_pct"]
    assert quick > 0
    assert slow == pytest.approx(4 * quick, rel=3e-2)


def test_late_turn_off_is_negative(tmp_path):
    table, _ = run(turn_off=-0.2e-3)
    found = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))[0]
    assert found["i_off_ma"] == pytest.approx(-0.2, abs=0.01)
    assert found["e_tail_pj"] == 0


def test_pass_device_never_off_gives_no_turn_off(tmp_path):
    table, known = run()
    table[:, 7] = np.where(table[:, 0] > RELEASE + 10e-9, 0.0, table[:, 7])
    table[:, 8] = table[:, 7]
    found, notes = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))
    assert "i_off_ma" not in found and "e_tail_pj" not in found
    assert found["reverse_pct"] == pytest.approx(known["reverse_pct"], rel=2e-2)
    assert "still on" in notes[0]


def test_lx_that_never_falls_ends_the_window_with_the_run(tmp_path):
    table, _ = run()
    late = table[:, 0] > RELEASE + 5e-3 / (STORAGE / INDUCTANCE)
    table[:, 2] = np.where(late, STORAGE - 0.1, table[:, 2])
    found, notes = diode.figures(diode.read(write(tmp_path / "waves.txt", table)))
    slope = STORAGE / INDUCTANCE
    after = table[-1, 0] - (RELEASE + 5e-3 / slope)
    assert found["reverse_pct"] == pytest.approx(100 * slope * after ** 2 / 2 / (5e-3 ** 2 / (2 * slope)), rel=2e-2)
    assert any("ends with the run" in note for note in notes)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        diode.read(tmp_path / "waves.txt")


def test_wrong_columns_fail(tmp_path):
    table, _ = run()
    path = write(tmp_path / "waves.txt", table, columns=diode.COLUMNS[:-1] + ("v(x1.gate)",))
    with pytest.raises(MeasureError, match="columns"):
        diode.read(path)


def test_garbled_value_fails(tmp_path):
    table, _ = run()
    path = write(tmp_path / "waves.txt", table)
    text = path.read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError):
        diode.read(path)


def test_command_prints_figures_and_fails_cleanly(tmp_path, capsys):
    table, known = run()
    write(tmp_path / "waves.txt", table)
    assert diode.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["i_off_ma"]) == pytest.approx(known["i_off_ma"], abs=0.01)
    assert diode.main([str(tmp_path / "absent")]) == 1
    assert "error: diode" in capsys.readouterr().err
