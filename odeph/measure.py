"""Figures of whole-harvester runs, computed from the waveforms that a bench writes.

A bench writes one table with ngspice's wrdata (wr_singlescale, wr_vecnames) holding the
columns below, in this order. Each transfer starts when the energize command ZEN rises and
its energizing ends when ZEN falls. The piezo voltage is v(pa) - v(pb), and its sign at the
start of a transfer gives the polarity (A when PA rose). The inductor current is positive from
LIN to LX, which is its direction in both phases.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import C_PIEZO

COLUMNS = ("time", "v(pa)", "v(pb)", "i(vsrc)", "v(vst)", "i(vst)", "v(xdut.zen)")
INDUCTOR = "i(lind)"
WAVES = "waves.txt"
NODES = "nodes.txt"

# Charge window of a transfer's own action, for the correct-transfer test: from just before ZEN
# (break-before-make) to after the empty and end steps (3 us timeout at most, then 100 ns).
WINDOW_BEFORE = 0.5e-6
WINDOW_AFTER = 10e-6

# A transfer's energy is counted over its whole half cycle, from HALF_AFTER after the previous
# transfer's energize to HALF_AFTER after its own, so that detection costs milliseconds earlier
# count too. The no-vibration quiescent is taken from the storage power over the last QUIET
# seconds before the source starts, and added back.
HALF_AFTER = 50e-6
QUIET = 0.5e-3

# Correct transfer bounds, as fractions of the half cycle's true peak
CLOSE_MIN = 0.8
RESIDUAL_MAX = 0.2


class MeasureError(Exception):
    """The waveforms can't give the figure; the bench must fail, not pass."""


class PartialFigures(MeasureError):
    """Some figures came out and the rest can't; the missing ones must fail their rows."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


@dataclass
class Waves:
    time: np.ndarray
    piezo: np.ndarray
    source: np.ndarray
    storage_v: np.ndarray
    storage_i: np.ndarray
    zen: np.ndarray
    inductor: np.ndarray = None


@dataclass
class Transfer:
    start: float
    stop: float
    polarity: str
    closure_v: float
    peak_v: float
    residual_v: float
    energy_j: float
    charge_c: float
    half_start: float
    half_stop: float

    @property
    def capture(self):
        return self.closure_v / self.peak_v

    @property
    def residual(self):
        return abs(self.residual_v) / self.peak_v

    @property
    def efficiency(self):
        return self.energy_j / (0.5 * C_PIEZO * self.closure_v ** 2)

    @property
    def correct(self):
        return self.capture >= CLOSE_MIN and self.residual < RESIDUAL_MAX and self.charge_c > 0


def read_table(path, headers):
    """Header and table of a wrdata file whose header is one of headers (tuples of names).

    A missing, short or garbled file, or time running backwards, raises MeasureError.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the bench wrote no waveforms")
    with open(path) as handle:
        header = tuple(handle.readline().split())
        if header not in headers:
            raise MeasureError(f"{path}: columns {list(header)}, expected {' or '.join(str(list(h)) for h in headers)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 10 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return header, table


def read(path):
    """The table a bench wrote, with or without the inductor current as a last column."""
    header, table = read_table(path, (COLUMNS, COLUMNS + (INDUCTOR,)))
    inductor = table[:, 7] if len(header) > len(COLUMNS) else None
    return Waves(table[:, 0], table[:, 1] - table[:, 2], table[:, 3], table[:, 4], table[:, 5], table[:, 6], inductor)


def edges(time, signal, threshold, rising):
    """Interpolated times at which signal crosses threshold (arrays of equal length)."""
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (threshold[index] - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(waves, signal, moment):
    return float(np.interp(moment, waves.time, signal))


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t))


