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

Every figure below comes from the schematic (no layout is drawn yet) and names the run that
made it. `signoff run` is the CI run of `signoff/odeph.toml`; `signoff sim` runs are recorded
runs of one bench, made with the same decks. "Pending" rows stand in `signoff/pending` with
their reasons.

| row | limit | figure at typical | run | status |
| --- | --- | --- | --- | --- |
| function_typ | at least 3 correct transfers of each polarity in three cycles, 0.7 V, tt | 3 | `signoff run`, harvest | met |
| function | the same at every corner | 3 at tt and ss; ff stops with "timestep too small" at 9.3 ms | `signoff run`, harvest | pending (ff) |
| eff | at least 50 % at 0.7 V, 3.0 V | 74.4 % | `signoff sim transfer --corner tt` | pending (capped in CI) |
| pnet | at least 150 nW at 0.7 V, 3.0 V | 538 nW (496 nW at ss) | `signoff run`, harvest | pending (ff) |
| iq | at most 30 nA, tt | 14.6 nA high range, 13.5 nA low range | `signoff sim quiescent --corner tt --at hi=1,0` | met |
| capture | at least 90 %, 0.35 V, ss, 30 samples | 97.8 % at tt, high range, nominal; not judged at ss in CI; odeph_peak alone 95.3 % (high) and 96.4 % (low), worst of 30 samples at ss | `signoff sim peak --corner tt`; `signoff sim peakdet --corner ss --samples 30 --at amp=0.35 --at hi=1,0` | pending |
| residual | at most 10 %, 0.35 to 1.2 V | 1.9 % at 0.7 V | `signoff sim transfer --corner tt` | pending (capped in CI) |
| reverse | at most 2 %, 0.35 to 1.2 V | 1.48 % at 0.35 V, 0.12 % at 1.2 V | `signoff run`, diode | met |
| startup | at most 2 cycles after the ramp, ss | 0.45 cycle at tt; not judged at ss in CI | `signoff sim startup --corner tt` | pending (capped in CI) |
| ref_startup | at most 5 ms | 0 ms (settled before the ramp ends) | `signoff run`, refstart | met |
| delay_stability | at least 60 deg, both ranges | 88.0 deg (high), 88.2 deg (low); 87.6 deg worst at ff | `signoff sim delay` at tt, ss and ff | met |
| model_agreement | at most 5 pp | the model is not built yet | | pending |
| pnet_035 (stretch) | at least 0 nW at 0.35 V, model | the model is not built yet | | stretch |
| eff_stretch (stretch) | at least 60 % at tt | 74.4 % | `signoff sim transfer --corner tt` | stretch |
| reverse_mismatch (own) | at most 2 %, 0.35 V, ss and ff, 10 samples | worst 1.16 % (ss) and 1.60 % (ff) | `signoff run`, diode | met |
| phase_toggle (own) | exactly 3 phase changes in the sequencer's own bench, tt | 3 | `signoff sim sequence --corner tt` | met |
| att_leak (own) | at most 7 pA, ff, low range | 0.99 pA at ff | `signoff sim attleak --corner ff --at amp=1.2 --at hi=0` | met |
| pk_rest (own) | no PK edge at rest after the power-on reset, both ranges | 0 edges at tt, ss and ff | `signoff sim pkrest --at hi=1,0` | met |
| pk_edge_energy_rise and _fall (own) | at most 5 pJ an edge, 0.35 V, both ranges | 1.89 pJ and 1.58 pJ (high range); 4.12 pJ worst (rise at ff, low range) | `signoff sim pkedge --at hi=1,0` at tt, ss and ff | met |
| pk_armed_current (own) | at most 5 nA over rest, both ranges | 0.94 nA (high range); 2.53 nA worst (ff, low range) | `signoff sim pkedge --at hi=1,0` at tt, ss and ff | met |
| pk_rise_time and pk_fall_time (own) | at most 50 ns from 10 to 90 %, both ranges | 11.7 ns and 11.1 ns; 14.7 ns worst (fall at ss) | `signoff sim pkedge --at hi=1,0` at tt, ss and ff | met |
| att_baseline (own) | within 20 mV of VMID after 20 transfers, 1.2 V, ss | 1.26 mV at ss | `signoff sim baseline --corner ss --at amp=1.2 --at hi=1` | met |
| arming_mismatch (own) | at least 90 % capture on the block alone, 0.35 V, ff, 10 samples, both ranges | every sample armed; worst 97.5 % (high) and 94.6 % (low) at ff | `signoff sim peakdet --corner ff --samples 10 --at amp=0.35 --at hi=1,0` | met |
| hysteresis_mismatch (own) | at least 0.5 mV in every sample, 20 samples | 2.00 mV least at tt; 1.77 mV least at ff | `signoff sim hyst --samples 20` at tt, ss and ff | met |
| hysteresis_spread (own) | sigma over mean at most 0.25, 20 samples | 0.102 at tt; 0.106 worst at ff | `signoff sim hyst --samples 20` at tt, ss and ff | met |

The whole-harvester decks need ngspice's `trtol=2` to pass the slow edges of PK, which makes
a 14.5 ms transfer run take about 11 minutes. The sign-off configuration therefore caps the
transfer, peak and startup benches at a few minutes so that CI stays near an hour, and those
rows stand in `signoff/pending` with the figures of their recorded runs.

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
