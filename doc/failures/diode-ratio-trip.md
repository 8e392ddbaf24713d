# Output diode trip set by a width ratio

The first landed comparator raised its trip with a reference device wider than the sense device (46 um against 40 um), which gives a trip voltage that follows the overdrive, while the pass device's resistance runs from 7.5 ohm at ss to 4.5 ohm at ff. In the diode testbench at 0.35 V it turned off at 1.3 mA at ss, 3.0 mA at tt and 4.3 mA at ff (`signoff sim signoff/odeph.toml diode --corner ss|tt|ff --schematic --at amp=0.35`, schematic, before the real SN load was added). The comparator's bias now flows through a replica of two pass fingers, so its trip is a current rather than a voltage, and the last decision is made on a 250 um tail segment at four times the drop.
