# Capture bench too slow for CI

The capture row needs 60 runs of benches/peak.sp at ss (30 samples on each range), which CI can afford only at about 25 CPU-seconds a run. The deck as it was spent 7,479 accepted time points at tt on sample 1 (`signoff sim make/long.toml peak --corner tt --schematic -j 2 --at amp=0.35 --at hi=1`, schematic, about 16 ms a point). Nearly all of them fall on a few events, each crossed in steps of 5 to 100 ps:

| Event | Time (tt) | Points |
|---|---|---|
| storage step and the reference's start-up | 0 to 0.1 ms | 2,054 |
| POR release, with odeph_ctrl leaving reset | 0.935 ms | 845 within 1 us |
| PK rising once the detector arms | 3.185 ms | 434 within 1 us |
| closure (PK falling, ZEN rising) | 7.4525 ms | about 1,000 |
| energize aborting after its blanking (ZEN falling) | 7.4528 ms | about 1,000 |

The deck now stops once ZEN is up (at 0.9 VST) after the source's zero crossing, since by then the unloaded piezo has peaked and the capture figure is known. The run needs no energize after the closure, so the measure takes the closure from ZEN's rise alone. On a copy of the same deck run directly with ngspice this gave 5,443 points and 78 CPU-seconds at tt, with the same PK fall (7.45249 ms). At ss the two-sample check (`signoff sim make/long.toml peak --corner ss --schematic -j 2 --samples 2 --at amp=0.35 --out ...`, schematic) took 82 CPU-seconds a run on the high range with 5,578 points, and capture of 96.58 and 96.60 %, the same as before the change.

That is still three times the budget, and nothing else we tried cut the cost. Each line below is one run of sample 1 on a copy of the deck that signoff wrote, run directly with ngspice on one core.

| Change | Result |
|---|---|
| storage ramp over 50 us instead of the 0.5 us step (tt) | 1,969 points before 0.1 ms instead of 2,054; on the low range at ss samples 1 and 2 then stopped with "timestep too small" at 48.1 ms (node range), where the 0.5 us step runs through |
| KLU (tt) | 5,446 points, 79 s |
| reltol 1e-3 (tt) | 2,550 points but 49.6 s, and stopped at 7.437 ms, before PK fell |
| reltol 1e-3, abstol 1e-12, chgtol 1e-14 (tt) | stopped at 4.7 us |
| chgtol 1e-15 (ss, high range) | 3,927 points but 80 s, because each point needs more Newton iterations; capture 96.60 % |
| chgtol 1e-14 (ss, high range) | stopped at the reference's start-up, before the source |
| trtol 0.5 (ss, high range) | 7,088 points, 125 s |
| operating point with the storage at VDD, no uic (tt) | the operating point failed (gmin and source stepping) |

The points are not set by the source's edge either. A 10 us edge now brings the source current in without a step, and the points around the source start stayed at about 50. What is left is the reference's start-up and POR release, PK's two edges and the closure, which are properties of odeph_ref, odeph_peak and odeph_ctrl rather than of the deck. The whole row at ss (`taskset -c 0,1 signoff sim make/long.toml peak --corner ss --schematic -j 2 --at amp=0.35`, schematic, 60 runs) took 113 CPU-minutes, about 115 s a run with two running at once on two cores, against 80 s for one alone. The capture bench therefore stays in the long-run configuration, and make mc runs it.

## Second round at ss

A later count on the high range at ss (sample 1, 5,600 points, about 108 CPU-seconds alone on one core) put about two thirds of the cost before the source starts. A copy run to 1.3 ms took 3,355 points and 75 s. The storage step alone takes 1,440 points in its first microsecond, nearly all while S5 and P5 of odeph_peak's fifth output stage fly to 6.7 V and -3.4 V with VST still under 1 V. That excursion comes from the charge model of the long, starved devices whose drain floats while the supply rises. The POR release takes another 850 points, 730 of them in 90 ns while POR, RST and RSTL switch through odeph_ctrl and odeph_peak.

Each line is one run of a copy of the deck that signoff wrote, high range, sample 1, run directly with ngspice on one core.

| Change | Result |
|---|---|
| storage ramp of 5 us or 20 us instead of 0.5 us (to 1.3 ms) | 3,480 and 3,400 points against 3,355, so the excursion's points move to other events |
| storage at VDD from the start with an operating point, no uic | gmin stepping, source stepping and the transient operating point all failed, in NaN |
| the same with a nodeset of all 236 circuit nodes taken from the same sample at 2.95 ms | failed the same way |
| maximum step 50 us instead of 10 us on the high range (with the step guard of the note on the low-range decision) | 5,344 points instead of 5,770, capture 96.6013 % against 96.6023 % |
| stop at ZEN = 0.6 VST instead of 0.9 VST | about 100 points fewer, since ZEN's last rise is taken in 10 ps steps |

The copy run to 2.95 ms also showed that the detector is not yet settled when the source starts at 3 ms (RHB of the hold crossed between 2.45 and 2.95 ms), so the settling time cannot be cut at ss and an operating point would not give the same starting state anyway. The deck now takes the 50 us maximum step on the high range and stops at 0.6 VST. The low range keeps its 100 us maximum step, which its samples pass, because a longer step before the peak would also meet the detector's slow arming unguarded.

With the two-sample check of the high range (`taskset -c 4,5 signoff sim make/long.toml peak --corner ss --schematic --samples 2 -j 2 --at amp=0.35 --at hi=1 --out ...`, schematic) the deck now takes 5,231 and 5,324 points against 5,599 and 5,675, with capture of 96.601 and 96.579 % against 96.603 and 96.578 %. The CPU time did not follow the points. The copies run directly with ngspice took 21,804 Newton iterations against 22,205, because the closure and the guarded decision keep their iterations, and the same command took 127 CPU-seconds a run against 110 s before on a busier machine. About 3,600 of the points and two thirds of the time still go to the start-up, the POR release and PK's first rise, which no step or ramp change of the deck has shortened, so the bench stays in the long-run configuration.
