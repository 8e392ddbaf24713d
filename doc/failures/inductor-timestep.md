# Inductor current held to picoamperes

With the tolerances that the nanoamp blocks need (abstol 1e-14 A, chgtol 1e-16 C), the whole-harvester transfer bench at tt stopped with "timestep too small" at node lin at the first switching event after POR. The local truncation error of the 100 uH inductor is judged against these tolerances, which asks for picoampere accuracy in a current of milliamperes. The bench inductor is now a gyrator loaded by a 1 pF capacitor (10 kV per ampere of state), which keeps the same inductance and moves the first stop from 1.06 ms to 8.49 ms (transfer bench at tt, before and after the change).
