Recorded runs
=============

These runs cover review findings that no row of the specification holds. Each is a make
target. The figures below come from the schematic, and each names the command that made it.
A run that has not been made yet says so.

Energize and empty timeouts (DR-10)
-----------------------------------

``make timeout CORNER=<corner>`` runs ``benches/timeout.sp``: odeph_ctrl alone with ZC stuck
high after it rises, so that only the energize timeout ends energize, and with LX never
rising, so that only the empty timeout ends the empty step. The energize timeout must never
come before 3 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Energize timeout (us)
     - Empty timeout (us)
     - End step (ns)
   * - tt, 3.0 V, 27 C
     - 5.46
     - 2.98
     - 98
   * - ss, 2.5 V, 0 C
     - 7.94
     - 4.31
     - 139
   * - ff, 3.3 V, 70 C
     - 3.38
     - 1.85
     - 64

The energize timeout stays above 3 us at fast (3.38 us), so it never races the ZCD, whose
decision comes about 2.2 us after energize starts.

Attenuator leak on the low range (DR-14)
----------------------------------------

``signoff sim signoff/odeph.toml attleak --corner ff --schematic`` holds PA at 1.2 V after the
reset on the low range and takes the leak from ATT's droop over 40 ms. The project's row
``att_leak`` holds it under 7 pA at fast and 70 C, a tenth of ATT's slowest charging current
(71 pA at 10 Hz and 1.2 V). The latest run at fast (``--at amp=1.2 --at hi=0``) gave 0.99 pA,
with ATT 0.54 V above VMID and VMID at 0.90 V.

Comparator noise and hysteresis (DR-20)
---------------------------------------

``signoff sim signoff/odeph.toml noise --corner <corner> --schematic`` holds ATT - VD at
3 mV, near the rising trip, holds the decision node Z at VST/2 and reads its current. The
comparator's input noise is then its integrated output noise from 10 Hz to 10 kHz over the
transconductance into Z. ngspice's devices are silent in transient and the comparator
switches, so this is an estimate from ``.noise`` at one operating point, not a noise figure
of the running circuit. ``signoff sim signoff/odeph.toml hyst --corner <corner> --schematic
--samples 20`` ramps ATT - VD slowly up and down and gives the trips and the hysteresis of
each sample. The hysteresis exists only while the latch's loop gain is above 1, so its spread
gives the loop gain's margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input noise, estimate (uV rms)
     - Hysteresis, nominal (mV)
     - Hysteresis over 20 samples, mean and sigma (mV)
     - Mean minus 4 sigma (mV)
     - Least sample (mV)
   * - tt, 3.0 V, 27 C
     - 90
     - 2.43
     - 2.351 and 0.240
     - 1.39
     - 2.00
   * - ss, 2.5 V, 0 C
     - 95
     - 2.54
     - 2.450 and 0.251
     - 1.45
     - 2.10
   * - ff, 3.3 V, 70 C
     - 84
     - 2.21
     - 2.131 and 0.225
     - 1.23
     - 1.77

The hysteresis stays positive at 4 sigma at every corner, so the loop gain stays above 1 there.
The least sample, 1.77 mV at fast, is about twenty times the estimated input noise. The rows
``hysteresis_mismatch`` and ``hysteresis_spread`` hold the least sample above 0.5 mV and
sigma over mean under 0.25. The rising trip sits at 3.07 mV at tt and the falling trip at
0.64 mV, so the follower's own offset at rest stays below the rising trip (see
the design-failure note "Comparator armed at rest in one mismatch sample").

odeph_peak at the crossings
---------------------------

``signoff sim make/crossings.toml <bench> --corner <crossing> --schematic`` ran the block's
benches once at ff_low (fast, 70 C, 2.5 V), ff_wcs (fast with worst-case passives) and ss_bcs
(slow with best-case passives), on both ranges. ``pkrest`` counted no PK edge after the
power-on reset at any of them, and ``delay`` gave 87.6 to 88.5 deg of phase margin.
``peakdet`` at 0.35 V over 10 mismatch samples, run before the hysteresis sink was doubled to
I_REF/4, armed in every sample and closed at 96.4 % or more of the true peak.

