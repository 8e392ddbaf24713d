# Mid-level divider drew 18 nA through its wells

The first odeph_peak drew 22 nA at tt in benches/peakdet.sp against a budget of about 8 nA. The six stacked PMOS of the VST/2 divider had each well on its own drain, so every source junction was forward-biased by a sixth of the supply. The wells were moved to the sources, which brought the cell to under 5 nA in the next run.
