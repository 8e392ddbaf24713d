# ODEPH

ODEPH is a rectifier-free piezoelectric harvester-charger for medical implants and body-worn
sensor nodes, a hard IP block on IHP SG13G2 thick-oxide devices. At every positive and
negative peak of the transducer's voltage it drains the transducer's own 20 nF into an
external 100 uH inductor and then dumps the inductor into the storage capacitor. This is
synchronous electric charge extraction (SECE). There is no diode bridge, so there is no input
threshold, and the two transducer terminals take turns at being grounded, so no pad ever goes
below ground. A RANGE pin selects machinery (100 Hz) or body motion (10 Hz). Its headline
figure is the extraction efficiency at a 0.7 V piezo peak.

## Block diagram

```
            +------------------- VST (storage, the only supply) -------------------+
            |                                                                        |
  PA ---+---|--[SA]--+                                                               |
        |   |        +-- LIN ==== L 100 uH, 2 ohm (off chip) ==== LX --+--[PMOS]-----+
  PB ---+---|--[SB]--+                                                  |     ^
        |   |                                                        [SN]    | gate
       [GA][GB] clamps to GND                                          |   odeph_diode
        |                                                             GND
   CA,CB| attenuator
        v
  odeph_peak: ATT -> RC-delay follower -> hysteretic comparator --PK-->  odeph_ctrl
        ^  VBP, VBN                       odeph_zcd (LIN vs LX) --ZC-->  (sequencer)
  odeph_ref: dVBE/R reference, start-up leg, POR         ^ ZEN            |
                                                          +---------------+--> SA SB GA GB SN, RST
```

RESULTS_TABLE

## Getting started

On a fresh clone, with the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem and `signoff` on
the path, two commands do the set-up and run the main job:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && . .venv/bin/activate
make sim CORNER=tt RANGE=hi AMP=0.7
```

The test command builds the netlists from the schematics, runs the unit tests and signs off
every configuration in `signoff/`:

```
make test
```

`make sim` runs the whole harvester for three vibration cycles at one corner and prints its
figures. `make mc RANGE=lo AMP=0.35` runs the peak bench at the slow corner under 30
fixed-seed mismatch samples. `make netlist` only writes the netlists. `make noderange`,
`make pause` and `make timeout` are recorded runs for review findings that no row holds (see
`doc/design_review.rst`). CORNER is tt, ss or ff, RANGE is hi or lo, and AMP is a piezo peak
from 0.35 to 1.2 V; anything else stops with a one-line message before a simulator starts.
`make layout`, `make pex` and `make model` say that they are not built yet.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches in
`benches/` at the corners of `signoff/odeph.limits.toml` and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
| --- | --- |
| `xschem/` | the six leaf cells, xschem schematics and symbols |
| `spice/` | the hand-written top level `odeph` |
| `benches/` | ngspice testbenches, one a figure family |
| `odeph/` | Python package: transfer measurements, and later the model |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements; `tests/cases/` for inputs that we write, `tests/faults/` for planted faults |
| `doc/` | design review, recorded runs and notes on design failures |
