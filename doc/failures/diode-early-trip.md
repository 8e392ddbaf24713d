# Output diode turned off too early

The first comparator, with its reference device 15 % wider than the sense device (11.5 um against 10 um at L = 1 um), turned the pass device off with 3.9 mA still flowing at tt in the diode testbench at 0.7 V. The overdrive of about 0.3 V turns a small width ratio into a large trip voltage. At 10.5 um the turn-off current fell to 0.03 mA at ss, too little for the offset, so that comparator was set at 11 um, and the final one (46 um against 40 um) was set the same way for at least 1 mA at ss.
