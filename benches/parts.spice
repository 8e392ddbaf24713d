* ODEPH bench parts outside the IP: inductor, substrate pnp of the output PMOS, RANGE pin

* inductor, 100 uH with 2 ohm
Lind lin lmid 100u
Rext lmid lx 2

* Body diode of the output PMOS to the substrate: the emitter is the drain area of its
* 1000 um at 0.19 um, the collector the n-well around it.
Vsub sub 0 0
XQsub sub vst lx pnpMPA a=190p p=1040u ac=1100p pc=214u

* RANGE follows the storage through a tie resistor, high when the deck's rangesel is 1
Brange rangeset 0 v=v(vst)*v(rangesel)
Rrange rangeset range 10k

xdut pa pb lin lx vst 0 range odeph
