# PK edge bench took its rest current inside the hold

Once odeph_peak held its follower boost and Z for a while after a long reset, benches/pkedge.sp at ss printed a rest current of 25.9 nA and an armed current 20.4 nA below it. The bench released RST 1 ms before the source started and took the rest current over the last 0.5 ms of that, which now fell inside the hold with the 10 I_REF boost tail on. Moving the release to 3 ms before the source was not enough at ss, because the operating point there starts with BPO near VST, and BPO needs about 2 ms to settle before the hold's timer can run (11.4 nA at rest, schematic). The bench now releases RST 5 ms before the source starts, and the rest current at ss reads 4.7 nA with 0.77 nA more while armed.
