* ODEPH bench parts outside the IP: inductor, substrate pnp of the output PMOS, RANGE pin

* Inductor, 100 uH with 2 ohm. It is modelled as a gyrator loaded by a capacitor, because the
* tight charge and current tolerances that the nanoamp blocks need would otherwise force
* picoampere accuracy on the inductor current and stall the time step. The state is 10 kV/A.
.param gyr=1e-4
Gind lin lmid lstate 0 {gyr}
Gstate 0 lstate lin lmid {gyr}
Cstate lstate 0 {100u*gyr*gyr}
Rext lmid lx 2

* Body diode of the output PMOS to the substrate: the emitter is the drain area of its
* 1000 um at 0.19 um, the collector the n-well around it.
Vsub sub 0 0
XQsub sub vst lx pnpMPA a=190p p=1040u ac=1100p pc=214u

* RANGE follows the storage through a tie resistor
Erange rangeset 0 vst 0 {hi}
Rrange rangeset range 10k

xdut pa pb lin lx vst 0 range odeph
