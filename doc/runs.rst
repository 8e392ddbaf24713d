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
(71 pA at 10 Hz and 1.2 V). The run at fast gave 4.6 pA, with ATT 0.91 V above VMID, more than
the 0.56 V of the worst case, because VMID sits at 0.90 V at fast rather than at VST/2.

Not run yet
-----------

The node-range run (``make noderange``, DR-8), the pause-and-resume run (``make pause``, DR-9)
and the low-range harvest at 1.2 V, fast and 70 C (DR-14) need the whole-harvester transient,
which stops at the first peak detection (see ``doc/failures/harvester-timestep-at-peak.md``).
They stand in ``signoff/pending``.
