# Comparator armed but PK stayed low at ff

With the output PMOS at twice the comparator load, mismatch seed 3 of benches/peakdet.sp at ff on the low range latched the comparator into the armed state while PK stayed low for the whole half cycle, so capture_pct had no value. The output stage only switched once the ATT side carried more than half the tail, which this sample did not reach with 11 mV between ATT and V_D. The output PMOS is now four times the load, and seeds 1 to 6 at ff arm on both ranges.
