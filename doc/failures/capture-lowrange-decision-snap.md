# Capture bench stopped on the low range at the peak decision

On the low range at ss, about half of the mismatch samples of benches/peak.sp stopped with "timestep too small" between the true peak and PK's fall (14 of 30 in the last sweep, see the note on NaN stops at slow snaps). Sample 2 stops this way in every run (`signoff sim make/long.toml peak --corner ss --schematic --samples 2 -j 2 --at amp=0.35 --at hi=0`, schematic, stop at 48.28 ms).

We saved the inner nodes of odeph_peak in a copy of that deck. After the true peak (43.3 ms) KA and KB cross, and Z falls slowly from 1.98 to 1.88 V. N1, the output of the first stage, creeps up from 2 mV to 0.3 V over 5 ms while the steps stay at 100 us, then 10 us. The step that would carry N1 through its snap (and N2 with it) gives a NaN iterate, from which ngspice does not recover (see the note on whole-harvester stops). So the stop is set by the size of the step that meets the snap, which is why a 10 us maximum step over the whole run only moved it to other samples.

The deck now holds a step guard: a 1 pF capacitor driven by a behavioral source that follows exp(N1/50 mV), clipped at N1 = 1.5 V and faded in over 0.1 ms at the source's zero crossing. The guard only reads N1, and its truncation error holds each step to about 7 mV of N1 from the moment N1 starts to move, so the snap is crossed in about 240 steps. It stays at exactly 1 before the source's zero, so the start-up, the POR release and the detector's arming take the same steps as before.

| Run (ss, 0.35 V, schematic) | Result |
|---|---|
| sample 2, low range, copy of the deck run directly with ngspice | through, PK falls at 48.307 ms, capture 97.29 % |
| sample 1, high range, the same copy | 96.6023 % against 96.6027 % without the guard, 5,770 points instead of 5,600 |
| samples 1 to 6, low range, guard alone (`signoff sim make/long.toml peak --corner ss --schematic --samples 6 -j 1 --at amp=0.35 --at hi=0`) | all six reach the closure, capture 96.556 to 98.625 %, sample 1 at 97.4776 % against 97.4774 % without the guard |
| samples 1 to 6, low range, the deck as committed, which also stops at 0.6 VST (the same command with `-j 2`) | all six reach the closure, capture 96.556 % (sample 3) to 98.625 %, 5,556 to 5,670 points, about 104 CPU-seconds a run with two at once |

A guard that also followed PK (on while PK is high) was tried first. It was live during the start-up, where PK and N1 sit mid-rail, and the run stopped at 59 us, at the start-up leg's snap.
