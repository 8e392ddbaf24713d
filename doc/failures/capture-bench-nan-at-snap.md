# Capture bench stopped in NaN where a slow node snaps

At ss with mismatch, benches/peak.sp stopped with "timestep too small" in every one of four samples on the high range (`signoff sim make/long.toml peak --corner ss --schematic --samples 4 --at amp=0.35 --at hi=1`, schematic). Three stopped while N1 of odeph_ref fell towards the POR release (1.16 to 1.61 ms) and one at 58 us, where X of the start-up leg snaps. A copy at ss without mismatch ran through the release.

The name in the message is no guide. It changed between samples and between nearly equal decks (VBP, VBN, NBS, the npn13G2 of the core and of the trip stack). With `set ngdebug` in a copy of sample 1, ngspice reports every node as NaN in the step that fails, so the message only names the first node of its convergence test. The stop needs a slow edge: just before it N1 crawls at nanoamps with steps of about 4 us, and the step that crosses its snap ends in NaN, at every shorter step too.

We tried the following on copies of the same deck. Each line gives the samples it reached.

| Change | Result |
|---|---|
| reltol=1e-3, abstol=1e-13, itl4=100 or rshunt=1e12 (sample 1) | stopped at the same release, 1.14 to 1.16 ms |
| KLU, with the 1 pF cmim of the next line (sample 1) | stopped at the release, 1.18 ms |
| 1 pF cmim on VBP and on VBN (4 samples) | 1 of 4 through; the others at 0.12, 1.17 and 1.23 ms |
| 1 pF on VBP and on VGN of the core (4 samples) | none through; 1.21, 1.37, 1.55 and 7.58 ms (PK's fall) |
| odeph_peak and odeph_switch fed from ideal copies of VBP and VBN (sample 1) | stopped at the release |
| boost branch of VBN removed (sample 1) | stopped at the later release, 1.26 ms |
| 1 Gohm from every internal node of odeph_ctrl to ground (sample 1) | stopped at the release |
| the core's rhigh as an ideal resistor (4 samples) | none through; 0.74 ms and 7.2 to 7.4 ms (PK's fall) |
| the reference's npn13G2 as junction diodes (sample 1) | stopped at the X snap, 55 us |
| the core as ideal sources, or odeph_ctrl removed (sample 1) | through the release |
| maximum step 1 us or 100 ns (sample 1) | through the release |
| trtol=1 (4 samples) | 4 of 4 through |

No circuit change held across samples, because each one only moved the stop to another slow snap (the release, X or PK's fall). A shorter step across the snap avoids it, so the capture bench now sets trtol=1, which only tightens the step control, as the hysteresis bench already does. The bench then runs through at ss on all 10 samples of the high range with capture from 95.7 to 98.5 % (`signoff sim make/long.toml peak --corner ss --schematic --samples 10 --at amp=0.35 --at hi=1 -j 2`, schematic, about 7,300 points a run). The device that first returns NaN is not identified.

On the low range the same deck let 7 of 10 samples through, with capture from 97.3 to 98.6 % (`signoff sim make/long.toml peak --corner ss --schematic --samples 10 --at amp=0.35 --at hi=0 -j 2`, schematic, figures from the bench's post script on the seven runs). Samples 3, 8 and 10 stopped at 46.3 to 48.9 ms, after the true peak at 43.3 ms and before PK fell. In sample 3 the comparator output Z of odeph_peak drifted from 2.00 to 1.88 V over 6 ms, and its first output stage N1 rose from 1 mV to 0.28 V, in steps of 100 us, the print step, which is the default maximum step on that range. A 10 us maximum step let those three through but stopped samples 2, 5, 6 and 7 in the same window (46.8 to 48.3 ms, ZEN not yet risen), so 6 of 10 passed and the deck keeps the default. With trtol=0.5, copies of samples 3 and 8 ran through and sample 10 stopped at 46.3 ms. The low-range decision of odeph_peak, where N1 crawls at nanoamps for milliseconds, is still open.

At tt and ff without mismatch the deck runs through on both ranges, with capture of 98.9 % (high range) and 99.4 % (low range) at tt and 99.9 % and 99.8 % at ff (`signoff sim make/long.toml peak --corner tt --schematic --samples 0 --at amp=0.35 --at hi=1,0 -j 2`, and the same at ff, schematic).

With the deck stopping at the closure and the source brought in over a 10 us edge (see the note on the capture bench's cost), the whole row was run at ss (`taskset -c 0,1 signoff sim make/long.toml peak --corner ss --schematic -j 2 --at amp=0.35`, schematic, 30 samples on each range). Every high-range sample ran through, with capture from 95.35 % (sample 13) to 98.63 %. On the low range 14 of 30 samples stopped with "timestep too small" at 46.1 to 48.7 ms, in the same window between the true peak and PK's fall, so the edge and the earlier end did not help there. The message named RANGE in 8 of them and the reference's npn13G2 or VBP in the others. Eleven ran through with capture from 96.56 to 99.17 %. The other five (samples 9, 12, 22, 24 and 25) reached the closure, but the deck's overdrive measure failed, because ngspice rounds `$&t_pkfall` to seven digits and the rounded time fell after the run's last point. That measure now finds the overdrive at PK's fall directly, and the five decks with that change alone, run directly with ngspice, gave 97.31 to 97.82 %. So 16 of the 30 low-range samples reach the closure, with capture from 96.56 % (sample 3) to 99.17 %, and the low-range stop is still open.

The low-range stop between the true peak and PK's fall is now carried by a step guard on N1 of odeph_peak, which holds the step short while N1 creeps towards its snap. With it the first six low-range samples at ss reach the closure (see the note on the capture bench stopping at the low range's peak decision).
