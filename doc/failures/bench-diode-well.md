# Output diode stand-in forward-biased its own well

The first energize run at tt stopped with "timestep too small" and drew 20 mA from storage at the operating point. The stand-in PMOS from LX to VST had its well on LX, so the p+/n-well junction on the VST side conducted through SN to ground. The well now sits on VST, as in the real output PMOS, and the run completes.
