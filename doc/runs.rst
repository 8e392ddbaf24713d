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
1.8 mV, near the rising trip, holds the decision node Z at VST/2 and reads its current. The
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
     - 88
     - 1.54
     - 1.475 and 0.156
     - 0.85
     - 1.21
   * - ss, 2.5 V, 0 C
     - 92
     - 1.74
     - 1.666 and 0.167
     - 1.00
     - 1.42
   * - ff, 3.3 V, 70 C
     - 82
     - 1.15
     - 1.098 and 0.144
     - 0.52
     - 0.81

The hysteresis stays positive at 4 sigma at every corner, so the loop gain stays above 1 there.
The least sample, 0.81 mV at fast, is still about ten times the estimated input noise. The
rows ``hysteresis_mismatch`` and ``hysteresis_spread`` hold the least sample above 0.5 mV and
sigma over mean under 0.25.

odeph_peak at the crossings
---------------------------

``signoff sim make/crossings.toml <bench> --corner <crossing> --schematic`` ran the block's
benches once at ff_low (fast, 70 C, 2.5 V), ff_wcs (fast with worst-case passives) and ss_bcs
(slow with best-case passives), on both ranges. ``pkrest`` counted no PK edge after the
power-on reset at any of them. ``delay`` gave 87.6 to 88.5 deg of phase margin, and
``peakdet`` at 0.35 V over 10 mismatch samples armed in every sample and closed at 96.4 % or
more of the true peak.

Not run yet
-----------

The node-range run (``make noderange``, DR-8), the pause-and-resume run (``make pause``, DR-9)
and the low-range harvest at 1.2 V, fast and 70 C (DR-14) need the whole-harvester transient,
which stops at the first peak detection (see ``doc/failures/harvester-timestep-at-peak.md``).
They stand in ``signoff/pending``.