def true_peak(waves, begin, closure, sign):
    """The half cycle's peak as the unloaded piezo would reach it.

    Before closure the piezo is unloaded, so its own maximum counts. After closure we carry on
    from the closure voltage with the source's charge alone, up to the source current's next
    zero crossing, which is where an unloaded half cycle peaks.
    """
    before = (waves.time >= begin) & (waves.time <= closure)
    reached = float(np.max(sign * waves.piezo[before])) if np.any(before) else -math.inf
    after = waves.time >= closure
    time, current = waves.time[after], sign * waves.source[after]
    ending = np.flatnonzero(current <= 0)
    if len(ending) == 0:
        raise MeasureError(f"the run ends at {waves.time[-1]:.6g} s, before the unloaded piezo's peak after the closure at {closure:.6g} s")
    stop = ending[0] + 1
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time[:stop]) * 0.5 * (current[1:stop] + current[:stop - 1]))))
    onward = sign * value_at(waves, waves.piezo, closure) + max(0.0, float(np.max(charge))) / C_PIEZO
    return max(reached, onward)


def source_start(waves):
    """Time at which the piezo source starts to run."""
    scale = float(np.max(np.abs(waves.source)))
    if scale <= 0:
        raise MeasureError("the piezo source never runs")
    return float(waves.time[np.flatnonzero(np.abs(waves.source) > 1e-3 * scale)[0]])


def quiescent_power(waves):
    """Storage power drawn with no vibration, over the last QUIET seconds before the source starts."""
    stop = source_start(waves)
    if stop - QUIET < waves.time[0]:
        raise MeasureError(f"the source starts {stop * 1e3:.3f} ms into the run, before a {QUIET * 1e3:g} ms quiet window")
    # An energize in the window would be added back to every half cycle as quiescent power.
    inside = (waves.time >= stop - QUIET) & (waves.time <= stop)
    if np.any(waves.zen[inside] > waves.storage_v[inside] / 2):
        raise MeasureError(f"an energize falls inside the {QUIET * 1e3:g} ms quiet window before the source starts")
    return -integral(waves.time, waves.storage_v * waves.storage_i, stop - QUIET, stop) / QUIET


def delivered(waves, stop):
    """Energy that the inductor brings to the storage from the end of energize until it is empty."""
    if waves.inductor is None:
        raise MeasureError(f"the run has no {INDUCTOR} column")
    after = np.flatnonzero(waves.time > stop)
    empty = after[waves.inductor[after] <= 0]
    if len(empty) == 0:
        raise MeasureError(f"the inductor never empties after {stop * 1e3:.4f} ms")
    until = float(waves.time[empty[0]])
    return integral(waves.time, np.maximum(waves.inductor, 0) * waves.storage_v, stop, until)


def closures(waves):
    """Times at which ZEN rises through VST/2 once the source runs (an earlier energize is not a closure)."""
    starts = edges(waves.time, waves.zen, waves.storage_v / 2, True)
    return starts[starts >= source_start(waves)]


def transfers(waves, quiescent=None):
    """Every transfer of the vibration, in order (an energize before the source starts is not one).

    Energies over whole half cycles need the no-vibration quiescent power, which is added back.
    Without it (runs with no quiet start) a transfer carries no energy.
    """
    stops = edges(waves.time, waves.zen, waves.storage_v / 2, False)
    found, after, half_start = [], waves.time[0], None
    for start in closures(waves):
        later = stops[stops > start]
        if len(later) == 0:
            raise MeasureError(f"energize from {start * 1e3:.4f} ms never ends")
        stop = later[0]
        half_stop = stop + HALF_AFTER
        if half_start is None:
            half_start = source_start(waves)
        piezo = value_at(waves, waves.piezo, start)
        sign = 1.0 if piezo >= 0 else -1.0
        # The half cycle begins where this polarity last left zero, and never before the last transfer.
        resting = np.flatnonzero((waves.time < start) & (sign * waves.piezo <= 0))
        begin = max(after, waves.time[resting[-1]] if len(resting) else waves.time[0])
        window = (start - WINDOW_BEFORE, min(start + WINDOW_AFTER, waves.time[-1]))
        energy = None
        if quiescent is not None:
            if half_stop > waves.time[-1]:
                raise MeasureError(f"the run ends within {HALF_AFTER * 1e6:g} us of the energize at {start * 1e3:.4f} ms")
            energy = integral(waves.time, waves.storage_v * waves.storage_i, half_start, half_stop)
            energy += quiescent * (half_stop - half_start)
        found.append(Transfer(
            start=start, stop=stop, polarity="A" if sign > 0 else "B",
            closure_v=abs(piezo),
            peak_v=true_peak(waves, begin, start, sign),
            residual_v=sign * value_at(waves, waves.piezo, stop),
            energy_j=energy,
            charge_c=integral(waves.time, waves.storage_i, *window),
            half_start=half_start, half_stop=half_stop))
        after, half_start = window[1], half_stop
    return found