Solver tolerances of the whole-harvester decks (DR-23)
------------------------------------------------------

``make tolerance`` runs the transfer bench as signed off and again with reltol, abstol, vntol
and chgtol ten times tighter (``make/tighten.py`` writes the tightened copy). The options are
kept only while eff_pct and residual_pct move by less than 0.5 percentage points between the
two. The pair below was made at tt and 0.7 V, for one amplitude of the make target, with
``signoff sim make/long.toml transfer --corner tt --schematic --at amp=0.7 --at hi=1 --at vdd=3.0``
and ``signoff sim make/tolerance.toml tight`` with the same parameters, on the schematic.
Points are accepted time points from the source start on, over the two transfers of the run
(points_per_transfer). Times are wall times of one run with another run on the second core.
Both runs predate the buffered outputs of the below-ground senses.

.. list-table::
   :header-rows: 1

   * - Options
     - eff_pct
     - residual_pct
     - Points a transfer
     - Run time
   * - gear, maxord 2, reltol 1e-4, abstol 1e-14, chgtol 1e-16, vntol 1e-6, trtol 2
     - 57.977
     - 1.9631
     - 7,123
     - 6 min 11 s
   * - the same with reltol 1e-5, abstol 1e-15, chgtol 1e-17, vntol 1e-7
     - 58.060
     - 1.9628
     - 18,412
     - 16 min 39 s

The figures move by 0.08 and 0.0003 points, so the transfer deck keeps its options. An earlier
pair, with the tail segment's pull-up in odeph_diode at 8u, moved by 0.07 and 0.0003 points.
Looser options do not carry the deck through the start of the harvester (see the design-failure
note "Whole-harvester transfer at about 7,400 time points").

