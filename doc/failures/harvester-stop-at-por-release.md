# Whole harvester stopped at the POR release

With ngspice's default tolerances plus method=gear and gmin=1e-15, the powerup bench stops with "timestep too small" at the POR release: at 1.078 ms at tt and 0.652 ms at ff with the new odeph_ref, and at 1.038 ms at tt with the first landed one (schematic). The message names an npn13G2 of odeph_ref (xq1, xqt, xqt2), the bench's pnpMPA or node lin, but these only fail the convergence test first. VBIC checks the currents through its internal base and collector resistances against reltol times the current plus abstol, which is the tightest test in the circuit at nanoamps, and with the reference's npn13G2 replaced by plain Gummel-Poon stand-ins the run stops at the same event naming pnpMPA instead. The stop needs the sequencer to respond to POR. It stays when POR comes from a source with a 10 ns edge, with a 1 us maximum step and with 200 fF on BGA and BGB, while the same 3 ms run completes at ff in 603 points when the sequencer is held in reset through 100 kohm and the reference's POR only drives an inverter. Without the sequencer the whole harvester completes the 0.5 us step at tt, ss and ff in about 1,100 points, and the 1 ms ramp at ss with the first landed cell stopped at its own release (2.104 ms, node VBN). Part of the sequencer's response was a false transfer, because POR released before VD had met ATT (see "POR released before the bias had settled"), which is now fixed.

With that fix and the sequencer held in reset by every latch, the capture bench (`signoff sim make/long.toml peak --corner ss --schematic --samples 5 --at amp=0.35 --at hi=1`, the deck's own tolerances) still stops in every sample. Three samples stop at 1.16, 1.42 and 1.61 ms, while N1 of odeph_ref falls towards the release over some 30 us with time steps of 2 to 10 us, and two stop at 58 us, where X of the start-up leg snaps. With odeph_ref alone the refstart bench runs through at tt, ss and ff. In scratch copies, removing the Schmitt trigger's feedback pair, removing the DL latch, or taking the current limit off K each let one or two of the five samples through and stopped the others at the release or at the kick, and a 1 us maximum step did not help, so the release is still open in odeph_ref.

Later runs showed that the capture bench's stop at the release ends in NaN on every node, as does its low-range stop at the peak decision, and that a tighter step control (trtol=1) lets every ss mismatch sample of the high range through (see "Capture bench stopped in NaN where a slow node snaps").
