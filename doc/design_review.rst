Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner with real loads. Each finding below was fixed in the plan, and none eased a
limit of the specification. The table names the test or run that covers each one. A run that
is recorded rather than held by a row is a make target, and its last result is in
``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The empty step was decoded from the LX level. LX stays low for the few nanoseconds
       that SN takes to open, so SN closed again at peak current and the inductor current
       was trapped in SN, GA and SA. Nothing reached the storage.
     - The empty detector is armed by LX rising through VST/2 in the same transfer and fires
       when LX falls back through it, or after a 3 us timeout.
     - ``transfer`` bench at 0.35, 0.7 and 1.2 V (``residual`` and ``eff`` rows), and the
       ``sequence`` bench of ``odeph_ctrl``
   * - DR-2
     - high
     - The raised turn-off trip hands the tail to the body diode, which lifts LX above VST
       again. The comparator then turned the PMOS on a second time, and the late second
       turn-off let 6.6 to 12 % of the charge flow back at 0.35 V.
     - One turn-on per transfer, latched at the first turn-off decision and cleared once LX
       has fallen back (or by the next energize).
     - ``reverse`` row (``diode`` bench, every corner, 0.35, 0.7 and 1.2 V)
   * - DR-3
     - high
     - The output PMOS's body diode is a vertical pnp to the substrate, so about half of its
       current is lost to ground, which the MOS model returns to VST instead.
     - The PMOS conducts within 5 ns of LX reaching VST, and every bench with the output
       diode carries a pnpMPA sized from the PMOS drain area.
     - ``diode`` and ``transfer`` benches print the pnp's collector charge (``qsub_pc``) and
       the largest LX - VST (``dlx_max_mv``)
   * - DR-4
     - high
     - At slow, R times C is 1.46 times typical, so the planned omega-tau of 0.3 became 0.44
       and the capture row failed in about half of the mismatch seed sets.
     - omega-tau of 0.21 at typical, falling trip at zero difference, hysteresis on the
       rising side, late-trip budget of 7.6 mV at slow (see DR-15).
     - ``capture`` row (slow, 30 samples, both ranges), ``peak`` bench prints ATT - V_D at
       the PK fall (``dpk_mv``), ``delay`` bench prints the follower's time constant
   * - DR-5
     - high
     - Benches ended before their last closure, which comes up to 1 ms after its peak, so
       several figures had no value.
     - Whole-harvester decks settle 3 ms with the source held, start at a current zero
       crossing and stop 0.15 cycle after the last true peak.
     - ``function_typ`` and ``function`` rows, and every post-processing step fails when a
       transfer or a polarity is missing (``tests/test_measure.py``)
   * - DR-6
     - high
     - POR waited for the bias to come within 20 % of its design value, which the slow and
       fast corners never reach, and a VBE-scaled trip came within 60 mV of the slow
       supply.
     - POR releases once the start-up leg has cut off and VST has passed a VBE plus PTAT
       trip near 2.1 V, after a delay of about 1 ms.
     - ``refstart`` bench prints the trip and release time at every corner; ``startup`` row
   * - DR-7
     - medium
     - The energize conduction loss was taken as (pi/4) R/Z0, half its real value.
     - Loss budget corrected to (pi/2) R/Z0, 2.2 % per ohm.
     - The model's synthetic LC test (not built yet, listed in ``signoff/pending``)
   * - DR-8
     - medium
     - Opening the input switch at the end of a transfer cut the residual ring current, and
       LIN rang to several volts and then below ground.
     - The input switch that conducted stays closed onto its grounded terminal until the
       next energize.
     - ``make noderange`` (recorded in ``doc/runs.rst``; LX's overshoot after the tail's
       turn-off is longer than a few nanoseconds and stands in ``signoff/pending``)
   * - DR-9
     - medium
     - With the wrong phase after POR, a pause or a missed peak, the released terminal sat
       on the clamp's junction below ground for up to half a cycle.
     - A nanoamp below-ground sense on each terminal closes its clamp and swaps the phase
       without a transfer. Energize aborts when ZC has not risen by the end of blanking.
     - ``startup`` row, ``make pause`` (both resume polarities, recorded in
       ``doc/runs.rst``), ``sequence`` bench
   * - DR-10
     - low
     - An RC energize timeout fell to 0.61 times its value at fast and raced the ZCD.
     - Nominal timeout of at least 5 us, never under 3 us.
     - ``make timeout`` at tt, ss and ff (recorded in ``doc/runs.rst``: 3.35 us at fast)
   * - DR-11
     - low
     - The body-diode tail and the lower energy at a late closure were missing from the
       energy budget.
     - Both terms are in the budget and go into the model.
     - ``pnet_035`` row from the model (not built yet, listed in ``signoff/pending``)
   * - DR-12
     - medium
     - The rising terminal dips below ground at the end of a late energize, so an always
       armed below-ground sense could swap the phase inside a transfer.
     - The sense acts in the wait step only.
     - ``function`` rows at 0.7 V and ``residual`` at 1.2 V, and the ``sequence`` bench
   * - DR-13
     - high
     - The output diode's turn-off comparator had no offset budget. A 5 mV offset across a
       4 ohm PMOS moves a 1 mA trip by 1.25 mA, which can put the turn-off after the
       current's zero crossing, and the reverse row runs corners without mismatch.
     - The comparator's pair is sized for offset (40u/1u sense pair, 10u/1u mirror) and the
       trip is raised to cover offset and delay, about 1.2 mA at slow and 3 mA at typical.
     - ``reverse_mismatch`` row of the project's configuration (``diode`` bench, fast,
       0.35 V, 10 samples)
   * - DR-14
     - medium
     - On the low range at 1.2 V and 70 C the attenuator's pseudo-resistor sees up to
       0.56 V for tens of milliseconds while ATT rises at only about 71 pA into its
       capacitance. A leak of that order stops ATT early and the transfer starts well before
       the peak. No row runs the low range above 0.35 V or hot.
     - The pseudo-resistor leak at 0.56 V and 70 C must stay under 7 pA, a tenth of ATT's
       slowest charging current.
     - ``att_leak`` row of the project's configuration (``attleak`` bench at fast, 0.99 pA,
       see ``doc/runs.rst``). ``make lowrange`` (harvest at 1.2 V, fast, 70 C, low range)
       captured both polarities at 99.88 % and then stopped at its third closure, a stop
       listed in ``signoff/pending``.
   * - DR-15
     - medium
     - A peak bench that starts from zero at a source zero crossing reads high. In
       continuous running every half cycle starts late by the previous closure's lag, so
       the ratio is 2 cos(theta) / (1 + cos(theta)) and the allowed lag is 0.61 rad rather
       than 0.64 rad (late-trip budget 7.6 mV rather than 8.3 mV at slow and 0.35 V).
     - The ``peak`` bench starts its source 0.61 rad after the zero crossing with the piezo
       at zero and sizes it so that the peak reached is amp. Capture is closure over that
       peak. The budget uses 0.61 rad and 7.6 mV.
     - ``capture`` row (``peak`` bench); ``tests/test_measure.py`` checks the closure
       ratio from a known lag
   * - DR-16
     - high
     - PK's arming edge drew up to 160 uA for about 1 us (0.48 nJ a half cycle) and the armed
       comparator 13 nA over idle (0.15 nJ at 100 Hz, more on a slower vibration), so the
       harvester lost 0.39 nJ a half cycle at 0.35 V. The whole-harvester time step
       collapsed on the same edge.
     - PK edges of at most 5 pJ, armed current at most 5 nA over idle, and PK through the
       sequencer's threshold region in at most 50 ns.
     - ``pk_edge_energy_rise``, ``pk_edge_energy_fall``, ``pk_armed_current``,
       ``pk_rise_time`` and ``pk_fall_time`` rows (``pkedge`` bench, tt, ss and ff, both
       ranges); ``pk_rest`` row (``pkrest`` bench) for PK at rest after the power-on reset,
       with the planted fault ``peak_hold_unused``, which pk_rest no longer catches
       and which stands in ``signoff/pending`` as a listed miss
   * - DR-17
     - high
     - eff took storage energy from 0.5 us before ZEN to 10 us after it, so DR-16's costs
       fell outside it (74.4 % in the window against 62 % over whole half cycles at tt).
     - eff over whole half cycles, from 50 us after the previous transfer to 50 us after
       its own, with the no-vibration quiescent added back. The transfer bench also prints
       the fixed cost of a half cycle.
     - ``eff`` row (``transfer`` bench); ``tests/test_measure.py`` plants a cost 2 and 4 ms
       before ZEN and checks that eff falls by it
   * - DR-18
     - medium
     - Resetting V_D onto VMID shared about 2 pC into VMID's 0.94 pF, and ATT's baseline
       climbed transfer by transfer to about 2.0 V at tt (VMID 1.115 V).
     - V_D returns to ATT after a transfer without charging VMID.
     - ``att_baseline`` row (``baseline`` bench, ss, 1.2 V, 20 transfers)
   * - DR-19
     - medium
     - MC2X moved both comparator trips by 4.7 mV at 70 C, so a 3 sigma sample never armed at
       fast and 0.35 V, where ATT - V_D peaks near 10.6 mV.
     - The trim acts on the falling side only, and arming is checked under mismatch at fast.
     - ``arming_mismatch`` row (``peakdet`` bench, ff, 0.35 V, 10 samples, both ranges)
   * - DR-20
     - medium
     - The latch's loop gain of 1.03 fell below 1 in about one sample in five, leaving no
       hysteresis.
     - Loop gain above 1 at 4 sigma, and the comparator's input noise at the arming point
       set against the hysteresis.
     - ``hysteresis_mismatch`` and ``hysteresis_spread`` rows (``hyst`` bench, ff, 20
       samples; tt and ss recorded in ``doc/runs.rst``); ``noise`` bench (estimate from
       ``.noise``, in ``doc/runs.rst``)
   * - DR-21
     - medium
     - The output PMOS turned off at 4.0 to 4.4 mA of a 4.9 mA peak at fast, and at about
       3.5 mA in the whole harvester at tt, so the tail rode the body diode with LX 0.6 V
       above VST for about 95 ns.
     - A replica-referenced trip on a tail segment, turning off between 0 and 1.5 mA
       forward at every corner and sample, with the body diode's tail energy printed.
     - ``diode_turn_off`` row (``diode`` bench, tt, ss and ff, 10 samples), ``reverse`` and
       ``reverse_mismatch`` rows. After the turn-off the tail's gate rests at a hold level one
       threshold below VST, so the last current flows through the channel and not the body
       diode, held by the ``lx_overshoot`` row (``diode`` bench, tt, ss and ff, 0.35 to
       1.2 V)
   * - DR-22
     - medium
     - LIN dipped to -297 mV for about 20 ns at each SB-to-SA handover, LX stayed above
       VST + 0.3 V for about 90 ns a transfer, and a change of RANGE during a vibration gave
       transfers at 35 to 80 % of the peak that lost energy, with LX at -108 mV.
     - SA and SB wait for each other's gate and fall slowly, with 3 pF on LIN. The node
       range is held within -50 mV and VST + 0.3 V apart from edges of a few nanoseconds.
     - ``lin_handover`` and ``lx_overshoot`` rows (``energize`` and ``diode`` benches);
       ``make noderange`` and ``make rangechange`` (recorded in ``doc/runs.rst``)
   * - DR-23
     - medium
     - The fast-corner harvest stopped at 9.34 ms, a transfer took about 6,600 time points,
       and the plain inductor at ngspice's default tolerances stopped at 1.05 ms. CI capped
       four rows instead of judging them.
     - Clean edges first, a leaner sequencer, solver tolerances from a recorded tightening
       run, and benches that hold only the blocks that set their figure (the capture
       bench holds the reference, the peak detector and the path to SA's gate). The
       output diode was rebuilt with 66 MOS devices instead of 101 and 4 % fewer time
       points a transfer. A sequencer of 145 devices instead of 158 took more time points
       and was not kept.
     - ``make tolerance`` (recorded in ``doc/runs.rst``). The whole-harvester rows run in CI
       with no cap below their need, the transfer bench with trtol 1 below 0.5 V. The
       capture row's 60 runs do not fit CI's time beside them, so ``make mc`` runs them and
       the row stands in ``signoff/pending``, with CI's time. The stops that remain come
       from ngspice restarting its OSDI devices from a failed iterate (see
       the design-failure note "Whole-harvester stops that no shorter step recovers")
   * - DR-24
     - low
     - The follower's loop-gain bench needed nodesets fitted to tt and ss, and had no
       operating point at ss.
     - The bench reaches its operating point at every corner without fitted nodesets.
     - ``delay_stability`` row (``delay`` bench, every corner, both ranges, Newton with a
       10 fS shunt on every node) and odeph_peak's own configuration (``delay_block``
       bench)
