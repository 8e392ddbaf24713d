"""ODEPH harvester-charger: measurements on simulated waveforms, and the behavioural model."""

C_PIEZO = 20e-9
