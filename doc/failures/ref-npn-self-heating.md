# Trip-stack npn stalled the start-up run

The first slow-ramp run of benches/refstart.sp at tt stopped at 1.26 ms with "timestep too small" on the trip-stack npn13G2, which sat at zero current with VST at 1.6 V. The kit's VBIC card solves a thermal node at every instance, and that node stalls at zero current. Every npn13G2 in odeph_ref is now placed with selft=0, because at a few nanoamps the self-heating is far below a millikelvin, and the same run completes at tt, ss and ff.