def source_cycles(waves):
    """Start times of the source's whole cycles (its current's upward zero crossings) and the period."""
    zero = np.zeros_like(waves.source)
    first = source_start(waves)
    ups = edges(waves.time, waves.source, zero, True)
    ups = np.concatenate(([first], ups[ups > first + 1e-9]))
    if len(ups) < 2:
        raise MeasureError("the run holds less than one whole source cycle")
    return ups, float(np.mean(np.diff(ups)))


def worse(found, figure, pick):
    """The worse polarity's figure; both polarities must be there."""
    by_polarity = {}
    for transfer in found:
        by_polarity.setdefault(transfer.polarity, []).append(figure(transfer))
    missing = {"A", "B"} - set(by_polarity)
    if missing:
        raise MeasureError(f"no transfer of polarity {', '.join(sorted(missing))}")
    return pick(pick(values) for values in by_polarity.values())


def early_energizes(waves):
    """Energize pulses that start before the source does, with the piezo at rest."""
    starts = edges(waves.time, waves.zen, waves.storage_v / 2, True)
    return int(np.sum(starts < source_start(waves)))


def points_per_transfer(waves, count):
    """Simulator time points from the source start on, over the transfers in that time."""
    if count < 1:
        raise MeasureError("no transfer to share the time points")
    return int(np.count_nonzero(waves.time >= source_start(waves))) / count


def transfer_figures(waves):
    """Efficiency over whole half cycles, residual, and the fixed cost of a half cycle, worse polarity."""
    # Energies need the quiescent power; without it the residual still stands
    try:
        quiescent, missing = quiescent_power(waves), None
    except MeasureError as error:
        quiescent, missing = None, error
    found = transfers(waves, quiescent)
    figures = {
        "early_energizes": early_energizes(waves),
        "residual_pct": 100 * worse(found, lambda t: t.residual, max),
        "n_transfers": len(found),
        "points_per_transfer": points_per_transfer(waves, len(found)),
    }
    if missing is not None:
        raise PartialFigures(f"eff_pct, fixed_nj and quiescent_nw not measured: {missing}", figures)

    figures["eff_pct"] = 100 * worse(found, lambda t: t.efficiency, min)
    figures["fixed_nj"] = 1e9 * worse(found, lambda t: delivered(waves, t.stop) - t.energy_j, max)
    figures["quiescent_nw"] = 1e9 * quiescent
    return figures


def harvest_figures(waves, cycles=3):
    found = transfers(waves)
    ups, period = source_cycles(waves)
    if waves.time[-1] < ups[0] + (cycles + 0.1) * period:
        raise MeasureError(f"the run ends before {cycles} whole cycles and their last transfer")
    # Last two whole cycles, placed between transfers: from 0.15 cycle after a peak.
    start = ups[0] + (cycles - 2 + 0.15) * period
    stop = start + 2 * period
    if stop > waves.time[-1] * (1 + 1e-9):
        raise MeasureError("the run ends inside the power window")
    counts = {"A": 0, "B": 0}
    for transfer in found:
        counts[transfer.polarity] += transfer.correct
    power = integral(waves.time, waves.storage_v * waves.storage_i, start, min(stop, waves.time[-1])) / (stop - start)
    captures = {polarity: min((t.capture for t in found if t.polarity == polarity), default=0.0) for polarity in "AB"}
    return {"early_energizes": early_energizes(waves),
            "transfers": min(counts.values()), "transfers_a": counts["A"], "transfers_b": counts["B"],
            "capture_a_pct": 100 * captures["A"], "capture_b_pct": 100 * captures["B"], "pnet_nw": power * 1e9}