The attempts to make the whole-harvester rows affordable in CI are recorded in the
design-failure notes, each on the transfer bench at tt and 0.7 V (schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Edges of GA, GB and SN four to eight times slower, diode comparator held after the tail
     - 7,401 to 7,123 points a transfer, 4 % fewer
   * - Looser options for the whole run (reltol 3e-4 to 1e-3, chgtol 1e-15 to 1e-14)
     - stops between 34 us and 1.69 ms at tt; reltol 3e-4 alone runs at tt and ss in 5,322
       points a transfer but stops at 8.16 ms at ff
   * - The deck's options to 2.9 ms, then reltol 1e-3 (or 3e-4) with chgtol 1e-14 (1e-15)
     - stops at 3.50 to 3.72 ms at tt, ss and ff, in the first half cycle's phase swap
   * - KLU in place of Sparse
     - the same figures (eff_pct 82.186) in 255 s instead of 289 s, kept
   * - Leaner output diode, 66 MOS devices instead of 101 (ratioed latches cleared by LX, a
       timer that also arms the tail)
     - 6,844 to 6,551.5 points a transfer, 4.3 % fewer, eff_pct 82.395 to 82.347, kept; each
       point also evaluates 35 fewer MOSFETs
   * - Leaner sequencer, 145 MOS devices instead of 158 (two step latches, one seen latch)
     - 6,844 to 7,119.5 points a transfer, 4 % more, and the same capture-bench run time, not
       kept (design-failure note "A leaner sequencer reached 145 devices, not 110")

A profile of the transfer bench at tt and 0.7 V (all nodes saved around the first transfer)
shows where the points go. The first transfer took 5,366 accepted points within 5 us of ZEN's
rise: about 1,200 in the 17 ns after ZEN rises, where some 60 logic nodes of the sequencer,
the diode's latches, the current-peak detector and the switch drivers cross mid-rail one
after another, and about 3,800 between 2 and 3 us, where ZC falls, SN opens, LX flies up,
the diode turns on and off and the empty step toggles the phase. Each edge costs 20 to 250
points, and 3,248 of the run's 13,051 time points were rejected. With the output diode
replaced by a diode-connected PMOS in a diagnostic copy, the transfer took 3,763 points, so
the diode's latches account for about 1,600. The power-up before the source starts took
3,257 points, 1,244 of them in the 0.5 us storage step (a 50 us step took more, not fewer).
The solver options tried on the same bench are in the design-failure note "Whole-harvester
stops that no shorter step recovers". The trapezoidal method took 26 % fewer points but
stopped at ff, so the decks keep gear.

A transfer therefore still takes about 6,550 time points at 0.7 V and about 8,000 at 0.35 V,
where the transfer deck runs with trtol 1 (CI on c0a9288, points_per_transfer 6,391.5 to
6,787 at 0.7 and 1.2 V and 7,975 to 8,060.5 at 0.35 V). That CI run, on a clean clone, took
33.9 minutes on 8 cores and 204.5 CPU-minutes of user time, against a budget of 150, without
the capture row; 232.2 on 22c6a50 before the leaner output diode. With eight runs at once a
harvest run took 14 to 15 minutes, a transfer run 5 to 7 and the start-up run 12, and the
whole-harvester runs took 170 of the 204.5 CPU-minutes. Two of them repeat others, because
signoff runs the tt harvest and the tt transfer at 0.7 V once with the corner's supply and
once with vdd = 3.0 for eff and pnet, on the same deck and netlist. The caps of the harvest
and transfer benches are 40 and 30 minutes, since a run on 2a5200f failed when all six
harvest runs passed an earlier 20-minute cap. The CI run before, on ab1ebe8, failed when the
quiescent bench stopped at the POR release (design-failure note "Quiescent bench stopped at
the POR release").

The pair was made again at 0.35 V, on the cells of an earlier commit and with trtol 2, with ``make tolerance CORNER=tt``
(transfer bench with 3 ms of rest before the source, as it was then). The signed-off options
gave eff_pct 66.872 and residual_pct 2.1670 in 6,737 points a transfer, and the tightened
ones 66.864 and 2.1669 in 17,346, so the figures move by 0.008 and 0.0001 points. At 0.7 V the
same run gave 82.186 and 1.9536 in 6,778 points a transfer against 82.183 and 1.9533 in
17,464, a move of 0.003 and 0.0003 points.

Node range (DR-8, DR-22)
------------------------

``make noderange CORNER=tt AMP=1.2`` runs the transfer bench's source at 1.2 V, the largest
swing, and prints the extremes of PA, PB, LIN and LX from the source start, with the longest
time that any of them spends below -50 mV or above VST + 0.3 V (``out_ns``). The run at tt and
3.0 V gave:

.. list-table::
   :header-rows: 1

   * - Node
     - Lowest (mV)
     - Highest over VST (mV)
   * - PA
     - -16.5
     - -1800
   * - PB
     - -16.7
     - -1819
   * - LIN
     - -65.7
     - -1815
   * - LX
     - -0.4
     - 866

No pad goes below -17 mV. LIN dips to -66 mV at the handover from SB to SA for under 1.5 ns
(``lin_handover`` row). LX peaks 866 mV over VST as it flies up, before the pass device is
fully on, and the longest excursion of any node is 2.2 ns (schematic, on da0ed39 with the
leaner output diode: out_ns 2.24 against 2.17 with the diode before it, the extremes within
0.1 mV of the table). The output diode's tail now rests at a hold level after its turn-off instead of
riding the body diode, which took 7.8 ns here before. The diode bench holds LX's time over
VST + 0.3 V in the ``lx_overshoot`` row at every corner and amplitude, and it stays under
3.6 ns at the crossings.

Pause and resume (DR-9)
-----------------------

``make pause CORNER=tt AMP=0.7`` stops the vibration for 20 ms at a current zero after one and
a half cycles and resumes it with either sign. With the same sign (``resume=1``) the first
transfer after the restart came 5.35 ms later, the lowest pad was PB at -34.6 mV and the
lowest node LIN at -65.8 mV, and the longest excursion was 7.8 ns, the same LX overshoot as
in the node-range run. With the opposite sign (``resume=-1``) the first transfer also
came 5.35 ms after the restart, at the first peak of the new polarity, and no pad went below
-9.7 mV. In both runs the harvester went on transferring without a pad below -50 mV. On the
leaner output diode (da0ed39, the same command, schematic) both runs gave the same first
transfers, 5.35 ms after the restart, the same lowest pads (PB at -34.6 mV with the same sign,
-9.7 mV with the opposite one) and LIN at -65.8 mV, and the longest excursion of any node
fell to 2.32 ns, since the diode's tail now rests at its hold level.

Range change during a vibration (DR-22)
---------------------------------------

``make rangechange CORNER=tt AMP=0.7`` switches RANGE from high to low in the middle of the
second half cycle and back 15 ms later. With the deck's first options (trtol at its default)
the run stopped at 23.9 ms, 7.9 ms after RANGE went low. With trtol=1 it ran through all
eight transfers (25 CPU-minutes, schematic). The closures were the following.

.. list-table::
   :header-rows: 1

   * - Time
     - RANGE
     - Piezo voltage at closure
   * - 8.35 ms, 13.35 ms
     - high
     - 692 mV, -683 mV
   * - 19.73 ms, 23.91 ms, 29.58 ms, 33.34 ms
     - low
     - 504 mV, -456 mV, 484 mV, -531 mV
   * - 38.35 ms, 43.35 ms
     - high again
     - 683 mV, -683 mV

On the low range the delay is ten times longer than the 100 Hz vibration needs, so the
closures come at 65 to 76 % of the 0.7 V peak, and the harvester keeps transferring in both
polarities. No pad went below -9.7 mV. LIN dipped to -65.8 mV at its handovers (under 1.5 ns)
and LX rose 824 mV over VST for 7.8 ns, the overshoot of the node-range run before the diode's
hold level. On the leaner output diode (da0ed39, the same command, schematic) the run made the
same eight transfers at the same times, with closures within 1 mV of the table, no pad below
-9.7 mV, LIN at -65.9 mV, and LX at most 765 mV over VST with the longest excursion of any
node 2.34 ns.

Low range at 1.2 V, fast and hot (DR-14)
----------------------------------------

``make lowrange`` runs the harvest bench at ff (3.3 V, 70 C) on the low range at 1.2 V. With
the harvest deck's trtol=2 it stopped at 7.52 ms, before the first transfer (see
the design-failure note "Low-range harvest stopped at fast, 1.2 V"). With trtol=1, which the target now passes,
it made one transfer of each polarity, at 53.9 ms and 103.9 ms, each closing at 99.88 % of
the true peak with 2.34 % left, and then stopped with "timestep too small" at 153.8 ms, at
the third closure (8 CPU-minutes, schematic, figures from the measure's transfer finder on
the waveforms written up to the stop). Capture of both polarities at fast and hot is shown.
On the leaner output diode (da0ed39, the same command, schematic) it made three transfers,
at 53.9, 103.9 and 153.9 ms, each closing at 99.88 % of the true peak with 2.35 % left, and
stopped the same way at 203.8 ms, at the fourth closure.
The stop is one of those listed in ``signoff/pending`` (see
the design-failure note "Whole-harvester stops that no shorter step recovers").

Capture under mismatch (make mc)
--------------------------------

The capture row needs 30 samples on each range at ss and 0.35 V. The capture bench stops
soon after ZEN has risen past the source's zero crossing, takes steps of up to 50 us on the
high range where nothing switches, and holds a step guard on the detector's first output
stage for the low range's slow decision (design-failure notes "Capture bench too slow for CI"
and "Capture bench stopped on the low range at the peak decision"). A run still takes about
5,500 time points and 90 to 127 CPU-seconds at ss, two thirds of them in the start-up, so the
60 runs cost about 100 CPU-minutes, and ``make mc`` runs the row while it stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Range
     - Run
     - Samples through
     - Capture, worst to best
   * - low
     - ``signoff sim make/long.toml peak --corner ss --schematic --samples 30 -j 4 --at amp=0.35 --at hi=0``
       on eccfdba, 57.5 CPU-minutes with four runs at once
     - 30 of 30
     - 96.56 to 99.17 %
   * - high
     - the same with ``--at hi=1`` on 75d7a3f, 45.2 CPU-minutes with four runs at once
     - 30 of 30
     - 95.35 to 98.62 %

