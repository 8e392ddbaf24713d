"""Figures of the output diode bench, computed from the waveforms that it writes.

The bench releases an inductor carrying its peak current into LX at the time held in
v(ptrel), and writes one table with ngspice's wrdata (wr_singlescale, wr_vecnames) holding the
columns below, in this order. i(vml) is the inductor current towards LX, i(vst) the current
into storage, i(vcell) the current that the cell draws from storage through its own VST pin,
i(vsub) the substrate pnp's collector current, and each gate column is one segment of the pass
device. The pass device conducts while any of its gates is below VST/2. A gate that rests at
the cell's hold level, about one threshold below VST, counts as off, although the segment still
carries a small current there. Reverse charge is the inductor's charge from its zero crossing
until LX falls back through VST/2, where the sequencer closes SN. It includes what LX's own
capacitance gives back, so it bounds the charge that flows back through the pass device. LX is
held static from the start to a third of the release time, and the idle current is taken over
the second eighth of it.
"""

import argparse
import os
import sys

import numpy as np

from .measure import MeasureError, edges, integral, read_table

COLUMNS = ("time", "i(vml)", "v(lx)", "v(vst)", "i(vst)", "i(vcell)", "i(vsub)", "v(x1.gmain)", "v(x1.gtail)", "v(ptrel)")
WAVES = "waves.txt"

# LX may sit this far above storage only on short edges
OVERSHOOT = 0.3


def read(path):
    """Columns of the table by name. A missing, short or garbled file raises MeasureError."""
    _, table = read_table(path, (COLUMNS,))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def first(times, after, what=None):
    """The first time after `after`, or None when `what` is None and there is none."""
    later = times[times > after]
    if len(later) == 0:
        if what is None:
            return None
        raise MeasureError(f"no {what}")
    return float(later[0])


def figures(waves):
    """Figures of the run, and notes on those that it cannot give."""
    time = waves["time"]
    current = waves["i(vml)"]
    lx = waves["v(lx)"]
    storage = waves["v(vst)"]
    into_storage = waves["i(vst)"]
    substrate = waves["i(vsub)"]
    gate = np.minimum(waves["v(x1.gmain)"], waves["v(x1.gtail)"])
    release = float(waves["v(ptrel)"][0])
    half = storage / 2
    notes = []
    if not time[0] < release < time[-1]:
        raise MeasureError(f"release at {release:g} s lies outside the run")

    # Forward conduction and the end of the transfer
    zero = first(edges(time, current, np.zeros_like(time), False), release, "zero crossing of the inductor current")
    back = first(edges(time, lx, half, False), zero)
    if back is None:
        back = float(time[-1])
        notes.append("LX never falls back through VST/2, so the reverse window ends with the run")
    forward = integral(time, current, release, zero)
    if forward <= 0:
        raise MeasureError("no forward charge")

    # Turn-on of the pass device
    lx_up = first(edges(time, lx, storage, True), release, "rise of LX to VST")
    turn_on_times = edges(time, gate, half, False)
    turn_on_times = turn_on_times[(turn_on_times > release) & (turn_on_times < back)]
    if len(turn_on_times) == 0:
        raise MeasureError("no turn-on of the pass device")
    turn_on = float(turn_on_times[0])

    high = np.where(lx - storage > OVERSHOOT, 1.0, 0.0)
    window = (time >= release) & (time <= back)
    loss = integral(time, current * lx, release, back) - integral(time, into_storage * storage, release, back)
    idle = integral(time, waves["i(vcell)"], release / 8, release / 4) / (release / 8)
    result = {
        "ipk_ma": 1e3 * float(np.interp(release, time, current)),
        "qfwd_pc": 1e12 * forward,
        "reverse_pct": -100 * integral(time, current, zero, back) / forward,
        "t_on_ns": 1e9 * (turn_on - lx_up),
        "turn_ons": float(len(turn_on_times)),
        "e_loss_pj": 1e12 * loss,
        "qsub_pc": 1e12 * integral(time, substrate, release, back),
        "dlx_max_mv": 1e3 * float(np.max((lx - storage)[window])),
        "lx_high_ns": 1e9 * integral(time, high, release, back),
        "idle_na": 1e9 * idle,
        "points": float(np.count_nonzero(window)),
    }

    # Turn-off, and the tail after it: drop across the device plus what the substrate takes from storage
    main_off = first(edges(time, waves["v(x1.gmain)"], half, True), turn_on)
    if main_off is not None and main_off < back:
        result["i_main_ma"] = 1e3 * float(np.interp(main_off, time, current))
    turn_off = first(edges(time, gate, half, True), turn_on)
    if turn_off is None or turn_off > back:
        notes.append("the pass device is still on at the end of the transfer, so it has no turn-off figures")
        return result, notes
    tail_end = max(zero, turn_off)
    tail = integral(time, current * (lx - storage), turn_off, tail_end) + integral(
        time, substrate * storage, turn_off, tail_end)
    result["i_off_ma"] = 1e3 * float(np.interp(turn_off, time, current))
    result["e_tail_pj"] = 1e12 * tail
    result["lx_high_tail_ns"] = 1e9 * integral(time, high, turn_off, back)
    return result, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odeph.diode", description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        result, notes = figures(read(os.path.join(args.folder, WAVES)))
    except MeasureError as error:
        print(f"error: diode: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: diode: {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
