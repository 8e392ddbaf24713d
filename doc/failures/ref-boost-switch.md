# Reference start-up run stopped at ff with the VBN boost

With the boost branch switched between the 2 I_REF mirror and VBN, the refstart bench at ff stopped with "timestep too small" at 1.149 ms, where N1 starts to fall towards the POR release (schematic, the deck's own tolerances). The same deck ran through with abstol=1e-13, with reltol=1e-5 or with reltol=1e-3, so the stop sits on a narrow margin of the solver and not on a fault of the circuit. A 1u/10u boost pair stopped at ff on the slow-ramp copy instead. With the switch placed between VST and the mirror's source, the bench runs through at tt, ss and ff, and at tt and ss, where both placements completed, the release time and the trip voltage differ by less than 0.1 %.