The two runs hold the same capture path (odeph_ref, odeph_peak, odeph_switch and odeph_ctrl
are the same cells on both commits). Before the step guard, 14 of the 30 low-range samples
stopped with "timestep too small" between the true peak and PK's fall. On the high range the
earlier deck, with 10 us steps and no guard, gave 95.35 to 98.63 % over the same 30 samples. Nominal runs of an earlier
deck gave 98.94 % (high) and 99.38 % (low) at tt and 99.94 % and 99.83 % at ff.

Crossings
---------

``make crossings`` runs the shortest bench of each block (refstart, delay, peakdet, diode,
energize and sequence) once at ss (0 C, 2.5 V), at ff_low (ff, 70 C, 2.5 V), and with the
passives against the transistors: ff_wcs (ff, 3.3 V, 70 C, worst-case passives) and ss_bcs
(ss, 2.5 V, 0 C, best-case passives). Every row that these benches hold was judged at each
crossing, mismatch rows with their samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss
     - ff_low
     - ff_wcs
     - ss_bcs
   * - refstart (POR release, ms)
     - 1.25
     - 0.14
     - 0.84
     - 0.57
   * - delay (phase margin, deg, least of both ranges)
     - 88.3
     - 87.6
     - 88.2
     - 87.8
   * - peakdet (capture, least of 20 samples, %)
     - 95.8
     - 98.5
     - 97.6
     - 98.2
   * - diode (reverse_mismatch, worst of 10, %)
     - 0.67
     - 0.50
     - 0.96
     - 0.52
   * - diode (turn-off current, mA)
     - 0.04 to 0.14
     - 0.53 to 0.70
     - 0.22 to 0.34
     - 0.53 to 0.71
   * - diode (LX over VST + 0.3 V, worst of 0.35, 0.7 and 1.2 V, ns)
     - 2.55
     - 3.54
     - 2.29
     - 3.07
   * - energize (break, handover, SN off, gate energy)
     - 2.90 ns, 1.41 ns, 0.94 ns, 61.9 pJ
     - 2.59 ns, 0.51 ns, 0.89 ns, 69.7 pJ
     - 1.30 ns, 0.35 ns, 0.74 ns, 128.7 pJ
     - 2.89 ns, 1.38 ns, 0.94 ns, 62.3 pJ
   * - sequence (phase changes)
     - 3
     - 3
     - 3
     - 3

