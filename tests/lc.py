"""Synthetic harvester runs whose figures are known in closed form."""

import math

import numpy as np

from odeph import C_PIEZO
from odeph.measure import COLUMNS, INDUCTOR

INDUCTANCE = 100e-6
QUARTER = 0.5 * math.pi * math.sqrt(INDUCTANCE * C_PIEZO)
DUMP = 0.33e-6
DRAWN = 1e-6


class HalfCycle:
    """One half cycle's transfer: closure phase after the source peak (rad), efficiency over the
    whole half cycle, residual share, and a fixed cost (J) drawn from storage cost_lead seconds
    before closure, which the inductor's delivery makes up for."""

    def __init__(self, theta=0.3, efficiency=0.7, residual=0.04, cost=0.0, cost_lead=2e-3):
        self.theta, self.efficiency, self.residual = theta, efficiency, residual
        self.cost, self.cost_lead = cost, cost_lead


def run(halves, amp=0.7, frequency=100.0, vdd=3.0, settle=3e-3, tail=0.15, quiescent=20e-9, reverse=False):
    """Waveform table of a harvester that extracts each half cycle as told, with its known figures.

    The piezo is a sinusoidal current source across 20 nF starting at a current zero crossing.
    Energizing discharges the piezo along an LC quarter wave to the residual, then the inductor
    current falls linearly into the storage, carrying the efficiency's share of the closure
    energy and the half cycle's fixed cost. The storage also feeds a steady quiescent current.
    """
    omega = 2 * math.pi * frequency
    current = amp * omega * C_PIEZO / 2
    period = 1 / frequency
    stop = settle + len(halves) * period / 2 + tail * period
    coarse = np.arange(0, stop, 5e-6)
    fine, known = [], []
    reset, reset_v = settle, 0.0

    closures = []
    for index, half in enumerate(halves):
        sign = 1 if index % 2 == 0 else -1
        peak_time = settle + (index + 1) * period / 2
        closure = peak_time + half.theta / omega
        closures.append((sign, reset, closure, half))
        deenergize = closure + QUARTER
        fill = deenergize + 0.4e-6
        fine.append(np.arange(closure - 1e-6, fill + 11e-6, 5e-9))
        # Steps of the synthetic waveforms sit on samples, so that the trapezoid sums are exact.
        steps = [closure, deenergize, deenergize + DUMP]
        if half.cost:
            lead = closure - half.cost_lead
            fine.append(np.arange(lead - 1e-6, lead + 2e-6, 20e-9))
            steps += [lead, lead + DRAWN]
        fine.append(np.array([moment + offset for moment in steps for offset in (-1e-12, 0.0)]))
        reset = fill
    time = np.unique(np.concatenate([coarse, *fine, [stop]]))

    def charge(t0, t1):
        phase = lambda t: omega * (np.maximum(t, settle) - settle)
        return current / omega * (np.cos(phase(t0)) - np.cos(phase(t1))) / C_PIEZO

    source = np.where(time >= settle, current * np.sin(omega * (time - settle)), 0.0)
    piezo = np.zeros_like(time)
    zen = np.zeros_like(time)
    storage = np.full_like(time, -quiescent)
    inductor = np.zeros_like(time)
    rest_v = 0.0
    for sign, reset, closure, half in closures:
        rising = (time >= reset) & (time < closure)
        piezo[rising] = charge(reset, time[rising])
        closure_v = abs(float(charge(reset, closure)))
        peak_v = abs(float(charge(reset, settle + (len(known) + 1) * period / 2)))
        energize = (time >= closure) & (time < closure + QUARTER)
        shape = np.sin(0.5 * math.pi * (time[energize] - closure) / QUARTER)
        piezo[energize] = sign * (closure_v - (closure_v - half.residual * peak_v) * shape)
        clamp = (time >= closure + QUARTER) & (time < closure + QUARTER + 0.4e-6)
        piezo[clamp] = sign * half.residual * peak_v * (1 - (time[clamp] - closure - QUARTER) / 0.4e-6)
        zen[(time >= closure) & (time < closure + QUARTER)] = vdd
        inductor[energize] = closure_v / math.sqrt(INDUCTANCE / C_PIEZO) * shape
        energy = half.efficiency * 0.5 * C_PIEZO * closure_v ** 2 + half.cost
        level = 2 * energy / (vdd * DUMP)
        dump = (time >= closure + QUARTER) & (time < closure + QUARTER + DUMP)
        ramp = level * (1 - (time[dump] - closure - QUARTER) / DUMP)
        storage[dump] += ramp
        inductor[dump] = ramp
        if half.cost:
            pulse = (time >= closure - half.cost_lead) & (time < closure - half.cost_lead + DRAWN)
            storage[pulse] -= half.cost / (vdd * DRAWN)
        known.append(dict(polarity="A" if sign > 0 else "B", capture=closure_v / peak_v, closure_v=closure_v,
                          peak_v=peak_v, efficiency=half.efficiency, residual=half.residual, start=closure,
                          stop=closure + QUARTER))
    # The piezo rises again from each clamp, with the source's charge alone.
    for (sign, reset, closure, half), nxt in zip(closures, closures[1:] + [None]):
        begin = closure + QUARTER + 0.4e-6
        end = nxt[2] if nxt else stop + 1
        rising = (time >= begin) & (time < end)
        piezo[rising] = charge(begin, time[rising])
    if reverse:
        storage = -storage
    table = np.column_stack([time, np.where(piezo > 0, piezo, 0), np.where(piezo < 0, -piezo, 0), source,
                             np.full_like(time, vdd), storage, zen, inductor])
    power_window = (settle + (len(halves) // 2 - 2 + 0.15) * period, settle + (len(halves) // 2 + 0.15) * period)
    return table, known, power_window


def write(path, table, columns=COLUMNS + (INDUCTOR,)):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path