def peak_figures(waves):
    """Closure over the true peak for the run's first closure (the peak bench holds one half cycle).

    The bench may stop just after ZEN rises, so the energize need not end inside the run.
    """
    starts = closures(waves)
    if len(starts) == 0:
        raise MeasureError("no closure: ZEN never rose after the source started")
    closure = float(starts[0])
    begin = source_start(waves)
    piezo = value_at(waves, waves.piezo, closure)
    sign = 1.0 if piezo >= 0 else -1.0
    peak = true_peak(waves, begin, closure, sign)
    return {"capture_pct": 100 * abs(piezo) / peak, "peak_mv": 1000 * peak}


def startup_figures(waves):
    """Cycles from the end of the storage ramp until the first correct transfer ends."""
    final = waves.storage_v[-1]
    ramped = np.flatnonzero(waves.storage_v >= 0.999 * final)
    if len(ramped) == 0:
        raise MeasureError("the storage never reaches its final voltage")
    ramp_end = waves.time[ramped[0]]
    _, period = source_cycles(waves)
    for transfer in transfers(waves):
        if transfer.correct and transfer.start > ramp_end:
            return {"first_cycles": (transfer.stop - ramp_end) / period}
    raise MeasureError("no correct transfer in the run")


RANGE_COLUMNS = ("time", "v(pa)", "v(pb)", "i(vsrc)", "v(lin)", "v(lx)", "v(vst)")
RANGE_NODES = ("pa", "pb", "lin", "lx")
RANGE_BELOW = -0.05
RANGE_ABOVE = 0.3


def read_range(path):
    """Node voltages of a node-range table (RANGE_COLUMNS), as a dict of arrays."""
    header, table = read_table(path, (RANGE_COLUMNS,))
    return {name[2:-1] if name.endswith(")") else name: table[:, index] for index, name in enumerate(header)}


def excursions(time, margin):
    """Start and end times of the stretches where margin is negative (interpolated)."""
    zero = np.zeros_like(margin)
    leave = list(edges(time, margin, zero, False))
    back = list(edges(time, margin, zero, True))
    if margin[0] < 0:
        leave.insert(0, time[0])
    if margin[-1] < 0:
        back.append(time[-1])
    return list(zip(leave, back))


def range_figures(nodes):
    """Extremes of the pads and the inductor ends from the source start on, and the longest
    stretch that any of them spends below RANGE_BELOW or above VST + RANGE_ABOVE."""
    scale = float(np.max(np.abs(nodes["vsrc"])))
    if scale <= 0:
        raise MeasureError("the piezo source never runs")
    begin = np.flatnonzero(np.abs(nodes["vsrc"]) > 1e-3 * scale)[0]
    time, storage = nodes["time"][begin:], nodes["vst"][begin:]
    figures, longest = {}, 0.0
    for name in RANGE_NODES:
        voltage = nodes[name][begin:]
        figures[f"{name}_min_mv"] = 1e3 * float(np.min(voltage))
        figures[f"{name}_over_mv"] = 1e3 * float(np.max(voltage - storage))
        margin = np.minimum(voltage - RANGE_BELOW, storage + RANGE_ABOVE - voltage)
        for start, stop in excursions(time, margin):
            longest = max(longest, stop - start)
    figures["node_min_mv"] = min(figures[f"{name}_min_mv"] for name in RANGE_NODES)
    figures["node_over_mv"] = max(figures[f"{name}_over_mv"] for name in RANGE_NODES)
    figures["out_ns"] = 1e9 * longest
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odeph.measure", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("harvest", "transfer", "peak", "startup", "noderange"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.bench == "noderange":
            figures = range_figures(read_range(os.path.join(args.folder, NODES)))
        else:
            waves = read(os.path.join(args.folder, WAVES))
            figures = {"harvest": harvest_figures, "transfer": transfer_figures, "startup": startup_figures,
                       "peak": peak_figures}[args.bench](waves)
    except PartialFigures as error:
        # Print what came out so that its rows are judged; the missing figures fail theirs.
        figures = error.figures
        print(f"error: {args.bench}: {error}", file=sys.stderr)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
