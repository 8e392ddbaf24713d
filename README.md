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

## Results

Every figure below comes from the schematic, because no layout is drawn yet. The figures of
the rows that CI judges come from CI's `signoff run signoff/odeph.toml` on a clean clone of
c0a9288. Capture comes from `make mc` (`signoff sim make/long.toml peak --corner ss --schematic
--samples 30`, on eccfdba for the low range and 75d7a3f for the high range, with the same
capture cells), whose 60 runs CI cannot afford, and the nominal capture figures from earlier
`signoff sim` runs of the capture bench. A row marked pending stands in `signoff/pending` with
its reason. Corners are tt (3.0 V, 27 C), ss (2.5 V, 0 C) and ff (3.3 V, 70 C), and the eff and
pnet rows run at 3.0 V at every corner.

| Row | Limit | tt | ss | ff | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typ | at least 3 transfers of each polarity, 0.7 V, tt | 3 | | | harvest | met |
| function | the same at every corner | 3 | 3 | 3 | harvest | met |
| pnet | at least 150 nW, 0.7 V, 100 Hz | 725 nW | 687 nW | 638 nW | harvest | met |
| eff | at least 50 %, 0.7 V | 82.3 % | 82.8 % | 80.8 % | transfer | met |
| residual | at most 10 %, 0.35, 0.7 and 1.2 V, worst | 2.17 % | 1.70 % | 2.81 % | transfer | met |
| iq | at most 30 nA, tt, both ranges | 14.6 nA (high), 13.5 nA (low) | | | quiescent | met |
| capture | at least 90 %, 0.35 V, ss, 30 samples, both ranges | 98.9 % (high), 99.4 % (low), nominal | 95.35 % worst of 30 (high), 96.56 % worst of 30 (low) | 99.9 % (high), 99.8 % (low), nominal | peak (`make mc`) | met in `make mc`, pending (not in CI, for cost) |
| reverse | at most 2 %, 0.35, 0.7 and 1.2 V, worst | 0.80 % | 0.65 % | 0.85 % | diode | met |
| startup | at most 2 cycles, ss | | 0.45 cycle | | startup | met |
| ref_startup | at most 5 ms | 0 ms | 0 ms | 0 ms | refstart | met |
| delay_stability | at least 60 deg, both ranges | 88.0 deg | 88.3 deg | 87.6 deg | delay | met |
| model_agreement | at most 5 pp | | | | model | pending (no model yet) |
| pnet_035 (stretch) | at least 0 nW, 0.35 V, model | | | | model | stretch, no model yet |
| eff_stretch (stretch) | at least 60 %, tt | 82.3 % | | | transfer | stretch, met |

The project's own rows hold the design-review fixes (see `doc/design_review.rst`).

| Row | Limit | tt | ss | ff | Bench |
| --- | --- | --- | --- | --- | --- |
| reverse_mismatch | at most 2 %, 0.35 V, 10 samples | | 0.69 % | 0.86 % | diode |
| diode_turn_off | 0 to 1.5 mA, 0.35 V, 10 samples | 0.18 to 0.33 mA | 0.05 to 0.15 mA | 0.51 to 0.72 mA | diode |
| lx_overshoot | at most 5 ns above VST + 0.3 V, 0.35, 0.7 and 1.2 V | 2.47 ns | 2.69 ns | 2.73 ns | diode |
| att_leak | at most 7 pA, low range, 1.2 V | | | 0.99 pA | attleak |
| phase_toggle | exactly 3 | 3 | | | sequence |
| sa_sb_break | at least 0.5 ns | 1.63 ns | 2.90 ns | 1.29 ns | energize |
| lin_handover | at most 3 ns | 0.79 ns | 1.41 ns | 0.44 ns | energize |
| sn_turn_off | at most 5 ns | 0.78 ns | 0.94 ns | 0.74 ns | energize |
| gate_energy | at most 200 pJ | 98.9 pJ | | | energize |
| energize_timeout | at least 5 us | 5.46 us | | | timeout |
| energize_timeout_fast | at least 3 us | | | 3.38 us | timeout |
| pk_rest | no PK edge at rest, both ranges | 0 | 0 | 0 | pkrest |
| pk_edge_energy_rise | at most 5 pJ, both ranges, worse | 2.38 pJ | 1.03 pJ | 4.14 pJ | pkedge |
| pk_edge_energy_fall | at most 5 pJ, both ranges, worse | 1.76 pJ | 1.00 pJ | 2.78 pJ | pkedge |
| pk_armed_current | at most 5 nA over rest, worse range | 1.47 nA | 1.00 nA | 2.54 nA | pkedge |
| pk_rise_time, pk_fall_time | at most 50 ns, high range | 11.7, 11.1 ns | 11.9, 14.7 ns | 12.8, 10.5 ns | pkedge |
| att_baseline | within 20 mV after 20 transfers, 1.2 V | | 1.26 mV | | baseline |
| arming_mismatch | at least 90 %, 0.35 V, 10 samples, both ranges | | | 98.3 % worst | peakdet |
| hysteresis_mismatch | at least 0.5 mV, every one of 20 samples | 2.00 mV least | 2.10 mV least | 1.97 mV least | hyst |
| hysteresis_spread | sigma over mean at most 0.25, 20 samples | 0.102 | 0.102 | 0.063 | hyst |

CI judges the hysteresis rows at ff alone, where the spread is largest; the tt and ss figures
are recorded runs. The transfer bench takes about 6,550 time points a transfer at 0.7 V and
about 8,000 at 0.35 V, where it runs with a tighter step control, so a transfer run costs 5 to
7 CPU-minutes and a three-cycle harvest 14 to 15 with eight runs at once. CI's last run took
34 minutes and 204.5 CPU-minutes, over its budget of 150 (see `signoff/pending`). Solver
tolerances and what was tried to cut this are in `doc/runs.rst`.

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
figures; at tt it took about 11 CPU-minutes on a core of its own before the leaner output
diode. `make mc RANGE=lo AMP=0.35` runs the capture
bench at the slow corner under 30 fixed-seed mismatch samples, which is the capture row's
judge, because CI cannot afford its runs. `make netlist` only writes the netlists.
`make noderange`, `make pause`, `make rangechange`, `make lowrange`, `make timeout`,
`make tolerance` and `make crossings` are recorded runs for review findings that no row holds,
and their results are in `doc/runs.rst`. CORNER is tt, ss or ff, RANGE is hi or lo, and AMP is
a piezo peak from 0.35 to 1.2 V; anything else stops with a one-line message before a
simulator starts. `make layout`, `make pex` and `make model` say that they are not built yet.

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