The diode and sequence rows were run again on the present cells (``signoff sim
make/crossings.toml sequence diode --corner CROSSING --schematic -j 4`` for each crossing);
the other lines come from the earlier run, on the same reference, peak detector, switch and
current-peak detector. With the tail's hold level the output diode now meets its rows at
every crossing.

At ff with worst-case passives the sequence bench's abort step, the third energize without a
ZC, used to hang. The blanking timer was cleared from energize, and energize is the node
that the abort pulls down, so the clear came on while the latch was still deciding and held
energize near 2.6 V with blank_rc near 1.6 V (design-failure note "Abort held mid-rail at
fast with worst-case passives"). The timer is now cleared from ZEN. The sequence bench then
gives 3 phase changes and seq_ok 1 at every corner and crossing, with these abort steps
(``signoff sim signoff/odeph.toml sequence --corner tt,ss,ff --schematic -j 1`` and
``signoff sim make/crossings.toml sequence --corner ff_wcs,ff_low,ss_bcs --schematic``,
schematic, on 9513c89):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - ff_low
     - ff_wcs
     - ss_bcs
   * - t_abort_ns
     - 336.4
     - 487.1
     - 211.7
     - 216.5
     - 409.9
     - 252.8
   * - t_start_ns
     - 17.6
     - 19.7
     - 18.1
     - 21.3
     - 18.1
     - 19.7
