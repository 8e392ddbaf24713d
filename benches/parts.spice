* ODEPH bench parts outside the IP: inductor, substrate pnp of the output PMOS, RANGE pin

* inductor, 100 uH with 2 ohm
Lext lin lmid 100u
Rext lmid lx 2

* body diode of the output PMOS to the substrate, sized from its drain area
Vsub sub 0 0
XQsub sub vst lx pnpMPA a={apnp} p={ppnp}

* RANGE follows the storage through a tie resistor
Erange rangeset 0 vst 0 {hi}
Rrange rangeset range 10k

xdut pa pb lin lx vst 0 range odeph
