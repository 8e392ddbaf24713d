"""PK edges of odeph_peak at rest after a power-on reset, from the waveforms its bench writes.

The bench ramps the storage, lets the reference's POR hold RST high and then release it, and
writes one table with ngspice's wrdata (wr_singlescale, wr_vecnames) holding the columns
below, in this order. The release is RST's last fall through VST/2. Every crossing of VST/2 by
PK after it is an edge, whichever way it goes.
"""

import argparse
import os
import sys

import numpy as np

from .measure import MeasureError, edges, read_table

COLUMNS = ("time", "v(vst)", "v(rst)", "v(pk)")
WAVES = "waves.txt"

# the piezo must rest at least this long after the release for the count to mean anything
REST_MIN = 5e-3


def read(path):
    """Columns of the table by name. A missing, short or garbled file raises MeasureError."""
    _, table = read_table(path, (COLUMNS,))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def figures(waves):
    time, half = waves["time"], waves["v(vst)"] / 2
    rst, pk = waves["v(rst)"], waves["v(pk)"]

    falls = edges(time, rst, half, False)
    if len(falls) == 0:
        raise MeasureError("RST never falls, so the reset is never released")
    release = float(falls[-1])
    rest = float(time[-1]) - release
    if rest < REST_MIN:
        raise MeasureError(f"the run ends {rest * 1e3:.3f} ms after the release, under {REST_MIN * 1e3:g} ms")

    crossings = np.concatenate([edges(time, pk, half, True), edges(time, pk, half, False)])
    after = time >= release
    return {
        "release_ms": 1e3 * release,
        "rest_ms": 1e3 * rest,
        "pk_edges": int(np.count_nonzero(crossings > release)),
        "pk_max_v": float(np.max(pk[after])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odeph.pkrest", description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        found = figures(read(os.path.join(args.folder, WAVES)))
    except MeasureError as error:
        print(f"error: pkrest: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
